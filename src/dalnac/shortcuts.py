"""The two-tone bench's shortcuts against the full RC netlist, at the typical corner.

    python -m dalnac.shortcuts lna_core_small [--build build] [--jobs N]     (make shortcuts)

The flow runs every bench on the full RC extraction but the two-tone transient, which runs on
the reduced netlist (dalnac.benches.reduce) and starts with 20 ns of settling. This compares,
on the GDS the flow's gen step writes, at the typical corner:

- the reduced netlist against the full one: S21, S11 (.sp) and NF (.noise) over the band, and
  IIP3 from the two-tone runs at the bench's original settings (80 ns of settling, 1 ps step,
  reltol 1e-5: three levels, window A; window B beside it as the settling check). The full
  netlist's runs take hours (see the record's times); its reltol/10 and step/2 convergence
  runs are not made here: the reduced netlist's are, by the bench itself;
- the 20 ns start of settling against 80 ns, both on the reduced netlist, with the bench's
  whole procedure (settling check, reltol/10 and step/2 convergence).

Limits: S21, S11 and NF within REDUCED_AGREE_DB (0.05 dB), IIP3 within the specification's
convergence_db. Written to <build>/<cell>/shortcuts.json and shortcuts.md (times in s).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import importlib
import json
import shutil
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from dalnac.provenance import provenance

FULL_SETTLE_S = 80e-9
"""The two-tone bench's settling time before the 20 ns start, s."""


def _iip3_base(bench, run_dir: Path, spec, config, settings, jobs: int) -> dict:
    """IIP3 (dBm) from windows A and B of the base runs at every level, no convergence runs."""
    from dalnac.benches.two_tone import _fit_window, run_level

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = [pool.submit(run_level, bench, run_dir / f"p{p:+.1f}", p, settings, spec, config,
                            2) for p in config.levels_dbm]
        levels = [f.result() for f in futs]
    a = _fit_window(levels, "window_a", spec, config)
    b = _fit_window(levels, "window_b", spec, config)
    return {"iip3_dbm": a.iip3_dbm, "iip3_window_b_dbm": b.iip3_dbm,
            "seconds": sum(lv.seconds for lv in levels),
            "levels": {lv.pin_dbm: lv.window_a for lv in levels}}


def run(cell: str, build: Path, jobs: int) -> dict:
    from dalnac.benches.noise import run_noise
    from dalnac.benches.reduce import REDUCED_AGREE_DB, transient_netlist
    from dalnac.benches.setup import Bench
    from dalnac.benches.sparams import run_sp
    from dalnac.benches.two_tone import TranSettings, TwoToneConfig, TwoToneSpec, measure_iip3
    from dalnac.flow import DESIGNS, PEX_THREADS
    from dalnac.netlist import emit
    from dalnac.signoff.pex import run_pex
    from dalnac.spec import load_limits

    design = importlib.import_module(DESIGNS[cell])
    out = (Path(build) / cell / "shortcuts").resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    prov = provenance(f"python -m dalnac.shortcuts {cell} --build {build} --jobs {jobs}")
    gds, _ = emit(design.build(), out / "gen")
    pex = run_pex(gds, cell, out / "pex", mode="RC", threads=PEX_THREADS)
    limits = load_limits()
    corner = limits.corners.typical
    spec = TwoToneSpec.from_limits(limits.two_tone)
    config = TwoToneConfig(timeout_s=48 * 3600.0)     # a guard against a hang, not a limit
    full = Bench.from_files(pex.netlist, cell, corner, design.bias(), out / "full",
                            merge_parallel=False,
                            internal_ports=tuple(getattr(design, "INTERNAL_NETS", ())))
    red = transient_netlist(full, out / "reduced", spec.f1_hz)
    reduced = Bench(prepared=red.prepared, corner=corner, bias=full.bias)
    small = {}
    for tag, b in (("full", full), ("reduced", reduced)):
        small[tag] = (run_sp(b, out / tag / "sp"), run_noise(b, out / tag / "noise"))
    d_s21 = float(np.max(np.abs(small["full"][0].s21_db - small["reduced"][0].s21_db)))
    d_s11 = float(np.max(np.abs(small["full"][0].s11_db - small["reduced"][0].s11_db)))
    d_nf = float(np.max(np.abs(small["full"][1].nf_db - small["reduced"][1].nf_db)))

    base80 = replace(TranSettings(), settle_s=FULL_SETTLE_S)
    t0 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        f_full = pool.submit(_iip3_base, full, out / "full" / "tran", spec, config, base80,
                             max(1, jobs - 2))
        f_red = pool.submit(_iip3_base, reduced, out / "reduced" / "tran_base", spec, config,
                            base80, 1)
        iip3_full, iip3_red = f_full.result(), f_red.result()
    wall_base = time.monotonic() - t0
    proc80 = measure_iip3(reduced, out / "reduced" / "tran80", spec, config, base80, jobs)
    proc20 = measure_iip3(reduced, out / "reduced" / "tran20", spec, config, TranSettings(),
                          jobs)
    conv = spec.convergence_db
    rows = [
        {"shortcut": "reduced netlist (finger merge + TICER), S21 over the band",
         "against": "full RC netlist", "delta_db": d_s21, "limit_db": REDUCED_AGREE_DB},
        {"shortcut": "reduced netlist, S11 over the band", "against": "full RC netlist",
         "delta_db": d_s11, "limit_db": REDUCED_AGREE_DB},
        {"shortcut": "reduced netlist, NF over the band", "against": "full RC netlist",
         "delta_db": d_nf, "limit_db": REDUCED_AGREE_DB},
        {"shortcut": "reduced netlist, IIP3 at 80 ns settling, 1 ps, reltol 1e-5 (window A)",
         "against": "full RC netlist, same settings",
         "delta_db": abs(iip3_red["iip3_dbm"] - iip3_full["iip3_dbm"]), "limit_db": conv},
        {"shortcut": "20 ns start of settling (the bench's whole procedure, reduced netlist)",
         "against": "80 ns, the same procedure",
         "delta_db": abs(proc20.iip3_dbm - proc80.iip3_dbm), "limit_db": conv},
        {"shortcut": "both: the flow's IIP3 (reduced netlist, 20 ns, whole procedure)",
         "against": "full RC netlist at 80 ns (window A)",
         "delta_db": abs(proc20.iip3_dbm - iip3_full["iip3_dbm"]), "limit_db": conv},
    ]
    judge_rows(rows)
    record = {
        "cell": cell, "corner": corner.name, "provenance": prov, "rows": rows,
        "ok": all(r["ok"] for r in rows),
        "iip3_dbm": {"full_80ns_window_a": iip3_full["iip3_dbm"],
                     "full_80ns_window_b": iip3_full["iip3_window_b_dbm"],
                     "reduced_80ns_window_a": iip3_red["iip3_dbm"],
                     "reduced_80ns_window_b": iip3_red["iip3_window_b_dbm"],
                     "reduced_80ns_procedure": proc80.iip3_dbm,
                     "reduced_20ns_procedure": proc20.iip3_dbm},
        "convergence_db": {"reduced_80ns": {"settle": proc80.settle_delta_db,
                                            "reltol": proc80.reltol_delta_db,
                                            "step": proc80.step_delta_db},
                           "reduced_20ns": {"settle": proc20.settle_delta_db,
                                            "reltol": proc20.reltol_delta_db,
                                            "step": proc20.step_delta_db}},
        "seconds": {"full_base_runs_sum": iip3_full["seconds"],
                    "reduced_base_runs_sum": iip3_red["seconds"], "base_wall": wall_base,
                    "reduced_80ns_procedure_sum": proc80.seconds_total,
                    "reduced_20ns_procedure_sum": proc20.seconds_total},
        "reduction": red.to_json(),
    }
    (Path(build) / cell / "shortcuts.json").write_text(json.dumps(record, indent=1))
    (Path(build) / cell / "shortcuts.md").write_text(render_md(record))
    return record


