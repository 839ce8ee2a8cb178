"""The cell report: what each step of the flow ran, its verdict and time, and the judged
figures, written from <build>/<cell>/flow.json (and the judge's markdown, if present).

    python -m dalnac.report build/lna_core_small/flow.json reports/lna_core_small.md
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

WHAT = {
    "gen": "generate GDS and netlist from one Cell object",
    "drc": "kit KLayout DRC, all tables + extra + antenna rules, no density",
    "lvs": "kit KLayout LVS (deep), cell wrapped in a positional parent; verdict from .lvsdb",
    "guard": "dalnac guard-ring rule (KLayout Python)",
    "pex": "klayout-pex 2.5D extraction, RC mode, --blackbox True",
    "drift": "post-layout DC drift: extracted .op against the schematic's, each corner",
    "sim": "ngspice benches on the RC netlist (.sp, .noise, .ac, .op; two-tone .tran on the "
           "reduced RC netlist)",
    "judge": "judge against the specification; met-record regression check",
}


def _verdict(step: dict) -> str:
    if step["ok"] is None and step.get("data", {}).get("applicable") is False:
        return "not applicable"
    return {True: "PASS", False: "FAIL", None: "not run"}[step["ok"]]


def _nets_table(nets: list[dict]) -> list[str]:
    """Per-net R and C of the extraction (fF, ohm)."""
    out = ["| net | C to substrate (fF) | coupling C (fF) | largest couplings (fF) | "
           "same-net C | R pin to farthest terminal (ohm) | farthest terminal |",
           "|---|---|---|---|---|---|---|"]
    for n in nets:
        partners = ", ".join(f"{a} {c * 1e15:.2f}" for a, c in n["largest_couplings_f"])
        if n["resistance_ohm"] is None:
            r = f"- ({n['resistance_basis']})"
        elif n["resistance_basis"] == "pin":
            r = f"{n['resistance_ohm']:.2f}"
        else:
            r = f"{n['resistance_ohm']:.2f} ({n['resistance_basis']})"
        kind = " (substrate)" if n["substrate"] else ("" if n["port"] else " (internal)")
        out.append(f"| {n['net']}{kind} | {n['cap_to_substrate_f'] * 1e15:.2f} | "
                   f"{n['coupling_f'] * 1e15:.2f} | {partners} | {n['same_net_caps']} "
                   f"({n['same_net_cap_f'] * 1e15:.2f} fF) | {r} | {n['resistance_to'] or '-'} |")
    return out


def _sim_table(per_corner: dict) -> list[str]:
    out = ["| corner | MOS for the transient | nodes for the transient | reduced vs full: S21 / "
           "S11 / NF (dB) | two-tone settle, reltol, step | IIP3 moved by settle B, reltol/10, "
           "step/2 (dB) |", "|---|---|---|---|---|---|"]
    for name, c in per_corner.items():
        red, ch, st, d = c["reduction"], c["checks"], c["iip3_settings"], c["iip3_deltas_db"]
        mos = f"{red['fingers']['before']['mos']} -> {red['mos_after']}" if red else "-"
        nodes = f"{red['ticer']['n0']} -> {red['ticer']['n1']}" if red else "-"
        agree = (f"{ch['reduced_s21_db']:.4f} / {ch['reduced_s11_db']:.4f} / "
                 f"{ch['reduced_nf_db']:.4f}" if "reduced_s21_db" in ch else "-")
        out.append(f"| {name} | {mos} | {nodes} | {agree} | {st['settle_s'] * 1e9:g} ns, "
                   f"{st['reltol']:g}, {st['tstep_s'] * 1e12:g} ps | {d['settle_delta_db']:.3f}, "
                   f"{d['reltol_delta_db']:.3f}, {d['step_delta_db']:.3f} |")
    return out


def render(rec: dict, judge_md: str | None, bench_md: str | None = None) -> str:
    prov = rec.get("provenance") or {}
    command = prov.get("command", f"python -m dalnac.flow {rec['cell']} --corners "
                                  f"{rec['corner_set']}")
    lines = [f"# {rec['cell']}: flow report", "",
             f"Run: `{command}` at commit {prov.get('commit', 'unknown (not recorded)')}, "
             f"finished {rec['date']} (UTC) on {prov.get('cores', '?')} cores. Figures below "
             f"come from that run.", "",
             "| step | what ran | verdict | time (s) | result |", "|---|---|---|---|---|"]
    for name, st in rec["steps"].items():
        summary = str(st["summary"]).replace("|", "/").replace("\n", " ")
        what = st.get("data", {}).get("what") or WHAT.get(name, '')
        lines.append(f"| {name} | {what} | {_verdict(st)} | {st['seconds']} | {summary} |")
    steps = rec["steps"]
    lines += ["", "## Sign-off", ""]
    drc = steps.get("drc", {})
    if drc.get("ok") is not None:
        lines.append(f"- DRC count: {drc['data'].get('count', 'n/a')} "
                     f"(report {Path(drc['data'].get('report', '')).name})")
    else:
        lines.append(f"- DRC: not run ({drc.get('summary', '')})")
    lvs = steps.get("lvs", {})
    lines.append(f"- LVS: {_verdict(lvs)}; {lvs.get('summary', '')}")
    guard = steps.get("guard", {})
    if guard.get("data", {}).get("report"):
        lines += ["- Guard-ring rule:", "", "```", guard["data"]["report"], "```"]
    else:
        lines.append(f"- Guard-ring rule: {_verdict(guard)}; {guard.get('summary', '')}")
    pex = steps.get("pex", {})
    nets = pex.get("data", {}).get("nets")
    if nets:
        data = pex["data"]
        lines += [f"- Extraction (kpex 2.5D, {data.get('mode', '?')} mode): "
                  f"{data['counts']['R']} R, {data['counts']['C']} C, "
                  f"{data['counts']['devices']} devices; substrate net(s) "
                  f"{', '.join(data['substrate_nets'])}; same-net capacitors off the "
                  f"substrate: {', '.join(data['same_net_caps_off_substrate']) or 'none'}.", "",
                  "Per net: capacitance to the substrate, coupling to other nets, and the "
                  "effective resistance from the net's pin to its farthest device terminal "
                  "(internal nets: between their two farthest terminals).", ""]
        lines += _nets_table(nets)
        lines.append("")
    else:
        lines.append(f"- Extraction: {_verdict(pex)}; {pex.get('summary', '')}")
    drift = steps.get("drift", {})
    if drift.get("data", {}).get("reports"):
        lines += ["- Post-layout DC drift (limits: supply current 3 %, Vgs 10 mV, Vds 20 mV):",
                  "", "```", *drift["data"]["reports"], "```"]
    else:
        lines.append(f"- Post-layout DC drift: {_verdict(drift)}; {drift.get('summary', '')}")
    sim_data = steps.get("sim", {}).get("data", {})
    if sim_data.get("two_port"):
        return _two_port_tail(rec, lines, sim_data)
    per_corner = sim_data.get("per_corner")
    if per_corner:
        lines += ["", "Two-tone transient: run on the reduced RC netlist (parallel fingers "
                  "merged where their terminals sit at the same voltages, then kpex's TICER); "
                  "its small-signal figures against the full RC netlist's, and the convergence "
                  "of IIP3:", ""]
        lines += _sim_table(per_corner)
    lines += ["", "## Not run here", "",
              "- DRC density and fill rules: judged only on a finished tile (the issue's rule); "
              "a lone cell always fails them.",
              "- Monte Carlo (the specification's 30 CI / 300 full samples): not built yet.",
              "- Corners: " + ("all 17 combinations ran." if rec["corner_set"] == "full" else
                               "the typical combination and two extremes ran (CI set); the other "
                               "14 extremes run with `make corners`, not in this run."),
              "- The two-tone transient on the full (unreduced) RC netlist: not run here (hours "
              f"per corner); reports/{rec['cell']}_shortcuts.md (`make shortcuts`) compares it "
              "with the reduced netlist at the typical corner."]
    if bench_md:
        lines += ["", "## Cost of the benches (`make bench`)", "", bench_md.strip()]
    lines += ["", "## Figures", ""]
    if judge_md:
        lines.append(judge_md.strip())
    else:
        lines.append("No judged figures: " + steps.get("judge", {}).get("summary", "judge not run"))
    return "\n".join(lines) + "\n"


def _two_port_tail(rec: dict, lines: list[str], sim: dict) -> str:
    """The rest of the report of a cell whose sim step is the two-port bench (a stage with an
    inductor: dalnac.flow.Flow.sim_two_port)."""
    chk = sim["s21_check"]
    op = sim["op"]
    lines += ["", "## S-parameters, schematic against stitched netlist", "",
              f"Two-port bench (dalnac.benches.stage_sp) at {sim['corner']}: the schematic's "
              "simulation netlist (each spiral as its lumped model) and the stitched netlist "
              "(kpex RC of the cut view, the same model stitched back); diff = stitched - "
              "schematic. Touchstone: "
              + ", ".join(f"{k} {Path(v).name}" for k, v in sim["touchstone"].items()) + ".", "",
              sim["table_md"].strip(), "",
              f"- |S21| at {chk['f_hz'] / 1e9:g} GHz: difference {chk['diff_db']:+.3f} dB, "
              f"tolerance {chk['tol_db']:g} dB: {'within' if chk['ok'] else 'BEYOND'}.",
              "- Operating point (.op of the same decks): supply current "
              + ", ".join(f"{k} {v['i_supply_a'] * 1e3:.3f} mA" for k, v in op.items())
              + "; V(OUT) " + ", ".join(f"{k} {v['v_out']:.4f} V" for k, v in op.items()) + ".",
              "", "## Not run here", "",
              "- DRC density and fill rules: judged only on a finished tile (the issue's rule); "
              "a lone cell always fails them.",
              f"- Corners: the typical combination only ({sim['corner']})."]
    lines += ["", "## Figures", "",
              "No judged figures: " + rec["steps"].get("judge", {}).get("summary", "judge not run")]
    return "\n".join(lines) + "\n"


def write_report(flow_json: Path, out: Path) -> Path:
    rec = json.loads(Path(flow_json).read_text())
    md_path = rec["steps"].get("judge", {}).get("data", {}).get("md")
    judge_md = Path(md_path).read_text() if md_path and Path(md_path).is_file() else None
    bench = Path(flow_json).parent / "bench.md"
    if not bench.is_file():     # the committed record of `make bench` (it names its commit)
        bench = Path(__file__).resolve().parents[2] / "reports" / f"{rec['cell']}_bench.md"
    Path(out).write_text(render(rec, judge_md, bench.read_text() if bench.is_file() else None))
    return Path(out)


if __name__ == "__main__":
    write_report(Path(sys.argv[1]), Path(sys.argv[2]))
