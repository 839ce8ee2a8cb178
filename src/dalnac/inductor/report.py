"""Report of one inductor cell: L, R_dc, Q and self-resonance from the model, the model's
cross-checks, and the run that made them.

    python -m dalnac.inductor.report ind_1n0 --build build        (make inductors)

The cell's size is dalnac.designs.inductors' (sized by dalnac.inductor.sizing); the spiral is
drawn by the kit's PCell and the model (dalnac.inductor.model) built from the drawing. The
cross-checks (dalnac.inductor.checks): L against the partial-inductance sum over the drawn
centre line, R_dc against the square count of the drawn polygons, and the model's subcircuit
in ngspice against its closed forms (L and Q at sizing.F_Q_HZ, self-resonance). Writes
<build>/<cell>/inductor.md and inductor.json (an earlier run's are removed first); ngspice
runs in <build>/<cell>/inductor_twoport. Exit 0 when every cross-check is within its limit,
1 when one is not (the report names it); a check that cannot run raises and leaves no report.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from dalnac import pdk
from dalnac.designs import inductors
from dalnac.inductor import checks, geometry, model, sizing
from dalnac.layout import pcells
from dalnac.layout.inductor import inductor_params
from dalnac.provenance import provenance

OUTPUTS = ("inductor.md", "inductor.json")
TWOPORT_DIR = "inductor_twoport"
METHOD = {
    "L": "partial-inductance sum over the drawn centre line (dalnac.inductor.partial)",
    "R_dc": "square count of the drawn polygons (dalnac.inductor.squares)",
}
"""Reference method of each of the two cross-checks (named as in dalnac.inductor.checks)."""
TWOPORT_METHOD = "ngspice .sp of the model's subcircuit (dalnac.inductor.twoport)"
UNIT = {"L": "nH", "R_dc": "ohm", "f_SR": "GHz"}
SCALE = {"nH": 1e9, "ohm": 1.0, "GHz": 1e-9, "": 1.0}


def _unit(name: str) -> str:
    return UNIT.get(name, "nH" if name.startswith("L(") else "")


def _row(c: checks.Comparison, method: str) -> dict:
    return {"name": c.name, "method": method, "unit": _unit(c.name), "value": c.value,
            "reference": c.reference, "error": c.error, "rel_tol": c.rel_tol,
            "margin": c.margin, "ok": c.ok}


def stubs(cell: str, cand: sizing.Candidate, t_um: dict) -> dict:
    """The cell's two lead stubs, which the model leaves out: metal, length from the PCell's
    pin edge to the middle of the cell's pin box (um), and the two bars' self-inductance (H,
    model.bar_l, their mutual not subtracted) and resistance (ohm, ITF sheet resistance)."""
    built = inductors.inductor_cell(cell, cand.w, cand.s, cand.d, cand.nr_r)
    box = {p.name: p.box for p in built.pins}["LA"]
    la, _lb, metal, _marker = pcells.inductor_leads(
        inductor_params(cell, cand.w, cand.s, cand.d, cand.nr_r))
    length = la.y0 - box.cy
    if length <= 0:
        raise geometry.GeometryError(f"{cell}: the LA pin box is not below the PCell's pin")
    return {"metal": metal, "length_um": length,
            "l_h": 2 * model.bar_l(length, cand.w, t_um[metal]),
            "r_ohm": 2 * pdk.sheet_ohm(metal) * length / cand.w}


def run(cell: str, build: Path, command: str | None = None) -> dict:
    """Size, draw and model ``cell``, run its cross-checks; write and return the record."""
    if cell not in inductors.TARGET_NH:
        raise SystemExit(f"inductor report: unknown cell {cell!r}; known: "
                         f"{', '.join(sorted(inductors.TARGET_NH))}")
    out = Path(build) / cell
    out.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:                       # an earlier run's report must not stand
        (out / name).unlink(missing_ok=True)
    if (out / TWOPORT_DIR).exists():
        shutil.rmtree(out / TWOPORT_DIR)
    prov = provenance(command or f"python -m dalnac.inductor.report {cell} --build {build}")
    cand = inductors.sized(cell)
    drawn = geometry.draw(cand.w, cand.s, cand.d, cand.nr_r)
    m = model.build(drawn)
    f = sizing.F_Q_HZ
    found = [_row(checks.l_vs_partial(m, drawn), METHOD["L"]),
             _row(checks.r_vs_squares(m, drawn), METHOD["R_dc"])]
    found += [_row(c, TWOPORT_METHOD) for c in checks.vs_twoport(m, out / TWOPORT_DIR, f_hz=f)]
    record = {
        "cell": cell, "target_h": inductors.TARGET_NH[cell] * 1e-9,
        "max_outer_um": inductors.MAX_OUTER_UM, "f_q_hz": f,
        "search": f"w {min(sizing.WIDTHS_UM):g}-{max(sizing.WIDTHS_UM):g} um in "
                  f"{len(sizing.WIDTHS_UM)} steps, s {cand.s:g} um, nr_r "
                  f"{min(sizing.TURNS)}-{max(sizing.TURNS)}",
        "size": {"w_um": cand.w, "s_um": cand.s, "d_um": cand.d, "nr_r": cand.nr_r,
                 "d_in_um": drawn.d_in, "d_out_um": drawn.d_out},
        "model": {"l_h": m.l_h, "l_spiral_h": m.l_spiral_h, "l_lead_h": m.l_lead_h,
                  "r_dc_ohm": m.r_dc, "r_dc_parts_ohm": dict(m.r_dc_ohm),
                  "r_ac_ohm": float(m.r_ac(f)[0]), "l_eff_h": float(m.l_eff(f)[0]),
                  "q": float(m.q(f)[0]), "f_sr_hz": m.f_sr(),
                  "cs_f": m.cs_f, "cox_f": list(m.cox_f), "rsi_ohm": list(m.rsi_ohm),
                  "csi_f": list(m.csi_f)},
        "stubs": stubs(cell, cand, m.t_um),
        "checks": found, "ok": all(c["ok"] for c in found), "provenance": prov,
        "twoport_dir": str(out / TWOPORT_DIR),
    }
    (out / "inductor.json").write_text(json.dumps(record, indent=1))
    (out / "inductor.md").write_text(render_md(record))
    return record


def _fmt(x: float, unit: str) -> str:
    return f"{x * SCALE[unit]:.4g}"


def render_md(record: dict) -> str:
    """The record as markdown: size, model figures, cross-checks, run."""
    sz, m, prov, st = record["size"], record["model"], record["provenance"], record["stubs"]
    f_ghz = record["f_q_hz"] / 1e9
    parts = ", ".join(f"{k} {v:.4g}" for k, v in m["r_dc_parts_ohm"].items())
    lines = [
        f"# Inductor cell {record['cell']}", "",
        f"Run: `{prov['command']}` at commit {prov['commit']}, {prov['date']} (UTC), "
        f"{prov['cores']} cores.", "",
        "## Size", "",
        f"The kit's inductor2 with w = {sz['w_um']:g} um, s = {sz['s_um']:g} um, "
        f"d = {sz['d_um']:g} um, nr_r = {sz['nr_r']} (drawn: inner diameter "
        f"{sz['d_in_um']:.3f} um, outer {sz['d_out_um']:.3f} um across flats). Sized by "
        f"dalnac.inductor.sizing for L = {record['target_h'] * 1e9:g} nH: the highest model Q "
        f"at {f_ghz:g} GHz among spirals of outer diameter at most "
        f"{record['max_outer_um']:g} um (searched: {record['search']})."
        + (" w is the search's widest: a wider strip was not tried."
           if sz["w_um"] >= sizing.WIDTHS_UM[-1] else ""), "",
        "## Model (dalnac.inductor.model: closed forms from the drawn spiral and the kit's ITF;"
        " not a measurement)", "",
        "| figure | value |", "|---|---|",
        f"| L (DC, LA to LB at the PCell's pins) | {m['l_h'] * 1e9:.4g} nH (turns "
        f"{m['l_spiral_h'] * 1e9:.4g}, leads {m['l_lead_h'] * 1e9:.4g}) |",
        f"| R_dc | {m['r_dc_ohm']:.4g} ohm ({parts}) |",
        f"| L at {f_ghz:g} GHz (Im Z11 / omega, LB grounded) | {m['l_eff_h'] * 1e9:.4g} nH |",
        f"| series R at {f_ghz:g} GHz (skin effect) | {m['r_ac_ohm']:.4g} ohm |",
        f"| Q at {f_ghz:g} GHz (Im Z11 / Re Z11, LB grounded) | {m['q']:.4g} |",
        f"| self-resonance (Im Z11 falls through 0, LB grounded) | "
        f"{m['f_sr_hz'] / 1e9:.4g} GHz |",
        f"| Cs (LA-LB) | {m['cs_f'] * 1e15:.4g} fF |",
        f"| Cox (LA end, LB end) | {m['cox_f'][0] * 1e15:.4g}, {m['cox_f'][1] * 1e15:.4g} fF |",
        f"| Rsi, Csi (each end) | {m['rsi_ohm'][0]:.4g} ohm, {m['csi_f'][0] * 1e15:.4g} fF |",
        "",
        f"Not in the model: the cell's two {st['metal']} lead stubs from the PCell's pins to "
        f"the middle of the cell's pins LA and LB ({st['length_um']:.3g} um each; together "
        f"{st['l_h'] * 1e12:.2g} pH by the model's bar expression, mutual not subtracted, and "
        f"{st['r_ohm'] * 1e3:.2g} mohm); the limits named in dalnac.inductor.model (no fringe "
        "or turn-to-turn capacitance, no proximity effect, no coupling to neighbours).", "",
        "## Cross-checks", "",
        "| check | model | reference | unit | error | limit | margin | method | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in record["checks"]:
        lines.append(f"| {c['name']} | {_fmt(c['value'], c['unit'])} | "
                     f"{_fmt(c['reference'], c['unit'])} | {c['unit']} | {c['error']:+.2%} | "
                     f"{c['rel_tol']:.0%} | {c['margin']:+.2%} | {c['method']} | "
                     f"{'pass' if c['ok'] else 'FAIL'} |")
    bad = [c["name"] for c in record["checks"] if not c["ok"]]
    lines += ["", "error = model / reference - 1; margin = limit - |error| (negative: past the "
              "limit). L is compared with a partial-inductance sum over straight segments (it "
              "shares the straight-bar self-inductance the model uses for the leads, not the "
              "ring expression of the turns); R_dc with a square count of the drawn polygons "
              "(it shares the ITF's sheet and cut resistances, not the centre line). The "
              "ngspice rows compare the model's closed forms with its own subcircuit (the "
              "arithmetic and the SPICE form, not the physics). The run folder of the ngspice "
              f"rows: {record['twoport_dir']}.", "",
              "Verdict: every cross-check within its limit." if not bad else
              f"Verdict: FAIL ({', '.join(bad)} past the limit).", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell", choices=sorted(inductors.TARGET_NH))
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    record = run(args.cell, args.build)
    print(render_md(record), end="")
    return 0 if record["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
