"""Two-port bench of a stage cell with pins IN (gate), OUT (drain), VDD and VSS, and the table
that sets two netlists of one cell side by side.

The deck (templates/stage_sp.j2): the supply VDD at the cell's VDD pin, VSS at ground, the gate
bias through a R_FEED_OHM feed at IN, port 1 (z0 = 50 ohm) at IN and port 2 (50 ohm) at OUT,
each behind an ideal DC block of runner.DC_BLOCK_F; ``op`` (supply current, V(IN), V(OUT)), then
``.sp`` over GRID. ngspice writes the two-port with ``wrs2p``; scikit-rf reads it back
(sparams.read_touchstone). One ngspice thread, one run folder per netlist, count limits as in
every bench (dalnac.benches.runner).

:func:`compare` reads |S21|, |S11| and |S22| of two networks at given grid frequencies (dB)
and their differences (second minus first); :func:`judge_s21` holds when |S21| differs by at
most a tolerance (dB) at one frequency. Frequencies in Hz, currents in A, voltages in V.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .. import pdk
from ..figures import Corner
from .grid import LinGrid, check_on_grid
from .netlist_prep import PreparedNetlist, prepare_file
from .runner import DC_BLOCK_F, Z0_OHM, BenchError, RunResult, read_print, render, run_deck
from .setup import TEMP_C
from .sparams import db20, read_touchstone

STAGE_PORTS = ("IN", "OUT", "VDD", "VSS")
"""Pins of a stage cell, as the deck connects them."""
STAGE_NODES = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "0"}
GRID = LinGrid.spanning(0.1e9, 20e9, 0.1e9)
"""The sweep: 0.1 to 20 GHz in 100 MHz steps (200 points; 1, 2, 4 and 6 GHz are points)."""
TABLE_HZ = (1e9, 2e9, 4e9, 6e9)
"""Frequencies of the side-by-side table, Hz."""
R_FEED_OHM = 10e3
"""Gate feed of the bench's bias tee, ohm (200 x the port's 50 ohm)."""
OP_FILE = "op.txt"
TOUCHSTONE = "sp.s2p"
MIN_SUPPLY_A = 1e-6
"""A supply current below this means the stage draws nothing (an open or an unbiased gate), A."""


def check_stage_bias(bias: dict) -> dict[str, float]:
    """{'VDD': V, 'IN': V}: VDD the kit's supply, IN (the gate bias) within 0..VDD; anything
    else raises BenchError."""
    keys = {str(k).upper(): v for k, v in bias.items()}
    if len(keys) != len(bias) or sorted(keys) != ["IN", "VDD"]:
        raise BenchError(f"stage bias must name exactly ['VDD', 'IN'] (volts), got {list(bias)}")
    for key, value in keys.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise BenchError(f"stage bias {key}={value!r} is not a voltage")
    if not math.isclose(keys["VDD"], pdk.VDD_V, abs_tol=1e-9):
        raise BenchError(f"stage bias VDD={keys['VDD']} is not the kit's {pdk.VDD_V} V supply")
    if not 0.0 <= keys["IN"] <= pdk.VDD_V:
        raise BenchError(f"stage bias IN={keys['IN']} is not within 0..{pdk.VDD_V} V")
    return {"VDD": float(keys["VDD"]), "IN": float(keys["IN"])}


@dataclass
class StageSp:
    """One netlist through the bench: its two-port, the operating point (supply current
    delivered by VDD, V(IN), V(OUT)), the prepared netlist and the run."""

    label: str
    network: skrf.Network
    i_supply_a: float
    v_in: float
    v_out: float
    prepared: PreparedNetlist
    run: RunResult

    @property
    def touchstone(self) -> Path:
        return self.run.run_dir / TOUCHSTONE


def run_stage_sp(netlist: Path, cell: str, corner: Corner, bias: dict, run_dir: Path, *,
                 label: str = "", timeout_s: float | None = None) -> StageSp:
    """``netlist`` (an LVS-form simulation netlist or a stitched one; its top subckt ``cell``
    with pins STAGE_PORTS) through the bench in ``run_dir``. BenchError (or NetlistError) when
    the netlist cannot be converted, the run fails, a value is missing or not finite, the
    sweep is not GRID or the stage draws no current."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    checked = check_stage_bias(bias)
    prepared = prepare_file(Path(netlist), cell, run_dir / "dut.spice", ports=STAGE_PORTS)
    deck = render("stage_sp.j2", corner=corner, cell=cell, temp_c=TEMP_C, vdd=checked["VDD"],
                  vg=checked["IN"], r_feed=R_FEED_OHM, z0=Z0_OHM, c_block=DC_BLOCK_F,
                  dut_nodes=[STAGE_NODES[p] for p in prepared.ports], op_file=OP_FILE,
                  touchstone=TOUCHSTONE, npoints=GRID.npoints, fstart=GRID.start_hz,
                  fstop=GRID.stop_hz)
    run = run_deck(deck, run_dir, [OP_FILE, TOUCHSTONE], dut_text=prepared.text,
                   timeout_s=timeout_s, name="stage_sp")
    op = read_print(run_dir / OP_FILE, ["i(vdd)", "v(in)", "v(out)"])
    for name, value in op.items():
        if not math.isfinite(value):
            raise BenchError(f"{run_dir / OP_FILE}: {name} = {value}")
    i_supply = -op["i(vdd)"]
    if not i_supply >= MIN_SUPPLY_A:
        raise BenchError(f"{run_dir / OP_FILE}: the supply delivers {i_supply} A, below "
                         f"{MIN_SUPPLY_A} A: the stage draws no current")
    net = read_touchstone(run_dir / TOUCHSTONE)
    check_on_grid(net.f, GRID, str(run_dir / TOUCHSTONE))
    return StageSp(label=label, network=net, i_supply_a=i_supply, v_in=op["v(in)"],
                   v_out=op["v(out)"], prepared=prepared, run=run)


