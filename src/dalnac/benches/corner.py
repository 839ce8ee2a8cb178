"""All benches of one corner -> CornerFigures; many corners spread over worker processes.

Every bench but the two-tone transient runs on the DUT netlist as given (the full RC
extraction in the flow). The transient runs on that netlist reduced (dalnac.benches.reduce:
parallel fingers merged where their terminals sit at the same voltages, then kpex's TICER on
the wiring); before it does, the reduced netlist's S21, S11 and NF must agree with the full
netlist's within reduce.REDUCED_AGREE_DB over the band, at this corner.

Folder layout under a corner's ``run_dir``: op/, sp/, noise/, ac/, reduce/ (nodes/, ticer/,
sp/ and noise/ of the reduced netlist), tran/<settings+level>/ (one ngspice run each, its own
.spiceinit beside the deck) and report.json (every number behind the figures: both PDC parts,
the full S-parameter sweep, the reduction and its agreement, the IIP3 fit and convergence, the
cross-check deltas and each run's wall time in seconds).
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ..figures import Corner, CornerFigures, Sweep
from ..spec import load_limits
from .crosscheck import (ground_current_mismatch, nf_mismatch_db, run_ac, s21_mismatch_db,
                         s21_phase_mismatch_deg)
from .dc import run_op
from .netlist_prep import DUT_PORTS
from .noise import run_noise
from .reduce import REDUCED_AGREE_DB, transient_netlist
from .runner import BenchError
from .setup import Bench
from .sparams import db20, run_sp
from .two_tone import TranSettings, TwoToneConfig, TwoToneSpec, measure_iip3

NF_AGREE_DB = 0.05
"""Largest allowed gap between .noise and .sp noise figures (same definition), dB."""
S21_AGREE_DB = 0.01
"""Largest allowed gap between .sp and .ac |S21|, dB."""
S21_AGREE_DEG = 0.1
"""Largest allowed gap between .sp and .ac S21 phase, degrees."""
KCL_REL = 1e-6
"""Largest allowed relative gap between the ground current and the sources' sum."""


CHECK_LIMITS = {"nf_noise_vs_sp_db": NF_AGREE_DB, "s21_sp_vs_ac_db": S21_AGREE_DB,
                "s21_sp_vs_ac_deg": S21_AGREE_DEG, "ground_current_rel": KCL_REL}
"""Every cross-check of a corner and its limit."""
REDUCED_LIMITS = {"reduced_s21_db": REDUCED_AGREE_DB, "reduced_s11_db": REDUCED_AGREE_DB,
                  "reduced_nf_db": REDUCED_AGREE_DB}
"""The reduced netlist against the full one, over the band (dB)."""


def reduced_agreement(full_sp, full_noise, red_sp, red_noise) -> dict[str, float]:
    """Greatest |difference| (dB) over the band between the full and the reduced netlist's S21,
    S11 (.sp) and NF (.noise, T0 = 290 K)."""
    if full_sp.band_hz.shape != red_sp.band_hz.shape or \
            not np.allclose(full_sp.band_hz, red_sp.band_hz) or \
            not np.allclose(full_noise.freq_hz, red_noise.freq_hz):
        raise BenchError("reduced netlist: the sweeps do not share their frequencies")
    return {"reduced_s21_db": float(np.max(np.abs(full_sp.s21_db - red_sp.s21_db))),
            "reduced_s11_db": float(np.max(np.abs(full_sp.s11_db - red_sp.s11_db))),
            "reduced_nf_db": float(np.max(np.abs(full_noise.nf_db - red_noise.nf_db)))}


def check_agreement(checks: dict[str, float], what: str = "",
                    limits: dict[str, float] = CHECK_LIMITS) -> None:
    """Raise BenchError unless the cross-checks of a corner agree within their limits."""
    for key, limit in limits.items():
        if key not in checks:
            raise BenchError(f"{what}: cross-check {key} missing")
        value = checks[key]
        if not np.isfinite(value) or value > limit:
            raise BenchError(f"{what}: cross-check {key} = {value:.3g} exceeds {limit:g}")


def corner_tag(corner: Corner) -> str:
    """Folder name of a corner, e.g. 'mos_tt-res_typ-cap_typ'."""
    return f"{corner.mos}-{corner.res}-{corner.cap}"


def _ghz(freq_hz: np.ndarray) -> list[float]:
    return [round(f / 1e9, 9) for f in freq_hz]


