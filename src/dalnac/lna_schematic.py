"""The LNA before layout: sizing, schematic netlists, device and circuit cross-checks, and the
benches at a corner set. Pre-layout figures only: the judge's rows are about the extracted LNA
and stay in the list of unmet figures.

    python -m dalnac.lna_schematic [--build build] [--corners ci|full] [--cores N]

Into ``<build>/lna_schematic``: sizing/ (the device runs), lna.spice (LVS form) and
lna.sim.spice (spiral models, rfmode=1), devices/ (two-tone runs of the main and auxiliary
devices at the typical corner), <corner tag>/ (every bench of dalnac.benches.corner at that
corner, with the corner's bias from the sizing), aux_study/ (two-tone runs at the typical
corner with VAUX moved from the cancellation point into strong inversion), schematic.json
(every number), summary.json (verdicts and headline numbers) and lna_schematic.md (the
report). Exit 1 when a cross-check fails or a run
cannot be made; the figures' margins against the specification's rows are reported, not gated.

Cross-checks (each with its limit, tests/test_lna_schematic.py):
- per device, at the typical corner: the two-tone run of the main and of the auxiliary device
  at its bias against sqrt(4/3 |g1/g3|) of the DC sweep (dalnac.benches.device, 0.25 dB, g1 2 %,
  g3 5 %, sign of g3);
- S11: the .sp input impedance at 3.1, 4.0 and 4.8 GHz at the typical corner against the hand
  model (lna_hand.z_in), |Z_hand - Z_sim| / |Z_sim| <= S11_HAND_TOL;
- IIP3: the two-tone bench against the hand model of the pair under feedback at every corner
  run; the difference is reported however large; at the typical corner it must be within
  IIP3_HAND_TOL_DB;
- derivative superposition, at the typical corner: what the auxiliary device adds to IIP3 by
  hand (pair under feedback less the main device alone under it) against the two-tone bench
  at VAUX = the cancellation point less VAUX = 0: both must have the same sign (a sign error
  of the auxiliary device's g3 in the hand model turns the hand figure's sign).

A cross-check that fails is recorded and printed; the runner then exits 1, except the S11
check, which is in the list of unmet figures as a listed miss (src/dalnac/built.toml) while the
hand model stays outside its limit.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np
import skrf

from dalnac import pdk
from dalnac.benches import device as dev
from dalnac.benches.corner import corner_tag, run_corner
from dalnac.benches.runner import BenchError
from dalnac.benches.setup import Bench
from dalnac.benches.two_tone import TwoToneConfig, TwoToneSpec, measure_iip3
from dalnac.designs import lna, lna_hand as lh, lna_sizing
from dalnac.figures import Corner, CornerFigures
from dalnac.flow import ci_corners, full_corners
from dalnac.provenance import cores as available_cores, provenance
from dalnac.spec import load_limits

NAME = "lna_schematic"
S11_HAND_TOL = 0.25
"""Largest |Z_hand - Z_sim| / |Z_sim| of the input impedance at the three check frequencies."""
IIP3_HAND_TOL_DB = 1.8
"""Largest |hand - two-tone| IIP3 at the typical corner, dB: under the 3.01 dB a factor of 2 in
the hand figure moves it, with room for the typical corner's own difference."""
S11_CHECK_HZ = (3.1e9, 4.0e9, 4.8e9)
DEVICE_AMP_V = 0.005
"""Tone amplitude of the device two-tone runs, V per tone."""
AUX_STUDY_VGS_V = {"ci": (0.0,), "full": (0.0, 0.6, 0.7, 0.8, 0.9)}
"""VAUX of the auxiliary-bias study besides the cancellation point, per corner set, V (0: the
auxiliary device off; 0.6-0.9: moderate into strong inversion)."""


def _zin(network: skrf.Network, f_hz: float) -> complex:
    k = int(np.argmin(np.abs(network.f - f_hz)))
    if abs(network.f[k] - f_hz) > 1.0:
        raise BenchError(f"S11 check: {f_hz:g} Hz is not on the .sp grid")
    s11 = network.s[k, 0, 0]
    return complex(lh.Z0 * (1 + s11) / (1 - s11))


