"""The benches' cost on the RC-extracted netlist against the CC-extracted one, in one run.

    python -m dalnac.benchmark lna_core_small [--build build]     (make bench)

One process, one bench at a time, at the typical corner, on the GDS the flow's gen step
writes: kpex in CC and in RC mode, then each bench on the CC netlist (parallel fingers merged,
as the flow ran before RC) and on the RC netlist as the flow runs it now (every bench on the
full netlist; the two-tone transient on the reduced one). The two-tone cost is one run at the
bench's base settings and its top level (two windows). A short transient (SHORT_TRAN_S at a
1 ps step) also runs on the full, unreduced RC netlist, to show where the time goes without
the reduction. Each cost is a wall time (s) of this run; the figure is its ratio to the CC
netlist's. Written to <build>/<cell>/bench.json and bench.md.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from dalnac import pdk
from dalnac.provenance import provenance

SHORT_TRAN_S = 2e-9
"""Length of the short transient run on each netlist (s of simulated time)."""


def _timed(fn):
    t0 = time.monotonic()
    out = fn()
    return out, time.monotonic() - t0


def run(cell: str, build: Path) -> dict:
    from dalnac.benches.crosscheck import run_ac
    from dalnac.benches.dc import run_op
    from dalnac.benches.drift import run_op_nodes
    from dalnac.benches.noise import run_noise
    from dalnac.benches.reduce import transient_netlist
    from dalnac.benches.runner import render, run_deck
    from dalnac.benches.setup import Bench
    from dalnac.benches.sparams import run_sp
    from dalnac.benches.two_tone import TranSettings, TwoToneConfig, TwoToneSpec, run_level, \
        tone_amplitude
    from dalnac.flow import DESIGNS, PEX_THREADS
    from dalnac.netlist import emit
    from dalnac.signoff.pex import run_pex
    from dalnac.spec import load_limits

    import importlib

    design = importlib.import_module(DESIGNS[cell])
    out = (Path(build) / cell / "bench").resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    gds, _spice = emit(design.build(), out / "gen")
    internal = tuple(getattr(design, "INTERNAL_NETS", ()))
    corner = load_limits().corners.typical
    spec = TwoToneSpec.from_limits(load_limits().two_tone)
    base = TranSettings()
    top = max(TwoToneConfig().levels_dbm)
    rows: list[dict] = []

    def row(name: str, cc: float, rc: float, note: str = "") -> None:
        rows.append({"bench": name, "cc_s": cc, "rc_s": rc, "ratio": rc / cc, "note": note})

    pex_cc, t_cc = _timed(lambda: run_pex(gds, cell, out / "pex_cc", mode="CC",
                                          threads=PEX_THREADS))
    pex_rc, t_rc = _timed(lambda: run_pex(gds, cell, out / "pex_rc", mode="RC",
                                          threads=PEX_THREADS))
    row("extraction (kpex)", t_cc, t_rc, f"{PEX_THREADS} threads")
    cc = Bench.from_files(pex_cc.netlist, cell, corner, design.bias(), out / "cc",
                          internal_ports=internal)
    rc = Bench.from_files(pex_rc.netlist, cell, corner, design.bias(), out / "rc",
                          merge_parallel=False, internal_ports=internal)
    for name, fn in (("op", lambda b, d: run_op(b, d).run.seconds),
                     ("sp", lambda b, d: run_sp(b, d).run.seconds),
                     ("noise", lambda b, d: run_noise(b, d).run.seconds),
                     ("ac", lambda b, d: run_ac(b, d).run.seconds),
                     ("op with node voltages (drift gate)",
                      lambda b, d: run_op_nodes(b, d, fold=b is rc).seconds)):
        tag = name.split()[0]
        row(name, fn(cc, out / "cc" / tag), fn(rc, out / "rc" / tag))
    red, t_red = _timed(lambda: transient_netlist(rc, out / "rc" / "reduce", spec.f1_hz))
    red_bench = Bench(prepared=red.prepared, corner=corner, bias=rc.bias)
    rows.append({"bench": "reduction for the transient (node voltages, finger merge, TICER)",
                 "cc_s": 0.0, "rc_s": t_red, "ratio": None,
                 "note": "RC only; {} MOS instances -> {}, {} nodes -> {}".format(
                     red.fingers.before["mos"], sum(1 for i in red.prepared.instances
                                                     if i.model in (pdk.NMOS, pdk.PMOS)),
                     red.ticer["n0"], red.ticer["n1"])})
    lvl_cc = run_level(cc, out / "cc" / "tran", top, base, spec, windows=2)
    lvl_rc = run_level(red_bench, out / "rc" / "tran", top, base, spec, windows=2)
    row(f"two-tone, one run ({base.settle_s * 1e9:g} ns + 2 windows at "
        f"{base.tstep_s * 1e12:g} ps, {top:g} dBm)", lvl_cc.seconds, lvl_rc.seconds,
        "RC: reduced netlist (the flow's)")

    def short(b: Bench, d: Path) -> float:
        deck = render("tran.j2", **b.context(
            norton=True, f1=spec.f1_hz, f2=spec.f2_hz, pin_dbm=top, amp=tone_amplitude(top),
            reltol=base.reltol, vntol=base.vntol, abstol=base.abstol, tstep=base.tstep_s,
            tstart=0.0, tstop=SHORT_TRAN_S))
        return run_deck(deck, d, ["tran.dat"], dut_text=b.prepared.text, name="tran").seconds

    s_cc = short(cc, out / "cc" / "short")
    s_red = short(red_bench, out / "rc" / "short_reduced")
    s_full = short(rc, out / "rc" / "short_full")
    row(f"short transient, {SHORT_TRAN_S * 1e9:g} ns at 1 ps: reduced RC", s_cc, s_red)
    row(f"short transient, {SHORT_TRAN_S * 1e9:g} ns at 1 ps: full RC (not run by the flow)",
        s_cc, s_full)
    record = {"cell": cell, "corner": corner.name, "provenance": provenance(
        f"python -m dalnac.benchmark {cell} --build {build}"), "rows": rows,
        "rc_counts": {"R": len(pex_rc.parsed.resistors), "C": len(pex_rc.parsed.capacitors)},
        "cc_counts": {"C": len(pex_cc.parsed.capacitors)}}
    (Path(build) / cell / "bench.json").write_text(json.dumps(record, indent=1))
    (Path(build) / cell / "bench.md").write_text(render_md(record))
    return record


def render_md(record: dict) -> str:
    """The benchmark as a markdown table (times in s)."""
    prov = record["provenance"]
    lines = [f"Benchmark: `{prov['command']}` at commit {prov['commit']}, {prov['date']} (UTC), "
             f"{prov['cores']} cores, corner {record['corner']}; one bench at a time.", "",
             "| bench | CC netlist (s) | RC netlist (s) | RC / CC | note |", "|---|---|---|---|---|"]
    for r in record["rows"]:
        ratio = "-" if r["ratio"] is None else f"{r['ratio']:.2f}"
        lines.append(f"| {r['bench']} | {r['cc_s']:.2f} | {r['rc_s']:.2f} | {ratio} | "
                     f"{r['note']} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    record = run(args.cell, args.build)
    print(render_md(record), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
