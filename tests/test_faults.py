"""Planted faults: each patch in tests/faults/ is applied to a copy of the project and the
checks the specification names in its [[fault]] caught_by must fail on that copy, with a
verdict (a violation count, a mismatch, a failed array), never by crashing.

A baseline on an unpatched copy must pass the same checks, so a caught fault is not a
check that fails on everything.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from dalnac.benches.dc import run_op
from dalnac.benches.noise import run_noise
from dalnac.benches.setup import Bench
from dalnac.benches.sparams import db20, run_sp
from dalnac.designs import lna_core_small as design
from dalnac.figures import CornerFigures, Sweep
from dalnac.flow import ci_corners
from dalnac.judge import judge
from dalnac.spec import load_limits, load_spec
from flowcopy import FAULTS, copy_project, run_flow

CHECK_STEP = {"LVS": "lvs", "DRC": "drc", "GUARD_RING_RULE": "guard", "S11": "pex"}
"""The flow step each check needs; S11 is then judged here on the extracted netlist."""


def _patch_for(fault_id: str):
    return FAULTS / f"{fault_id.lower()}.patch"


def _planted() -> list[str]:
    return [f.id for f in load_spec().faults if _patch_for(f.id).is_file()]


def _steps_of(fault) -> list[str]:
    missing = [c for c in fault.caught_by if c not in CHECK_STEP]
    if missing:
        pytest.fail(f"{fault.id}: caught_by {missing} has no flow step in this test yet")
    return [CHECK_STEP[c] for c in fault.caught_by]


def _assert_caught(rec: dict, step: str, fault_id: str) -> None:
    st = rec["steps"][step]
    assert st["ok"] is False, f"{fault_id}: {step} did not fail: {st['summary']}\n{rec['log']}"
    assert not st["summary"].startswith("could not run"), (
        f"{fault_id}: {step} crashed instead of judging: {st['summary']}\n{rec['log']}")
    data = st["data"]
    if step == "drc":
        assert data["count"] > 0
    elif step == "lvs":
        assert data["match"] is False and data["details"]
    elif step == "guard":
        assert any(not a["ok"] for a in data["arrays"])


def _s11_row(rec: dict, work: Path):
    """The judge's S11 row on the copy's extracted netlist at the CI corners. The S21, S11,
    K and NF sweeps come from the .sp and .noise benches; IIP3 is left out (NaN), which
    leaves only the IIP3 row undecided."""
    st = rec["steps"]["pex"]
    assert st["ok"] is True, f"extraction did not run on the copy: {st['summary']}\n{rec['log']}"
    limits = load_limits()
    figs = []
    for corner in ci_corners(limits):
        w = work / corner.mos
        bench = Bench.from_files(Path(st["data"]["netlist"]), design.NAME, corner,
                                 design.bias(), w / "dut", internal_ports=design.INTERNAL_NETS)
        sp, nz, op = run_sp(bench, w / "sp"), run_noise(bench, w / "noise"), run_op(bench, w / "op")
        ghz = [round(f / 1e9, 9) for f in sp.network.f]
        stab = [round(f / 1e9, 9) for f in sp.stab_hz]
        figs.append(CornerFigures(corner, Sweep(ghz, db20(sp.network.s[:, 1, 0]).tolist()),
                                  Sweep(ghz, db20(sp.network.s[:, 0, 0]).tolist()),
                                  Sweep([round(f / 1e9, 9) for f in nz.freq_hz], nz.nf_db.tolist()),
                                  Sweep(stab, sp.k.tolist()), Sweep(stab, sp.delta.tolist()),
                                  iip3_dbm=math.nan, pdc_mw=op.pdc_mw))
    return next(r for r in judge(figs, limits=limits).binding if r.id == "S11")


def _same_geometry(gds_a: str, gds_b: str) -> bool:
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(gds_a)
    lb.read(gds_b)
    diff = kdb.LayoutDiff()
    return diff.compare(la, lb)


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    copy = copy_project(tmp_path_factory.mktemp("clean"))
    return run_flow(copy, "gen,drc,lvs,guard,pex")


@pytest.mark.flow
def test_every_spec_fault_with_a_patch_is_known():
    """Each patch file names a fault of the specification (no stray or misnamed patch)."""
    ids = {f.id.lower() for f in load_spec().faults}
    for p in FAULTS.glob("*.patch"):
        assert p.stem in ids, f"{p.name} names no fault of the specification"
        head = p.read_text().splitlines()[:5]
        assert any("deliberate test bug" in ln for ln in head), f"{p.name}: first lines must say so"


@pytest.mark.flow
def test_baseline_passes(baseline, tmp_path):
    for step in ("gen", "drc", "lvs", "guard", "pex"):
        st = baseline["steps"][step]
        assert st["ok"] is True, f"clean copy fails {step}: {st['summary']}\n{baseline['log']}"
    row = _s11_row(baseline, tmp_path)
    assert row.status == "met", f"clean copy misses S11 at the CI corners: {row.reason}"


@pytest.mark.flow
@pytest.mark.parametrize("fault_id", _planted())
def test_fault_is_caught(fault_id, tmp_path, baseline):
    fault = next(f for f in load_spec().faults if f.id == fault_id)
    steps = _steps_of(fault)
    copy = copy_project(tmp_path / "copy", _patch_for(fault_id))
    run = ["gen"] + steps + (["guard"] if fault.only and "guard" not in steps else [])
    rec = run_flow(copy, ",".join(dict.fromkeys(run)))
    assert rec["exit"] != 0, f"{fault_id}: flow exited 0 on a planted fault"
    for check, step in zip(fault.caught_by, steps):
        if check == "S11":
            row = _s11_row(rec, tmp_path / "s11")
            assert row.status == "missed", f"{fault_id}: S11 not caught ({row.status}: {row.reason})"
        else:
            _assert_caught(rec, step, fault_id)
    if fault.only:
        # LVS alone must fail: the layout is the clean one, so DRC and the guard-ring rule
        # see exactly what passed on the baseline, and the guard-ring rule passes here.
        assert _same_geometry(rec["steps"]["gen"]["data"]["gds"],
                              baseline["steps"]["gen"]["data"]["gds"]), (
            f"{fault_id} changed the layout; it must damage the netlist only")
        assert rec["steps"]["guard"]["ok"] is True