def run_corner(dut_netlist: Path, cell: str, corner: Corner, bias: dict, run_dir: Path, *,
               spec: TwoToneSpec | None = None, config: TwoToneConfig = TwoToneConfig(),
               settings: TranSettings = TranSettings(), jobs: int = 1,
               internal_ports: tuple[str, ...] = (), reduce: bool = True,
               ports: tuple[str, ...] = DUT_PORTS) -> CornerFigures:
    """Run every bench of ``cell`` (netlist ``dut_netlist``, ports ``ports``: default the
    stand-in's DUT_PORTS) at ``corner`` with ``bias`` ({pin: V} for each bias pin of the DUT,
    optionally 'VDD': 1.2) in ``run_dir``; ``jobs`` ngspice runs at once. ``spec`` None: the
    [two_tone] table of the project's limits copy.
    ``internal_ports``: labelled internal nets kpex made ports. ``reduce``: the two-tone
    transient runs on the reduced netlist (checked against the full one); False runs it on
    the netlist as given (a schematic netlist has nothing to reduce). Raises BenchError on any
    failed run, undecided result or failed cross-check."""
    run_dir = Path(run_dir)
    t0 = time.monotonic()
    if spec is None:
        spec = TwoToneSpec.from_limits(load_limits().two_tone)
    bench = Bench.from_files(dut_netlist, cell, corner, bias, run_dir,
                             merge_parallel=not reduce, internal_ports=internal_ports,
                             ports=tuple(ports))
    dc = run_op(bench, run_dir / "op")
    sp = run_sp(bench, run_dir / "sp")
    noise = run_noise(bench, run_dir / "noise")
    ac = run_ac(bench, run_dir / "ac")
    checks = {"nf_noise_vs_sp_db": nf_mismatch_db(noise, sp),
              "s21_sp_vs_ac_db": s21_mismatch_db(sp, ac),
              "s21_sp_vs_ac_deg": s21_phase_mismatch_deg(sp, ac),
              "ground_current_rel": ground_current_mismatch(dc)}
    check_agreement(checks, corner.name)
    reduction = None
    tran_bench = bench
    if reduce:
        t_red = time.monotonic()
        reduction = transient_netlist(bench, run_dir / "reduce", spec.f1_hz)
        tran_bench = Bench(prepared=reduction.prepared, corner=corner, bias=bench.bias,
                           temp_c=bench.temp_c)
        red_sp = run_sp(tran_bench, run_dir / "reduce" / "sp")
        red_noise = run_noise(tran_bench, run_dir / "reduce" / "noise")
        agreement = reduced_agreement(sp, noise, red_sp, red_noise)
        checks.update(agreement)
        check_agreement(agreement, f"{corner.name} reduced netlist", REDUCED_LIMITS)
        reduce_s = time.monotonic() - t_red
    iip3 = measure_iip3(tran_bench, run_dir / "tran", spec, config, settings, jobs)
    figures = CornerFigures(
        corner=corner,
        # S21 and S11 over the whole .sp sweep (0.1-20 GHz): the judge takes the band for the
        # binding rows and 3.1-10.6 GHz for the stretch rows from the same sweep.
        s21_db=Sweep(_ghz(sp.network.f), db20(sp.network.s[:, 1, 0]).tolist()),
        s11_db=Sweep(_ghz(sp.network.f), db20(sp.network.s[:, 0, 0]).tolist()),
        nf_db=Sweep(_ghz(noise.freq_hz), noise.nf_db.tolist()),
        k=Sweep(_ghz(sp.stab_hz), sp.k.tolist()),
        delta=Sweep(_ghz(sp.stab_hz), sp.delta.tolist()),
        iip3_dbm=iip3.iip3_dbm, pdc_mw=dc.pdc_mw,
        runs={"op": str(run_dir / "op"), "sp": str(run_dir / "sp"),
              "noise": str(run_dir / "noise"), "ac": str(run_dir / "ac"),
              "tran": str(run_dir / "tran"), "report": str(run_dir / "report.json")})
    net = sp.network
    report = {
        "corner": corner.name, "cell": cell, "bias_v": bench.bias, "temp_c": bench.temp_c,
        "dut": {"devices": bench.prepared.devices, "parasitic_r": bench.prepared.parasitic_r,
                "parasitic_c": bench.prepared.parasitic_c, "renamed": bench.prepared.renamed,
                "merged_parallel": bench.prepared.merged},
        "reduction": reduction.to_json() if reduction else None,
        "pdc": {"supply_mw": dc.pdc_supply_mw, "total_mw": dc.pdc_mw, "i_vdd_a": dc.i_vdd,
                **{f"i_{pin.lower()}_a": i for pin, i in dc.i_bias.items()},
                "i_gnd_a": dc.i_gnd, "v_out_v": dc.v_out},
        "sp_full": {"freq_ghz": _ghz(net.f),
                    **{f"s{i + 1}{j + 1}_db": db20(net.s[:, i, j]).tolist()
                       for i in range(2) for j in range(2)}},
        "nf_sim_temp_db": noise.nf_sim_temp_db.tolist(),
        "nf_sp_db": sp.nf_sp_db.tolist(),
        "iip3": iip3.to_json(),
        "checks": checks,
        "seconds": {"op": dc.run.seconds, "sp": sp.run.seconds, "noise": noise.run.seconds,
                    "ac": ac.run.seconds, "tran_runs_sum": iip3.seconds_total,
                    "reduce_and_check": reduce_s if reduction else 0.0,
                    "wall": time.monotonic() - t0},
        "figures": figures.to_json(),
    }
    (run_dir / "report.json").write_text(json.dumps(report, indent=1, default=_json_default))
    return figures


def _json_default(obj):
    if isinstance(obj, np.generic):
        return obj.item()
    if hasattr(obj, "__dataclass_fields__"):
        return asdict(obj)
    raise TypeError(f"not JSON: {type(obj)}")


def run_corners(dut_netlist: Path, cell: str, corners: list[Corner], bias: dict, run_dir: Path,
                workers: int, ports: tuple[str, ...] = DUT_PORTS,
                **kwargs) -> list[CornerFigures]:
    """Run :func:`run_corner` for every corner in ``run_dir/<corner tag>``, on ``workers``
    processes in all (each corner's process runs workers // len(corners) ngspice jobs at once,
    at least one), for a DUT with ``ports``. Results in the order of ``corners``; the first
    failure raises."""
    if workers < 1:
        raise BenchError("run_corners: workers must be at least 1")
    if not corners:
        raise BenchError("run_corners: no corners")
    if len(set(corners)) != len(corners):
        raise BenchError("run_corners: a corner is listed twice")
    run_dir = Path(run_dir)
    procs = min(workers, len(corners))
    jobs = max(1, workers // procs)
    with cf.ProcessPoolExecutor(max_workers=procs) as pool:
        futs = [pool.submit(run_corner, Path(dut_netlist), cell, c, bias,
                            run_dir / corner_tag(c), jobs=jobs, ports=tuple(ports), **kwargs)
                for c in corners]
        return [f.result() for f in futs]