PARAMS = (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1))
"""The S-parameters of the table: name and (row, column) of the 2x2 matrix."""


@dataclass(frozen=True)
class Row:
    """One frequency of the table: |S21|, |S11|, |S22| of each network, dB, and the differences
    (second minus first), dB."""

    f_hz: float
    first_db: dict
    second_db: dict

    @property
    def diff_db(self) -> dict:
        return {k: self.second_db[k] - self.first_db[k] for k in self.first_db}


def _index(net: skrf.Network, f_hz: float) -> int:
    hits = np.nonzero(np.isclose(net.f, f_hz, rtol=1e-6, atol=0.0))[0]
    if hits.size != 1:
        raise BenchError(f"{f_hz / 1e9:g} GHz is not a point of the sweep")
    return int(hits[0])


def compare(first: skrf.Network, second: skrf.Network,
            freqs_hz: tuple[float, ...] = TABLE_HZ) -> list[Row]:
    """|S21|, |S11|, |S22| (dB) of both networks at each of ``freqs_hz`` (each a point of both
    sweeps, or BenchError)."""
    rows = []
    for f in freqs_hz:
        i, j = _index(first, f), _index(second, f)
        rows.append(Row(f, {k: float(db20(first.s[i, r, c])) for k, r, c in PARAMS},
                        {k: float(db20(second.s[j, r, c])) for k, r, c in PARAMS}))
    return rows


@dataclass(frozen=True)
class S21Check:
    """|S21| of the second network against the first at one frequency: difference (dB), the
    tolerance (dB) and whether |difference| is within it (a value at the limit holds)."""

    f_hz: float
    diff_db: float
    tol_db: float

    @property
    def ok(self) -> bool:
        return abs(self.diff_db) <= self.tol_db


def judge_s21(first: skrf.Network, second: skrf.Network, f_hz: float, tol_db: float) -> S21Check:
    """The S21 check at ``f_hz``; BenchError for a tolerance that is not a positive number or a
    non-finite difference."""
    if isinstance(tol_db, bool) or not isinstance(tol_db, (int, float)) \
            or not math.isfinite(tol_db) or tol_db <= 0:
        raise BenchError(f"S21 tolerance {tol_db!r} dB is not a positive number")
    (row,) = compare(first, second, (f_hz,))
    diff = row.diff_db["S21"]
    if not math.isfinite(diff):
        raise BenchError(f"S21 difference at {f_hz / 1e9:g} GHz is {diff}")
    return S21Check(f_hz, diff, float(tol_db))


def table_md(rows: list[Row], first: str, second: str) -> str:
    """The side-by-side table as markdown: per frequency |S21|, |S11|, |S22| of ``first`` and
    ``second`` (dB) and the difference second - first (dB)."""
    head = ["f (GHz)"]
    for k, _r, _c in PARAMS:
        head += [f"\\|{k}\\| {first} (dB)", f"\\|{k}\\| {second} (dB)", f"{k} diff (dB)"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [f"{row.f_hz / 1e9:g}"]
        for k, _r, _c in PARAMS:
            cells += [f"{row.first_db[k]:.3f}", f"{row.second_db[k]:.3f}",
                      f"{row.diff_db[k]:+.3f}"]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"