def judge_rows(rows: list[dict]) -> bool:
    """Mark each row within (delta <= limit, dB) or not; True when every row is within. A
    missing or non-finite delta is never within."""
    for r in rows:
        d = r.get("delta_db")
        r["ok"] = bool(isinstance(d, (int, float)) and np.isfinite(d) and d <= r["limit_db"])
    return all(r["ok"] for r in rows)


def render_md(record: dict) -> str:
    prov = record["provenance"]
    lines = [f"# {record['cell']}: the two-tone bench's shortcuts against the full RC netlist",
             "", f"Run: `{prov['command']}` at commit {prov['commit']}, {prov['date']} (UTC), "
             f"{prov['cores']} cores; corner {record['corner']}.", "",
             "| shortcut | against | delta (dB) | limit (dB) | verdict |", "|---|---|---|---|---|"]
    for r in record["rows"]:
        lines.append(f"| {r['shortcut']} | {r['against']} | {r['delta_db']:.4f} | "
                     f"{r['limit_db']:g} | {'within' if r['ok'] else 'PAST THE LIMIT'} |")
    i, s, c = record["iip3_dbm"], record["seconds"], record["convergence_db"]
    red = record["reduction"]
    lines += ["", "IIP3 (dBm): " + ", ".join(f"{k} {v:.3f}" for k, v in i.items()) + ".", "",
              "Convergence of the bench's procedure on the reduced netlist (dB moved by window "
              "B, reltol/10, step/2): 80 ns " + ", ".join(f"{v:.4f}" for v in
                                                         c["reduced_80ns"].values())
              + "; 20 ns " + ", ".join(f"{v:.4f}" for v in c["reduced_20ns"].values()) + ".",
              "", f"Reduction: {red['fingers']['before']['mos']} MOS instances -> "
              f"{red['mos_after']}, {red['ticer']['n0']} nodes -> {red['ticer']['n1']} "
              f"(TICER), {red['ticer']['r0']} R -> {red['ticer']['r1']}, {red['ticer']['c0']} C "
              f"-> {red['ticer']['c1']}.", "",
              "Time (sum of the runs' wall times, s): full netlist base runs "
              f"{s['full_base_runs_sum']:.0f}, reduced base runs {s['reduced_base_runs_sum']:.0f};"
              f" the reduced netlist's whole procedure at 80 ns {s['reduced_80ns_procedure_sum']:.0f}"
              f", at 20 ns {s['reduced_20ns_procedure_sum']:.0f}.", "",
              "Not run: the full netlist's reltol/10 and step/2 runs (the reduced netlist's are "
              "the bench's own convergence check); other corners (the flow compares the reduced "
              "netlist's S21, S11 and NF with the full one's at every corner it runs)."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    record = run(args.cell, args.build, args.jobs)
    print(render_md(record), end="")
    return 0 if record["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
