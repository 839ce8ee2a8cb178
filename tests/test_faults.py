"""Planted faults: each patch in tests/faults/ is applied to a copy of the project and the
checks the specification names in its [[fault]] caught_by must fail on that copy, with a
verdict (a mismatch, a failed array, a missed row), never by crashing, and for the fault's
own cause: the device, port or array the patch damages is the one reported, and no unrelated
device, net or array is (the kit's LVS also reports the damaged device's own nets; what it
reports for each fault is said at the fault's check below).

A baseline on an unpatched copy must pass the same checks, so a caught fault is not a
check that fails on everything.
"""
from __future__ import annotations

import functools
import math
from pathlib import Path

import klayout.db as kdb
import pytest

from dalnac import pdk
from dalnac.benches.dc import run_op
from dalnac.benches.noise import run_noise
from dalnac.benches.setup import Bench
from dalnac.benches.sparams import db20, run_sp
from dalnac.designs import lna_core_small as design
from dalnac.figures import CornerFigures, Sweep
from dalnac.flow import ci_corners
from dalnac.judge import judge
from dalnac.signoff import lvs
from dalnac.spec import load_limits, load_spec
from flowcopy import FAULTS, copy_project, run_flow

pytestmark = pytest.mark.xdist_group("clean_flow")
"""Its tests share the session's clean flow copy (conftest.clean_flow): one test process
runs them all (make test, --dist loadgroup), so the copy is made once."""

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


# --- the cause of each fault ----------------------------------------------------------------

@functools.cache
def _product():
    """The clean core as the product lays it out (device names, nets, sizes, array marks)."""
    return design.build()


def _dev(name: str):
    return next(d for d in _product().devices if d.name == name)


def _klayout_name(netlist_name: str) -> str:
    """A device's name as KLayout's SPICE reader keeps it: the element letter dropped."""
    return netlist_name[1:]


def _um(value: str) -> float:
    assert value.endswith("u"), value
    return float(value[:-1])


def _lvs_items(rec: dict) -> list[lvs.Mismatch]:
    """The mismatch records of the copy's LVS, read again from its .lvsdb; they are the
    flow's details line for line."""
    st = rec["steps"]["lvs"]
    items = lvs.read_mismatches(Path(st["data"]["lvsdb"]), f"{design.NAME}_lvs")
    assert [m.line() for m in items] == st["data"]["details"]
    return items


def _only_device(items: list[lvs.Mismatch]) -> lvs.Mismatch:
    devs = [m for m in items if m.kind == "device"]
    assert len(devs) == 1, "expected one device reported:\n" + "\n".join(m.line() for m in items)
    return devs[0]


def _assert_only_in_the_cell(items: list[lvs.Mismatch], kinds: set[str]) -> None:
    """Only entries of ``kinds``, and the only circuit reported is the core itself (the
    positional wrapper around it matches)."""
    lines = "\n".join(m.line() for m in items)
    assert {m.kind for m in items} <= kinds, lines
    circuits = [m for m in items if m.kind == "circuit"]
    assert [(m.layout, m.status) for m in circuits] == [(design.NAME, "NoMatch")], lines
    assert all(m.circuit.split("/")[0] == design.NAME for m in items if m.circuit), lines


def _reported_nets(items: list[lvs.Mismatch]) -> set[str]:
    return {n for m in items if m.kind == "net" for n in (m.layout, m.schematic) if n is not None}


