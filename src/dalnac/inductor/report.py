"""Report of one spiral: its model's L, R, Q and self-resonance, each beside its independent
figure, the published reference, and the run that made them.

    python -m dalnac.inductor.report ind_1n0 --build build     one spiral
    python -m dalnac.inductor.report --all --build build       every spiral (make inductors)
    ... --lna-sizing build/lna_schematic/schematic.json       the LNA's spirals as that run
                                                               drew them (make spirals)

Spirals (SPIRALS): the three inductor cells (dalnac.designs.inductors, each sized by
dalnac.inductor.sizing), the LNA's four spirals as its sizing draws them
(dalnac.designs.lna_sizing: ind_lna_LG, ind_lna_LD, ind_lna_LS1, ind_lna_LS2) and the kit's
published EM example (ind_ref, dalnac.inductor.reference). Each is drawn by the kit's PCell;
the model (dalnac.inductor.model) is built from the drawing. The checks
(dalnac.inductor.checks): a filament solve of the drawn polygons (L, the leads' L, R_dc, R at
1, 4 and 10 GHz), kpex on a copy cut once per turn (the turns' mutual capacitance and the
capacitance to the silicon), ngspice on the model's own subcircuit (L, Q, self-resonance),
and for ind_ref the EM result. Every report also shows how far the model is from the EM result
on the reference spiral.

Writes <build>/<name>/inductor.md and inductor.json (an earlier run's are removed first);
runs in <build>/<name>/. Exit 0 when every check is within its limit or is a listed miss
(LISTED_MISSES, each also in src/dalnac/built.toml), 1 when another one is not (the report
names it); a check that cannot run raises and leaves no report.
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from dalnac import pdk
from dalnac.inductor import checks, filament, geometry, kpexcap, model, reference, sizing
from dalnac.layout import pcell_gds
from dalnac.provenance import provenance

OUTPUTS = ("inductor.md", "inductor.json")
CELLS = ("ind_0n3", "ind_1n0", "ind_2n5")
LNA = ("LG", "LD", "LS1", "LS2")
SPIRALS = CELLS + tuple(f"ind_lna_{k}" for k in LNA) + ("ind_ref",)
LISTED_MISSES = {
    "C_turns": "kpex 0.6.12 halves the kit's TopMetal2 sidewall coefficient (its "
               "sidewall_and_fringe_extractor divides the pair coefficient by 2 twice): its "
               "turn-to-turn capacitance is below the sidewall's parallel plate alone",
    "ref f_SR": "the model's self-resonance of the kit's EM spiral is above the EM result by "
                "more than the limit stated in advance",
}
"""Checks that fail and stay listed (built.toml [[miss]] INDUCTOR_C_TURNS_KPEX and
INDUCTOR_REFERENCE_F_SR); the tests hold each to its failing."""
METHOD = {
    "L": "filament solve of the drawn polygons (DC)",
    "L_lead": "filament solve: the two lead pieces' own L",
    "R_dc": "filament solve (DC)",
    "R": "filament solve + its eddy loss",
    "C_turns": "kpex CC, copy cut once per turn",
    "C_sub": "kpex CC, copy cut once per turn",
    "two-port": "ngspice .sp of the model's subcircuit",
    "ref": "published openEMS result of the kit's octagon (ind_ref)",
}


LNA_SIZING: dict = {}
"""The LNA's spirals as an earlier run of its sizing drew them (set by --lna-sizing from that
run's schematic.json: the sizing is not run again); empty: size the LNA here."""


def lna_sizing_from(record: Path) -> dict:
    """{'LG': (w, s, d, nr_r), ...} and the run they come from, read from an LNA schematic
    record (dalnac.lna_schematic's schematic.json); ValueError when it holds no spirals."""
    data = json.loads(Path(record).read_text())
    try:
        spirals = data["sizing"]["spirals"]
        out = {k: (float(spirals[k]["w"]), float(spirals[k]["s"]), float(spirals[k]["d"]),
                   int(spirals[k]["nr_r"])) for k in LNA}
        return {"sizes": out, "record": str(record), "provenance": data["provenance"]}
    except KeyError as exc:
        raise ValueError(f"{record}: an LNA schematic record without {exc}") from None


def size_of(name: str) -> tuple[float, float, float, int]:
    """(w, s, d um, nr_r) of spiral ``name``."""
    if name in CELLS:
        from dalnac.designs import inductors
        c = inductors.sized(name)
        return c.w, c.s, c.d, c.nr_r
    if name.startswith("ind_lna_") and name[8:] in LNA:
        if LNA_SIZING:
            return LNA_SIZING["sizes"][name[8:]]
        from dalnac.designs import lna_sizing
        c = lna_sizing.sized().spirals[name[8:]]
        return c.w, c.s, c.d, c.nr_r
    if name == "ind_ref":
        r = reference.SPIRAL
        return r["w"], r["s"], r["d"], int(r["nr_r"])
    raise SystemExit(f"inductor report: unknown spiral {name!r}; known: {', '.join(SPIRALS)}")


