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
    "pex": "klayout-pex 2.5D extraction, --blackbox True",
    "sim": "ngspice benches on the extracted netlist (.sp, .noise, two-tone .tran, .op)",
    "judge": "judge against the specification; met-record regression check",
}


def _verdict(step: dict) -> str:
    return {True: "PASS", False: "FAIL", None: "not run"}[step["ok"]]


def render(rec: dict, judge_md: str | None) -> str:
    lines = [f"# {rec['cell']}: flow report", "",
             f"Run: `python -m dalnac.flow {rec['cell']} --corners {rec['corner_set']}` "
             f"finished {rec['date']} (UTC). Figures below come from that run.", "",
             "| step | what ran | verdict | time (s) | result |", "|---|---|---|---|---|"]
    for name, st in rec["steps"].items():
        summary = str(st["summary"]).replace("|", "/").replace("\n", " ")
        lines.append(f"| {name} | {WHAT.get(name, '')} | {_verdict(st)} | {st['seconds']} | {summary} |")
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
    caps = pex.get("data", {}).get("cap_f", {})
    if caps:
        lines.append("- Extracted capacitance (kpex 2.5D, to ground plus coupling): "
                     + ", ".join(f"{n} {c * 1e15:.2f} fF" for n, c in caps.items()))
    else:
        lines.append(f"- Extraction: {_verdict(pex)}; {pex.get('summary', '')}")
    lines += ["", "## Not run here", "",
              "- DRC density and fill rules: judged only on a finished tile (the issue's rule); "
              "a lone cell always fails them.",
              "- Monte Carlo (the specification's 30 CI / 300 full samples): not built yet.",
              "- Corners: " + ("all 17 combinations ran." if rec["corner_set"] == "full" else
                               "the typical combination and two extremes ran (CI set); the other "
                               "14 extremes run with `make corners`, not in this run."),
              "- Post-layout resistance: kpex ran in capacitance-only (CC) mode; wire resistance "
              "is not in the simulated netlist."]
    lines += ["", "## Figures", ""]
    if judge_md:
        lines.append(judge_md.strip())
    else:
        lines.append("No judged figures: " + steps.get("judge", {}).get("summary", "judge not run"))
    return "\n".join(lines) + "\n"


def write_report(flow_json: Path, out: Path) -> Path:
    rec = json.loads(Path(flow_json).read_text())
    md_path = rec["steps"].get("judge", {}).get("data", {}).get("md")
    judge_md = Path(md_path).read_text() if md_path and Path(md_path).is_file() else None
    Path(out).write_text(render(rec, judge_md))
    return Path(out)


if __name__ == "__main__":
    write_report(Path(sys.argv[1]), Path(sys.argv[2]))