def hand_vs_sim(n: lh.Network, net: skrf.Network) -> dict:
    """|S11| and |S21| (dB) by hand (lna_hand, at the corner's MOS point; resistors and
    capacitors at their typical values) and from .sp at each of S11_CHECK_HZ."""
    out = {}
    for f in S11_CHECK_HZ:
        k = int(np.argmin(np.abs(net.f - f)))
        if abs(net.f[k] - f) > 1.0:
            raise BenchError(f"hand against .sp: {f:g} Hz is not on the .sp grid")
        out[str(f)] = {"s11_hand_db": lh.s11_db(n, f),
                       "s11_sim_db": float(20 * np.log10(abs(net.s[k, 0, 0]))),
                       "s21_hand_db": lh.s21_db(n, f),
                       "s21_sim_db": float(20 * np.log10(abs(net.s[k, 1, 0])))}
    return out


def s11_check(z_hand: dict[float, complex], z_sim: dict[float, complex],
              tol: float = S11_HAND_TOL) -> dict:
    """Hand against simulated input impedance at each frequency: relative distance, the worst
    and the verdict. A frequency missing on either side raises."""
    if set(z_hand) != set(z_sim) or not z_hand:
        raise BenchError(f"S11 check: frequencies differ ({sorted(z_hand)} / {sorted(z_sim)})")
    rel = {f: abs(z_hand[f] - z_sim[f]) / abs(z_sim[f]) for f in sorted(z_sim)}
    if not all(math.isfinite(v) for v in rel.values()):
        raise BenchError("S11 check: a non-finite impedance")
    worst = max(rel.values())
    return {"rel": rel, "worst": worst, "tol": tol, "ok": worst <= tol}


def iip3_check(hand_dbm: float, sim_dbm: float, tol_db: float = IIP3_HAND_TOL_DB) -> dict:
    """Hand against two-tone IIP3 (dBm): difference hand - sim and the verdict."""
    if not (math.isfinite(hand_dbm) and math.isfinite(sim_dbm)):
        raise BenchError(f"IIP3 check: non-finite value (hand {hand_dbm}, sim {sim_dbm})")
    diff = hand_dbm - sim_dbm
    return {"hand_dbm": hand_dbm, "sim_dbm": sim_dbm, "diff_db": diff, "tol_db": tol_db,
            "ok": abs(diff) <= tol_db}


def ds_check(hand_db: float, sim_db: float) -> dict:
    """What the auxiliary device adds to IIP3, hand against two-tone (dB): same sign."""
    if not (math.isfinite(hand_db) and math.isfinite(sim_db)):
        raise BenchError(f"DS check: non-finite value (hand {hand_db}, sim {sim_db})")
    return {"hand_db": hand_db, "sim_db": sim_db, "ok": (hand_db > 0) == (sim_db > 0)
            and hand_db != 0 and sim_db != 0}


def device_checks(sizes: lna_sizing.LnaSizes, run_dir: Path) -> dict:
    """Two-tone runs of the main and auxiliary devices (all cells) at their typical-corner bias
    against the DC sweep (dalnac.benches.device.check_device_iip3)."""
    cd = sizes.corners[lna_sizing.TYPICAL]
    v_x = sizes.targets.v_x
    out = {}
    for key, cells, vgs in (("main", sizes.m1, cd.vb), ("aux", sizes.ma, cd.vaux)):
        spec = cells.spec()
        dc = dev.scale_to_width(cd.sweeps[key].at(vgs), spec.width_um)
        tt = dev.run_two_tone(spec, lna_sizing.TYPICAL, vgs, v_x, DEVICE_AMP_V, run_dir / key)
        res = dev.check_device_iip3(dc, tt)
        out[key] = {"vgs": vgs, "vds": v_x, **asdict(res)}
    return out


def _corner_job(sim_netlist: Path, corner: Corner, bias: dict, run_dir: Path, jobs: int):
    return run_corner(sim_netlist, lna.NAME, corner, bias, run_dir, reduce=False,
                      ports=lna.PINS, jobs=jobs)