def params(w: float, s: float, d: float, nr_r: int) -> dict:
    return {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": int(nr_r)}


def _row(c: checks.Comparison, method: str, unit: str, scale: float) -> dict:
    return {"name": c.name, "method": method, "unit": unit, "value": c.value * scale,
            "reference": c.reference * scale, "error": c.error, "rel_tol": c.rel_tol,
            "margin": c.margin, "ok": c.ok, "listed": c.name in LISTED_MISSES and not c.ok}


def reference_rows(m: model.Model | None = None) -> list[dict]:
    """The model of the kit's EM spiral against the EM result (LIMITS), figure by figure."""
    r = reference.SPIRAL
    m = m or model.model(r["w"], r["s"], r["d"], int(r["nr_r"]))
    mf = reference.model_figures(m).named()
    f, z = reference.read_z(reference.FIXTURE_DIR / reference.FIXTURE)
    ef = reference.figures(f, z).named()
    spread = {k: [] for k in ef}
    for run in reference.SPREAD_RUNS:
        fr, zr = reference.read_z(reference.FIXTURE_DIR / run)
        for k, v in reference.figures(fr, zr).named().items():
            spread[k].append(v / ef[k] - 1)
    out = []
    for k, lim in reference.LIMITS.items():
        unit, scale = {"R_dc": ("ohm", 1.0), "L(1 GHz)": ("nH", 1e9),
                       "f_SR": ("GHz", 1e-9)}.get(k, ("", 1.0))
        c = checks.compare(f"ref {k}", mf[k], ef[k], lim)
        row = _row(c, METHOD["ref"], unit, scale)
        row["em_spread"] = [min(spread[k]), max(spread[k])]
        out.append(row)
    return out


def run(name: str, build: Path, command: str | None = None, threads: int = 1) -> dict:
    """Draw and model spiral ``name``, run its checks; write and return the record."""
    w, s, d, nr_r = size_of(name)
    out = Path(build) / name
    out.mkdir(parents=True, exist_ok=True)
    for item in OUTPUTS:                        # an earlier run's report must not stand
        (out / item).unlink(missing_ok=True)
    for sub in ("twoport", "kpex", "cut"):
        if (out / sub).exists():
            shutil.rmtree(out / sub)
    prov = provenance(command or f"python -m dalnac.inductor.report {name} --build {build}")
    drawn = geometry.draw(w, s, d, nr_r)
    m = model.build(drawn)
    gds = pcell_gds.write_pcell_gds(pdk.INDUCTOR_PCELL, params(w, s, d, nr_r), out / "spiral.gds")
    fil = filament.solve(gds, checks.CHECK_HZ)
    cut = kpexcap.cut_copy(out / "cut", params=kpexcap.spiral_params(w, s, d, nr_r))
    caps = kpexcap.extract(cut, out / "kpex", threads=threads)
    found = []
    for c in checks.vs_filament(m, fil):
        unit, scale = ("nH", 1e9) if c.name.startswith("L") else ("ohm", 1.0)
        key = "R" if c.name.startswith("R(") else c.name
        found.append(_row(c, METHOD[key], unit, scale))
    for c in checks.vs_kpex(m, caps):
        found.append(_row(c, METHOD[c.name], "fF", 1e15))
    for c in checks.vs_twoport(m, out / "twoport", f_hz=sizing.F_Q_HZ):
        unit, scale = {"f_SR": ("GHz", 1e-9)}.get(c.name, ("nH", 1e9) if c.name.startswith("L")
                                                   else ("", 1.0))
        found.append(_row(c, METHOD["two-port"], unit, scale))
    ref_rows = reference_rows(m if name == "ind_ref" else None)
    if name == "ind_ref":
        found += ref_rows
    fz = np.array(checks.CHECK_HZ)
    record = {
        "spiral": name,
        "sized_by": (f"the LNA sizing of the run {LNA_SIZING['provenance']['command']!r} at "
                     f"commit {LNA_SIZING['provenance']['commit']} ({LNA_SIZING['record']})"
                     if name.startswith("ind_lna_") and LNA_SIZING else
                     "dalnac.designs.lna_sizing, run here" if name.startswith("ind_lna_") else
                     "dalnac.designs.inductors (dalnac.inductor.sizing)" if name in CELLS else
                     "the published EM example's drawing (dalnac.inductor.reference)"),
        "size": {"w_um": w, "s_um": s, "d_um": d, "nr_r": nr_r, "d_in_um": drawn.d_in,
                 "d_out_um": drawn.d_out},
        "model": {"l_h": m.l_h, "l_spiral_h": m.l_spiral_h, "l_lead_h": m.l_lead_h,
                  "m_lead_h": m.m_lead_h, "r_dc_ohm": m.r_dc, "r_dc_parts_ohm": dict(m.r_dc_ohm),
                  "f_hz": list(checks.CHECK_HZ), "r_ohm": [float(x) for x in m.r_ac(fz)],
                  "l_eff_h": [float(x) for x in m.l_eff(fz)],
                  "q": [float(x) for x in m.q(fz)], "f_sr_hz": m.f_sr(),
                  "r_eddy_ohm": [m.k_eddy * (2 * math.pi * f) ** 2 for f in checks.CHECK_HZ],
                  "c_turns_f": m.c_tt_f, "c_internal_f": m.c_internal_f,
                  "c_sub_f": m.c_sub_f, "c_sub_area_f": m.c_sub_area_f,
                  "c_sub_fringe_f": m.c_sub_fringe_f, "cs_f": m.cs_f,
                  "sections": m.sections, "ladder_sections": len(m.ladder.sections)},
        "filament": {"l_dc_h": fil.l_dc_h, "r_dc_ohm": fil.r_dc_ohm, "r_ohm": list(fil.r_ohm),
                     "l_h": list(fil.l_h), "r_eddy_ohm": list(fil.r_eddy_ohm),
                     "l_lead_h": fil.l_lead_h, "filaments": fil.n_filaments,
                     "pieces": fil.n_pieces},
        "kpex": {"c_turns_f": caps.coupling_total_f, "c_sub_f": caps.substrate_total_f,
                 "pieces": len(caps.to_substrate_f)},
        "series_q": checks.series_q(m, fil),
        "checks": found, "reference": ref_rows,
        "ok": all(c["ok"] or c["listed"] for c in found),
        "provenance": prov, "run_dir": str(out),
    }
    (out / "inductor.json").write_text(json.dumps(record, indent=1))
    (out / "inductor.md").write_text(render_md(record))
    return record


def _fmt(x: float) -> str:
    return f"{x:.4g}"


def render_md(record: dict) -> str:
    """The record as markdown: size, model against independent figures, checks, reference."""
    sz, m, prov = record["size"], record["model"], record["provenance"]
    fil, kp = record["filament"], record["kpex"]
    ghz = [f"{f / 1e9:g} GHz" for f in m["f_hz"]]
    lines = [
        f"# Spiral {record['spiral']}", "",
        f"Run: `{prov['command']}` at commit {prov['commit']}, {prov['date']} (UTC), "
        f"{prov['cores']} cores.", "",
        f"The kit's inductor2 with w = {sz['w_um']:g} um, s = {sz['s_um']:g} um, "
        f"d = {sz['d_um']:g} um, nr_r = {sz['nr_r']} (drawn: inner diameter "
        f"{sz['d_in_um']:.3f} um, outer {sz['d_out_um']:.3f} um across flats); sized by "
        f"{record['sized_by']}.", "",
        "## Model beside its independent figures", "",
        "Model: dalnac.inductor.model (closed forms from the drawn spiral and the kit's ITF; "
        "not a measurement). Q and L of the one-port at LA with LB and the substrate grounded; "
        "Q_series = omega L / R of the series branch alone.", "",
        "| figure | model | independent | method |", "|---|---|---|---|",
        f"| L at DC | {m['l_h'] * 1e9:.4g} nH (turns {m['l_spiral_h'] * 1e9:.4g}, leads "
        f"{m['l_lead_h'] * 1e9:.4g}, leads with turns {m['m_lead_h'] * 1e9:.4g}) | "
        f"{fil['l_dc_h'] * 1e9:.4g} nH (leads {fil['l_lead_h'] * 1e9:.4g}) | "
        f"filament solve ({fil['filaments']} filaments, {fil['pieces']} pieces) |",
        f"| R_dc | {m['r_dc_ohm']:.4g} ohm | {fil['r_dc_ohm']:.4g} ohm | filament solve |",
    ]
    for k, f in enumerate(ghz):
        lines.append(f"| R at {f} | {m['r_ohm'][k]:.4g} ohm (eddy {m['r_eddy_ohm'][k]:.2g}) | "
                     f"{fil['r_ohm'][k] + fil['r_eddy_ohm'][k]:.4g} ohm (eddy "
                     f"{fil['r_eddy_ohm'][k]:.2g}) | filament solve |")
    for (name, q_m, q_f), f in zip(record["series_q"], ghz):
        lines.append(f"| Q_series at {f} | {q_m:.4g} | {q_f:.4g} | filament solve |")
    for k, f in enumerate(ghz):
        lines.append(f"| Q at {f} (one-port) | {m['q'][k]:.4g} | - | its losses: Q_series above; "
                     "its arithmetic: the two-port check; the model on the kit's EM spiral: the "
                     "published reference below |")
    lines += [
        f"| self-resonance (one-port) | {m['f_sr_hz'] / 1e9:.4g} GHz | - | its capacitance: C "
        "rows below; its arithmetic: the two-port check; the published reference below |",
        f"| C between the turns | {m['c_turns_f'] * 1e15:.4g} fF | "
        f"{kp['c_turns_f'] * 1e15:.4g} fF | kpex CC, {kp['pieces']} pieces |",
        f"| C to the silicon | {m['c_sub_f'] * 1e15:.4g} fF (area {m['c_sub_area_f'] * 1e15:.4g}, "
        f"fringe {m['c_sub_fringe_f'] * 1e15:.4g}) | {kp['c_sub_f'] * 1e15:.4g} fF | kpex CC |",
        "",
        f"Network: {m['sections']} sections, {m['ladder_sections']} R-L sections of the series "
        f"ladder; the turns' capacitance as an LA-LB capacitor of equal energy "
        f"{m['cs_f'] * 1e15:.3g} fF; {m['c_internal_f'] * 1e15:.2g} fF falls within one node.",
        "", "## Checks", "",
        "| check | model | reference | unit | error | limit | margin | method | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in record["checks"]:
        verdict = "pass" if c["ok"] else ("listed miss" if c["listed"] else "FAIL")
        lines.append(f"| {c['name']} | {_fmt(c['value'])} | {_fmt(c['reference'])} | "
                     f"{c['unit']} | {c['error']:+.2%} | {c['rel_tol']:.0%} | "
                     f"{c['margin']:+.2%} | {c['method']} | {verdict} |")
    lines += ["", "error = model / reference - 1; margin = limit - |error|. Limits and their "
              "reasons: dalnac.inductor.checks and dalnac.inductor.reference. The ngspice rows "
              "compare the model's closed forms with its own subcircuit (the arithmetic and the "
              "SPICE form, not the physics).", ""]
    listed = [c for c in record["checks"] if c["listed"]]
    for c in listed:
        key = "ref f_SR" if c["name"] == "ref f_SR" else c["name"]
        lines.append(f"Listed miss {c['name']}: {LISTED_MISSES[key]}.")
    lines += ["", "## The published reference", "",
              "The model of the kit's published EM spiral (SG13_Octagon_L2n0, w 12 um, s 3 um, "
              "d 200 um, 2 turns; tests/fixtures/ihp_openems_octagon_l2n0) against the finest "
              "EM run, the one-port between the leads with the substrate open; limits stated "
              "before the comparison (dalnac.inductor.reference):", "",
              "| figure | model | EM | unit | error | limit | EM runs' spread | verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for c in record["reference"]:
        verdict = "pass" if c["ok"] else ("listed miss" if c["listed"] else "FAIL")
        lo, hi = c["em_spread"]
        lines.append(f"| {c['name'][4:]} | {_fmt(c['value'])} | {_fmt(c['reference'])} | "
                     f"{c['unit']} | {c['error']:+.2%} | {c['rel_tol']:.0%} | "
                     f"{lo:+.1%} .. {hi:+.1%} | {verdict} |")
    bad = [c["name"] for c in record["checks"] if not c["ok"] and not c["listed"]]
    lines += ["", "Verdict: every check within its limit or a listed miss." if not bad else
              f"Verdict: FAIL ({', '.join(bad)} past the limit).", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("spiral", nargs="?", choices=SPIRALS)
    ap.add_argument("--all", action="store_true", help="every spiral of SPIRALS")
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--lna-sizing", type=Path, default=None,
                    help="the LNA's spirals from this schematic.json (an LNA schematic run's) "
                         "instead of sizing the LNA again")
    args = ap.parse_args(argv)
    if args.lna_sizing is not None:
        LNA_SIZING.update(lna_sizing_from(args.lna_sizing))
    if args.all == (args.spiral is not None):
        ap.error("name one spiral or --all")
    names = SPIRALS if args.all else (args.spiral,)
    status = 0
    for name in names:
        cmd = "python -m dalnac.inductor.report " + " ".join(
            sys.argv[1:] if argv is None else argv)
        record = run(name, args.build, command=cmd)
        print(render_md(record), end="")
        status |= 0 if record["ok"] else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
