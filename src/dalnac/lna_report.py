"""Markdown report of the LNA's pre-layout run (dalnac.lna_schematic's schematic.json).

    python -m dalnac.lna_report <schematic.json> <out.md>

Sections: provenance; the sizing with every hand figure beside its simulated value; the
device and circuit cross-checks; the per-corner table (worst over the band of each figure,
with the specification's limit and margin: pre-layout figures, not a judgement of the rows,
which are about the extracted LNA); the auxiliary-bias study (VAUX into strong inversion).
A missing section of the record raises.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from dalnac.figures import CornerFigures
from dalnac.judge import judge
from dalnac.spec import load_limits

SECTIONS = ("provenance", "sizing", "devices", "corners", "aux_study", "failures", "misses")


def _f(v: float, nd: int = 3) -> str:
    return f"{v:.{nd}f}"


def corner_worst(fig: CornerFigures, low_ghz: float, high_ghz: float) -> dict[str, float]:
    """Worst of each figure at one corner: least S21, greatest S11 and NF over the band
    (low_ghz..high_ghz, edges included), least K and greatest |Delta| over the whole sweep."""
    def band(sw):
        vals = [v for f, v in zip(sw.freq_ghz, sw.values) if low_ghz - 1e-9 <= f <= high_ghz + 1e-9]
        if not vals:
            raise ValueError(f"no point of the sweep in {low_ghz}-{high_ghz} GHz")
        return vals
    return {"s21_min": min(band(fig.s21_db)), "s11_max": max(band(fig.s11_db)),
            "nf_max": max(band(fig.nf_db)), "k_min": min(fig.k.values),
            "delta_max": max(fig.delta.values)}


def least_iip3(study: list[dict]) -> dict:
    """The point of the auxiliary-bias study with the least IIP3."""
    if not study:
        raise ValueError("auxiliary-bias study: no points")
    return min(study, key=lambda a: a["iip3_dbm"])


def prelayout_table(figs: list[CornerFigures]) -> list[list[str]]:
    """Rows (id, worst, corner, f/GHz, limit, margin, holds?) of the specification's binding and
    stretch rows over ``figs`` (dalnac.judge.judge on the schematic's figures)."""
    table = judge(figs, limits=load_limits())
    out = []
    for r in table.binding + table.stretch:
        if not r.terms:
            out.append([r.kind, r.id, "-", "-", "-", "-", "-", f"{r.status} ({r.reason})"])
            continue
        for i, t in enumerate(r.terms):
            op = (">" if t.sense == "min" else "<") + ("" if t.strict else "=")
            out.append([r.kind if i == 0 else "", r.id if i == 0 else "",
                        f"{t.label} {t.value:.4g}", t.corner,
                        f"{t.freq_ghz:g}" if t.freq_ghz is not None else "-",
                        f"{op} {t.limit:g}", f"{t.margin:+.3g}",
                        "holds pre-layout" if t.met else "MISSES pre-layout"])
    return out


def before_after(before: dict, rows: list[list[str]], corner_set: str) -> list[str]:
    """Lines of the table that sets each row's worst figure and margin beside an earlier run's
    (``before``: lna_schematic.before_rows)."""
    out = ["", f"Each row before and after, against the run `{before['command']}` at commit "
           f"{before['commit']} (corner set `{before['corner_set']}`; this run: `{corner_set}`):",
           "", "| row | before: worst | before: margin | after: worst | after: margin | "
           "margin change |", "|---|---|---|---|---|---|"]
    for r in rows:
        if not r[1] or r[1] not in before["rows"]:
            continue
        b = before["rows"][r[1]]
        try:
            change = f"{float(r[6]) - float(b['margin']):+.3g}"
        except ValueError:
            change = "-"
        out.append(f"| {r[1]} | {b['worst']} | {b['margin']} | {r[2]} | {r[6]} | {change} |")
    return out


def render(rec: dict) -> str:
    """The report text of record ``rec``."""
    for key in SECTIONS:
        if key not in rec:
            raise KeyError(f"schematic record has no section {key!r}")
    p = rec["provenance"]
    s = rec["sizing"]
    lines = ["# LNA schematic (pre-layout): sizing, cross-checks, corners", "",
             f"Made by `{p['command']}` at commit {p['commit']} on {p['date']} "
             f"({p['cores']} cores), corner set `{rec['corner_set']}` "
             f"({len(rec['corners'])} combinations).", "",
             "Pre-layout figures of the schematic netlist (lna.sim.spice: the spirals' lumped "
             "model, MOS in the kit's RF form rfmode=1). The specification's rows are judged on "
             "the extracted LNA, which does not exist yet: every row stays in the list of unmet "
             "figures.", ""]
    # sizing
    t, n = s["targets"], s["notes"]
    lines += ["## Sizing (dalnac.designs.lna_sizing)", "",
              "| item | value |", "|---|---|"]
    for k, c in s["cells"].items():
        lines.append(f"| {k} | {c['count']} cells x {c['w_um']:g} um (ng {c['ng']}), "
                     f"L {c['l_um']:g} um: {c['count'] * c['w_um']:g} um |")
    for k, v in s["elements"].items():
        unit = "ohm" if k.startswith("R") else "pF"
        val = v if k.startswith("R") else v * 1e12
        g = s["geometry"][k]
        lines.append(f"| {k} | {val:.4g} {unit} (drawn {g[0]:g} x {g[1]:g} um) |")
    for k, c in s["spirals"].items():
        lines.append(f"| {k} | {c['l_h'] * 1e9:.4f} nH, Q {c['q']:.1f} at 4 GHz "
                     f"(w {c['w']:g}, s {c['s']:g}, d {c['d']:g} um, {c['nr_r']} turns) |")
    lines += ["", "Hand figures of the sizing (typical corner):", "",
              f"- Cgs per um {n['cgs_per_um'] * 1e15:.4f} fF/um; eq. (5) width for Q_in "
              f"{t['q_in']:g}: {n['w1_eq5_um']:.1f} um; Q_in of the drawn device "
              f"{n['q_in_eq5']:.3f}; eq. (6) f0 with the solved Ls + Lg {n['f0_eq6_hz'] / 1e9:.3f} "
              "GHz (Rf, Cin and the auxiliary branch move the match: the solve puts Z_in = 50 "
              f"ohm at {n['f_match_hz'] / 1e9:.2f} GHz)",
              f"- solved Ls {n['ls_solved_h'] * 1e9:.4f} nH, Lg {n['lg_solved_h'] * 1e9:.4f} nH, "
              f"Ld {n['ld_solved_h'] * 1e9:.4f} nH, Rf {n['rf_solved_ohm']:g} ohm "
              f"(worst hand |S11| {n['s11_worst_solved_db']:.2f} dB)",
              f"- auxiliary width: full in-phase cancellation would ask {n['aux_w_rule_um']:.0f} "
              f"um (need {n['aux_need_a_v3']:.4g} A/V^3 at g3 peak "
              f"{n['aux_g3_peak_per_um'] * 1e3:.4g} mA/V^3/um); drawn "
              f"{s['cells']['MA']['count'] * s['cells']['MA']['w_um']:g} um (cap "
              f"{t['aux_max_frac']:g} x the main width)", ""]
    lines += ["Bias and hand figures per MOS corner (VB at J1 = "
              f"{t['j1'] * 1e6:g} uA/um, VAUX at the g3 cancellation point):", "",
              "| MOS | VB/V | VAUX/V | I(M1)/mA | I(MA)/mA | g3 main/(A/V3) | g3 aux/(A/V3) | "
              "hand IIP3 main/pair/pair+fb (dBm) | hand S11 3.1/4.0/4.8 (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for m, c in s["corners"].items():
        h = c["iip3_hand"]
        s11 = "/".join(f"{v:.1f}" for v in c["s11_hand_db"].values())
        lines.append(f"| {m} | {c['vb']:.4f} | {c['vaux']:.4f} | {c['main']['i_d'] * 1e3:.3f} | "
                     f"{c['aux']['i_d'] * 1e3:.3f} | {c['main']['g3']:+.4g} | {c['aux']['g3']:+.4g} | "
                     f"{h['main_dbm']:.2f} / {h['pair_dbm']:.2f} / {h['pair_feedback_dbm']:.2f} | "
                     f"{s11} |")
    lines += ["", "Device physics per um from the DC sweeps (one cell, VDS = V_X "
              f"{t['v_x']:g} V; g_k the Taylor coefficients of Id in Vgs, eqs. (41)-(42)):", "",
              "| MOS | device | VGS/V | J/(uA/um) | g1/(mS/um) | g2/(mA/V2/um) | g3/(mA/V3/um) |",
              "|---|---|---|---|---|---|---|"]
    for m, c in s["corners"].items():
        for key in ("main", "aux"):
            d = c[key]
            u = d["per_um"]
            lines.append(f"| {m} | {key} | {d['vgs']:.4f} | {u['j'] * 1e6:.3f} | "
                         f"{u['g1'] * 1e3:.4f} | {u['g2'] * 1e3:.4f} | {u['g3'] * 1e3:+.4f} |")
    # cross-checks
    lines += ["", "## Cross-checks", "", "Devices (two-tone at 100/110 MHz, 5 mV per tone, against "
              "sqrt(4/3 |g1/g3|) of the DC sweep; typical corner):", "",
              "| device | VGS/V | VDS/V | A_IIP3 hand/dBV | two-tone/dBV | diff/dB | g1 ratio | "
              "g3 ratio | sign | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, d in rec["devices"].items():
        lines.append(f"| {k} | {d['vgs']:.4f} | {d['vds']:.3f} | {d['hand_db']:.3f} | "
                     f"{d['sim_db']:.3f} | {d['diff_db']:+.4f} | {d['g1_ratio']:.5f} | "
                     f"{d['g3_ratio']:.4f} | {'same' if d['sign_ok'] else 'SWAPPED'} | "
                     f"{'pass' if d['passed'] else 'FAIL: ' + ', '.join(d['causes'])} |")
    lines += ["", "Circuit, hand model against simulation:", ""]
    for c in rec["corners"]:
        if "s11_check" in c:
            sc = c["s11_check"]
            lines += [f"S11 at {c['corner']} (input impedance, hand lna_hand.z_in against .sp; "
                      f"limit {sc['tol']:g} relative):", "",
                      "| f/GHz | Z hand/ohm | Z sim/ohm | relative distance |", "|---|---|---|---|"]
            for f in sc["rel"]:
                zh, zs = sc["z_hand"][f], sc["z_sim"][f]
                lines.append(f"| {float(f) / 1e9:g} | {zh[0]:.2f}{zh[1]:+.2f}j | "
                             f"{zs[0]:.2f}{zs[1]:+.2f}j | {sc['rel'][f]:.4f} |")
            lines += ["", f"worst {sc['worst']:.4f}: {'pass' if sc['ok'] else 'FAIL (a listed miss)'}", ""]
        if "ds_check" in c:
            d = c["ds_check"]
            lines += [f"Derivative superposition at {c['corner']}: the auxiliary device adds "
                      f"{d['hand_db']:+.2f} dB to IIP3 by hand and {d['sim_db']:+.2f} dB in the "
                      "two-tone bench (VAUX at the cancellation point against VAUX = 0): "
                      f"{'same sign: pass' if d['ok'] else 'FAIL'}.", ""]
    lines += ["Hand figures beside the simulated ones at every corner run (hand: the corner's MOS "
              "point, resistors and capacitors at their typical values):", "",
              "| corner | f/GHz | S11 hand/dB | S11 .sp/dB | S21 hand/dB | S21 .sp/dB |",
              "|---|---|---|---|---|---|"]
    for c in rec["corners"]:
        for f, h in c["hand_vs_sim"].items():
            lines.append(f"| {c['corner']} | {float(f) / 1e9:g} | {h['s11_hand_db']:.2f} | "
                         f"{h['s11_sim_db']:.2f} | {h['s21_hand_db']:.2f} | "
                         f"{h['s21_sim_db']:.2f} |")
    lines += ["", "IIP3 at 4 GHz, hand (pair under feedback, eq. (40)) against the two-tone bench, "
              "every corner (the typical corner's difference is checked against "
              f"{rec['corners'][0]['iip3']['tol_db']:g} dB):", "",
              "| corner | hand/dBm | two-tone/dBm | hand - sim/dB |", "|---|---|---|---|"]
    for c in rec["corners"]:
        i = c["iip3"]
        lines.append(f"| {c['corner']} | {i['hand_dbm']:.2f} | {i['sim_dbm']:.2f} | "
                     f"{i['diff_db']:+.2f} |")
    # corners
    figs = [CornerFigures.from_json(c["figures"]) for c in rec["corners"]]
    lines += ["", "## Figures per corner (pre-layout)", "",
              "| corner | VB/V | VAUX/V | S21 min/dB | S11 max/dB | NF max/dB | IIP3/dBm | "
              "PDC/mW | K min | abs(Delta) max |", "|---|---|---|---|---|---|---|---|---|---|"]
    lim = load_limits()
    lo, hi = lim.band.low_ghz, lim.band.high_ghz
    for c, fg in zip(rec["corners"], figs):
        w = corner_worst(fg, lo, hi)
        lines.append(f"| {c['corner']} | {c['bias']['VB']:.4f} | {c['bias']['VAUX']:.4f} | "
                     f"{w['s21_min']:.2f} | {w['s11_max']:.2f} | {w['nf_max']:.2f} | "
                     f"{fg.iip3_dbm:.2f} | {fg.pdc_mw:.2f} | {w['k_min']:.3f} | "
                     f"{w['delta_max']:.3f} |")
    lines += ["", "Worst over the corners run, against the specification's rows (pre-layout):", "",
              "| kind | row | worst | corner | f/GHz | limit | margin | pre-layout |",
              "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in prelayout_table(figs)]
    if "before" in rec:
        lines += before_after(rec["before"], prelayout_table(figs), rec["corner_set"])
    # aux study
    lines += ["", "## Auxiliary bias into strong inversion (typical corner, two-tone bench)", "",
              "| VAUX/V | I(MA)/mA (sweep) | g3 aux/(A/V3) | IIP3/dBm |", "|---|---|---|---|"]
    for a in rec["aux_study"]:
        lines.append(f"| {a['vaux']:.4f} | {a['i_aux_a'] * 1e3:.3f} | {a['g3_aux']:+.4g} | "
                     f"{a['iip3_dbm']:.2f} |")
    least = least_iip3(rec["aux_study"])
    lines += ["", f"Least IIP3 of the study: {least['iip3_dbm']:.2f} dBm at VAUX "
              f"{least['vaux']:.2f} V, against the IIP3 row's -8 dBm."]
    lines += ["", "## Cross-check failures", ""]
    lines += [f"- {f}" for f in rec["failures"]] or ["none"]
    lines += ["", "## Listed misses (in the list of unmet figures)", ""]
    lines += [f"- {f}" for f in rec["misses"]] or ["none"]
    return "\n".join(lines) + "\n"


def write_report(record: Path, out: Path) -> Path:
    """Render ``record`` (schematic.json) into ``out``."""
    rec = json.loads(Path(record).read_text())
    Path(out).write_text(render(rec))
    return Path(out)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python -m dalnac.lna_report <schematic.json> <out.md>")
        return 2
    write_report(Path(argv[1]), Path(argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