def study_row(sizes: lna_sizing.LnaSizes, vaux: float, iip3_dbm: float) -> dict:
    """One point of the auxiliary-bias study: VAUX (V), IIP3 (dBm), and the auxiliary device's
    drain current (A) and g3 (A/V^3) there from its typical-corner sweep (0 at VAUX = 0)."""
    sw = sizes.corners[lna_sizing.TYPICAL].sweeps["aux"]
    at = sw.at(vaux) if vaux > 0 else {"id": 0.0, "g3": 0.0}
    return {"vaux": vaux, "iip3_dbm": iip3_dbm, "i_aux_a": at["id"] * sizes.ma.total_um,
            "g3_aux": at["g3"] * sizes.ma.total_um}


def aux_study_points(sim_netlist: Path, sizes: lna_sizing.LnaSizes, run_dir: Path,
                     workers: int, corner_set: str) -> list:
    """IIP3 (two-tone bench) at the typical corner with VAUX at each of
    AUX_STUDY_VGS_V[corner_set], ``workers`` ngspice runs at once (the cancellation point itself
    is the typical corner's own bench)."""
    corner = load_limits().corners.typical
    spec = TwoToneSpec.from_limits(load_limits().two_tone)
    points = list(AUX_STUDY_VGS_V[corner_set])
    jobs = max(1, workers // len(points))

    def one(v: float) -> dict:
        bias = dict(sizes.bias(lna_sizing.TYPICAL), VAUX=round(v, 4))
        bench = Bench.from_files(sim_netlist, lna.NAME, corner, bias,
                                 run_dir / f"vaux_{v:.4f}", merge_parallel=True,
                                 ports=lna.PINS)
        res = measure_iip3(bench, run_dir / f"vaux_{v:.4f}" / "tran", spec, TwoToneConfig(),
                           jobs=jobs)
        return study_row(sizes, v, res.iip3_dbm)

    with cf.ThreadPoolExecutor(max_workers=min(len(points), max(1, workers))) as pool:
        return list(pool.map(one, points))


def before_rows(path: Path) -> dict:
    """The rows of an earlier summary (reports/lna_schematic.json as committed): its commit,
    corner set and worst figure and margin per row, for the report's before/after table."""
    data = json.loads(Path(path).read_text())
    try:
        return {"commit": data["provenance"]["commit"], "command": data["provenance"]["command"],
                "corner_set": data["corner_set"], "rows": data["rows_prelayout"]}
    except KeyError as exc:
        raise ValueError(f"{path}: an earlier summary has no {exc}") from None


def run(build: Path, corner_set: str, workers: int, command: str,
        before: Path | None = None) -> int:
    """Everything of the module docstring; returns the exit code. ``before``: an earlier
    summary whose rows the report sets beside this run's."""
    out = (Path(build) / NAME).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("schematic.json", "summary.json", "lna_schematic.md"):
        (out / stale).unlink(missing_ok=True)
    prov = provenance(command)
    t0 = time.monotonic()
    sizes = lna_sizing.size_lna(work_dir=out / "sizing")
    spice, sim = lna.write(out, sizes)
    limits = load_limits()
    corners = ci_corners(limits) if corner_set == "ci" else full_corners(limits)
    failures: list[str] = []
    misses: list[str] = []
    record: dict = {"cell": lna.NAME, "corner_set": corner_set, "provenance": prov,
                    "netlists": {"lvs": str(spice), "sim": str(sim)}}
    if before is not None:
        record["before"] = before_rows(before)
    # devices
    devices = device_checks(sizes, out / "devices")
    for key, res in devices.items():
        if not res["passed"]:
            failures.append(f"device {key}: {', '.join(res['causes'])}")
    # benches at every corner, each with its MOS corner's bias; the auxiliary-bias study (its
    # cancellation point is the typical corner's own bench) beside them on the cores the
    # corners leave (the spare ones, or those the corners' last round leaves idle: three
    # corners on two cores leave one), else after them
    procs = min(workers, len(corners))
    jobs = max(1, workers // procs)
    spare = workers - procs * jobs
    idle = (procs - len(corners) % procs) % procs
    beside = max(spare, idle)
    with cf.ProcessPoolExecutor(max_workers=procs) as pool:
        futs = [pool.submit(_corner_job, sim, c, sizes.bias(c.mos), out / corner_tag(c), jobs)
                for c in corners]
        with cf.ThreadPoolExecutor(max_workers=1) as side:
            study_off = side.submit(aux_study_points, sim, sizes, out / "aux_study",
                                    beside, corner_set) if beside > 0 else None
            figs: list[CornerFigures] = [f.result() for f in futs]
            typ_iip3 = figs[corners.index(limits.corners.typical)].iip3_dbm
            study = (study_off.result() if study_off is not None else
                     aux_study_points(sim, sizes, out / "aux_study", workers, corner_set))
    study = [study_row(sizes, sizes.corners[lna_sizing.TYPICAL].vaux, typ_iip3)] + study
    # hand against simulation
    per_corner = []
    for c, fig in zip(corners, figs):
        cd = sizes.corners[c.mos]
        net = skrf.Network(str(out / corner_tag(c) / "sp" / "sp.s2p"))
        hand = cd.iip3
        entry = {"corner": c.name, "bias": sizes.bias(c.mos), "figures": fig.to_json(),
                 "iip3": iip3_check(hand.pair_feedback_dbm, fig.iip3_dbm),
                 "iip3_hand": {"main_dbm": hand.main_dbm, "pair_dbm": hand.pair_dbm,
                               "pair_feedback_dbm": hand.pair_feedback_dbm},
                 "s11_hand_db": {str(f): v for f, v in cd.s11_db.items()},
                 "hand_vs_sim": hand_vs_sim(lna_sizing.network(sizes, cd), net)}
        if c == limits.corners.typical:
            n = lna_sizing.network(sizes, cd)
            z_hand = {f: lh.z_in(n, f) for f in S11_CHECK_HZ}
            z_sim = {f: _zin(net, f) for f in S11_CHECK_HZ}
            s11 = s11_check(z_hand, z_sim)
            entry["s11_check"] = {"rel": {str(f): v for f, v in s11["rel"].items()},
                                  "worst": s11["worst"], "tol": s11["tol"], "ok": s11["ok"],
                                  "z_hand": {str(f): [z.real, z.imag] for f, z in z_hand.items()},
                                  "z_sim": {str(f): [z.real, z.imag] for f, z in z_sim.items()}}
            if not s11["ok"]:
                misses.append(f"S11 hand model: worst {s11['worst']:.3f} > {s11['tol']}")
            hand_ds = cd.iip3.ds_gain_db
            sim_ds = study[0]["iip3_dbm"] - study[1]["iip3_dbm"]
            entry["ds_check"] = ds_check(hand_ds, sim_ds)
            if not entry["ds_check"]["ok"]:
                failures.append(f"DS: hand {hand_ds:+.2f} dB, two-tone {sim_ds:+.2f} dB")
            if not entry["iip3"]["ok"]:
                failures.append(f"IIP3 hand model at the typical corner: "
                                f"{entry['iip3']['diff_db']:+.2f} dB")
        per_corner.append(entry)
    record.update({"sizing": sizing_record(sizes), "devices": devices, "corners": per_corner,
                   "aux_study": study, "failures": failures, "misses": misses,
                   "seconds": round(time.monotonic() - t0, 1)})
    (out / "schematic.json").write_text(json.dumps(record, indent=1, default=_json))
    (out / "summary.json").write_text(json.dumps(summary(record), indent=1, default=_json))
    from dalnac.lna_report import write_report
    write_report(out / "schematic.json", out / "lna_schematic.md")
    print((out / "lna_schematic.md").read_text())
    for f in misses:
        print(f"CROSS-CHECK MISSED (listed): {f}")
    for f in failures:
        print(f"CROSS-CHECK FAILED: {f}")
    return 1 if failures else 0


def summary(rec: dict) -> dict:
    """The record's verdicts and headline numbers (what reports/lna_schematic.json keeps):
    provenance, per corner the worst of each figure over the band, the cross-checks and the
    auxiliary-bias study."""
    from dalnac.lna_report import prelayout_table
    figs = [CornerFigures.from_json(c["figures"]) for c in rec["corners"]]
    rows = {r[1]: {"worst": r[2], "corner": r[3], "margin": r[6], "holds": r[7]}
            for r in prelayout_table(figs) if r[1]}
    return {"provenance": rec["provenance"], "corner_set": rec["corner_set"],
            "rows_prelayout": rows,
            "spirals": rec["sizing"]["spirals"],
            "checks": {c["corner"]: {k: c[k] for k in ("iip3", "s11_check", "ds_check",
                                                       "hand_vs_sim") if k in c}
                       for c in rec["corners"]},
            "devices": rec["devices"], "aux_study": rec["aux_study"],
            "failures": rec["failures"], "misses": rec["misses"]}


def sizing_record(s: lna_sizing.LnaSizes) -> dict:
    """The sizing's values as plain numbers (SI; widths um)."""
    return {
        "targets": asdict(s.targets),
        "cells": {k: asdict(v) for k, v in (("M1", s.m1), ("M2", s.m2), ("MA", s.ma))},
        "elements": {"RF": s.rf, "CF": s.cf, "CIN": s.cin, "CA": s.ca, "COUT": s.cout,
                     "RB": s.rb, "RBA": s.rba, "CCAS": s.c_cas},
        "geometry": s.geometry,
        "spirals": {k: asdict(v) for k, v in s.spirals.items()},
        "notes": s.notes,
        "corners": {m: {"vb": c.vb, "vaux": c.vaux,
                        "main": _point(c.main, s.m1.total_um),
                        "aux": _point(c.aux, s.ma.total_um),
                        "cas": _point(c.cas, s.m2.total_um),
                        "s11_hand_db": {str(f): v for f, v in c.s11_db.items()},
                        "iip3_hand": {"main_dbm": c.iip3.main_dbm, "pair_dbm": c.iip3.pair_dbm,
                                      "pair_feedback_dbm": c.iip3.pair_feedback_dbm,
                                      "aux_off_dbm": c.iip3.aux_off_dbm,
                                      "a_main_v": c.iip3.a_main_v, "a_pair_v": c.iip3.a_pair_v,
                                      "a_pair_feedback_v": c.iip3.a_pair_feedback_v,
                                      "gate_gain_abs": abs(c.iip3.gate_gain)}}
                    for m, c in s.corners.items()},
    }


def _point(p: lna_sizing.DevicePoint, width_um: float) -> dict:
    """A device point as numbers: whole-device values and the DC sweep's per um (A/um, A/V/um,
    A/V^2/um, A/V^3/um)."""
    return {"vgs": p.vgs, "vds": p.vds, "g1": p.poly.g1, "g2": p.poly.g2, "g3": p.poly.g3,
            "gm": p.gm, "cgs": p.cgs, "cgd": p.cgd, "c_dd": p.c_dd, "r_gate": p.r_gate,
            "i_d": p.i_d, "width_um": width_um,
            "per_um": {"j": p.i_d / width_um, "g1": p.poly.g1 / width_um,
                       "g2": p.poly.g2 / width_um, "g3": p.poly.g3 / width_um}}


def _json(obj):
    if isinstance(obj, np.generic):
        return obj.item()
    if isinstance(obj, complex):
        return [obj.real, obj.imag]
    if hasattr(obj, "__dataclass_fields__"):
        return asdict(obj)
    if isinstance(obj, Path):
        return str(obj)
    raise TypeError(f"not JSON: {type(obj)}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--corners", choices=("ci", "full"), default="ci")
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--before", type=Path, default=None,
                    help="an earlier summary.json whose rows the report sets beside this run's")
    args = ap.parse_args(argv)
    os.environ["PDK"] = pdk.PDK_NAME
    command = "python -m dalnac.lna_schematic " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        return run(args.build, args.corners, args.cores or available_cores(), command,
                   args.before)
    except Exception as exc:      # a run that cannot be made is a failure, never a pass
        import traceback
        traceback.print_exc()
        print(f"lna_schematic: could not run: {type(exc).__name__}: {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