def _cause_device_size(rec: dict) -> None:
    """RL, on its w alone. The kit's LVS pairs RL (status MatchWithWarning: topology found,
    parameters differ) and reports RL's own nets OUT, VDD and VSS; nothing else."""
    items = _lvs_items(rec)
    _assert_only_in_the_cell(items, {"circuit", "net", "device"})
    rl = _dev("RL")
    dev = _only_device(items)
    assert (dev.device_class, dev.schematic, dev.status) == (pdk.RPPD, _klayout_name("RL"),
                                                             "MatchWithWarning"), dev
    lay, sch = dev.params
    w = _um(rl.params["w"])
    rel = lvs.lvs_tolerance(pdk.RPPD).relative
    assert lay["w"] == pytest.approx(w, rel=1e-12)
    assert sch["w"] == pytest.approx(w * (1 + 1.5 * rel), rel=1e-12)
    assert {k: v for k, v in lay.items() if k != "w"} == pytest.approx(
        {k: v for k, v in sch.items() if k != "w"}, rel=1e-12)
    assert set(dev.nets[1].values()) == set(rl.nets.values())
    assert _reported_nets(items) <= set(rl.nets.values()), _reported_nets(items)


def _cause_finger_wide(rec: dict) -> None:
    """M1, on its W: the kit's LVS combines M1's parallel fingers into one device (named after
    one of the netlist's M1 fingers), whose layout W is the netlist's plus the one grid step
    of M1_7. It reports that device and M1's own nets G1, X and VSS; nothing else."""
    items = _lvs_items(rec)
    _assert_only_in_the_cell(items, {"circuit", "net", "device"})
    fingers = [d for d in _product().devices if d.name.startswith("M1_") and not d.dummy]
    m1_nets = {n for d in fingers for n in d.nets.values()}
    dev = _only_device(items)
    assert dev.device_class == pdk.NMOS and dev.status == "MatchWithWarning", dev
    assert dev.schematic in {_klayout_name(d.name) for d in fingers}, dev
    lay, sch = dev.params
    w_netlist = sum(_um(d.params["w"]) for d in fingers)
    assert sch["W"] == pytest.approx(w_netlist, rel=1e-12)
    assert lay["W"] - sch["W"] == pytest.approx(pdk.GRID_UM, abs=1e-9)
    assert lay["L"] == pytest.approx(sch["L"], rel=1e-12)
    assert set(dev.nets[1].values()) == m1_nets
    assert _reported_nets(items) <= m1_nets, _reported_nets(items)


def _cause_ports_swapped(rec: dict) -> None:
    """IN and OUT: the deck's port check logs the two ports, each order once; the devices,
    nets and circuits all match."""
    items = _lvs_items(rec)
    assert [m.kind for m in items] == ["port", "port"], [m.line() for m in items]
    assert {(m.layout, m.schematic) for m in items} == {("IN", "OUT"), ("OUT", "IN")}


def _cause_rf_open(rec: dict) -> None:
    """Rf, on its G1 terminal: the kit's LVS reports the device RF (sizes equal) with its G1
    terminal on an unnamed layout net (the lone pad), that net, and the nets G1 and VSS,
    each also logged as 'not matching any net'; nothing else."""
    items = _lvs_items(rec)
    _assert_only_in_the_cell(items, {"circuit", "net", "device", "log"})
    rf = _dev("RF")
    dev = _only_device(items)
    assert (dev.device_class, dev.schematic) == (pdk.RPPD, _klayout_name("RF")), dev
    lay_p, sch_p = dev.params
    assert lay_p == pytest.approx(sch_p, rel=1e-12)
    lay_n, sch_n = dev.nets
    assert set(sch_n.values()) == set(rf.nets.values())
    lay_by_terminal = {t.lower(): n for t, n in lay_n.items()}
    for term, net in sch_n.items():
        got = lay_by_terminal[term.lower()]
        if net == rf.nets["a"]:                  # G1: the opened end
            assert got.startswith("$"), (term, got)
        else:
            assert got == net, (term, got)
    nets = [m for m in items if m.kind == "net"]
    assert rf.nets["a"] in {m.schematic for m in nets}
    for m in nets:
        if m.schematic is None:
            assert m.layout.startswith("$"), m     # only the unnamed stub is layout-only
        else:
            assert m.schematic in set(rf.nets.values()), m
    logged = {m.text for m in items if m.kind == "log"}
    assert logged == {f"Net {m.layout} is not matching any net from reference netlist" for m in nets}


def _arrays_by_name(rec: dict) -> dict[str, dict]:
    """The guard-ring verdicts of the copy, each named by the product's array mark
    ('<array>.array', the gated Activ box the rule reports) whose box it is."""
    marks = {k.removesuffix(".array"): v for k, v in _product().marks.items() if k.endswith(".array")}
    arrays = rec["steps"]["guard"]["data"]["arrays"]
    assert len(arrays) == len(marks), (arrays, marks)
    out = {}
    for a in arrays:
        names = [n for n, b in marks.items()
                 if all(abs(u - v) < 1e-6 for u, v in zip(a["bbox_um"], (b.x0, b.y0, b.x1, b.y1)))]
        assert len(names) == 1, (a, marks)
        out[names[0]] = a
    assert len(out) == len(marks)
    return out


def _cause_guard_ring(rec: dict) -> None:
    """M1's array fails for want of a closed ring; every other array passes."""
    arrays = _arrays_by_name(rec)
    assert arrays["M1"]["ok"] is False
    assert "no closed substrate-tie ring" in arrays["M1"]["reason"]
    others = {n: a for n, a in arrays.items() if n != "M1"}
    assert others and all(a["ok"] for a in others.values()), others


CAUSES = {
    "DEVICE_SIZE_PAST_TOLERANCE": _cause_device_size,
    "MAIN_FINGER_WIDE": _cause_finger_wide,
    "PORTS_SWAPPED": _cause_ports_swapped,
    "RF_OPEN": _cause_rf_open,
    "GUARD_RING_DROPPED": _cause_guard_ring,
}
"""Fault id -> the check of its cause on the faulty copy's flow record."""


# --- S11 on the extracted copy ----------------------------------------------------------------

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
def baseline(clean_flow):
    return clean_flow


def test_every_spec_fault_with_a_patch_is_known():
    """Each patch file names a fault of the specification (no stray or misnamed patch), says
    in its first lines that it is a deliberate test bug, and has a check of its cause."""
    ids = {f.id.lower() for f in load_spec().faults}
    for p in FAULTS.glob("*.patch"):
        assert p.stem in ids, f"{p.name} names no fault of the specification"
        head = p.read_text().splitlines()[:5]
        assert any("deliberate test bug" in ln for ln in head), f"{p.name}: first lines must say so"
        assert p.stem.upper() in CAUSES, f"{p.name}: no check of its cause in CAUSES"


@pytest.mark.flow
def test_baseline_passes(baseline, tmp_path):
    for step in ("gen", "drc", "lvs", "guard", "pex"):
        st = baseline["steps"][step]
        assert st["ok"] is True, f"clean copy fails {step}: {st['summary']}\n{baseline['log']}"
    assert _lvs_items(baseline) == []
    # every array found by its mark and passing: the naming the guard-ring cause relies on
    arrays = _arrays_by_name(baseline)
    assert "M1" in arrays and all(a["ok"] for a in arrays.values()), arrays
    row = _s11_row(baseline, tmp_path)
    assert row.status == "met", f"clean copy misses S11 at the CI corners: {row.reason}"


@pytest.mark.flow
@pytest.mark.parametrize("fault_id", _planted())
def test_fault_is_caught(fault_id, tmp_path, baseline):
    fault = next(f for f in load_spec().faults if f.id == fault_id)
    steps = _steps_of(fault)
    if fault_id not in CAUSES:
        pytest.fail(f"{fault_id}: no check of its cause in CAUSES")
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
    CAUSES[fault_id](rec)
    if fault.only:
        # LVS alone must fail: the layout is the clean one, so DRC and the guard-ring rule
        # see exactly what passed on the baseline, and the guard-ring rule passes here.
        assert _same_geometry(rec["steps"]["gen"]["data"]["gds"],
                              baseline["steps"]["gen"]["data"]["gds"]), (
            f"{fault_id} changed the layout; it must damage the netlist only")
        assert rec["steps"]["guard"]["ok"] is True
