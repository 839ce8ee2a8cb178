"""DC power bench: the operating point with IN and OUT terminated as in the RF benches.

ngspice's i(V) is the current into the source's + terminal, so the current a source delivers
is -i(V). Supply power P_supply = 1.2 V x I_VDD. The bench's VB and VCAS sources stand in for
the bias cell, which runs from the same 1.2 V supply, so the figure PDC counts their currents
too: PDC = 1.2 V x (I_VDD + I_VB + I_VCAS), each current as delivered, summed with sign.
Both numbers are reported (mW). A supply that delivers less than MIN_SUPPLY_A means the DUT
draws no current (unbiased, open or dead): the bench raises instead of reporting a figure.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from .runner import BenchError, RunResult, read_print, render, run_deck
from .setup import Bench

MIN_SUPPLY_A = 1e-6
"""Least supply current (A) of a DUT that draws current at all: far above what the benches' 1
Tohm node shunts carry (1.2 pA per node at 1.2 V) and the test DUT's 3.4 nA with its input
device off (VB = 0, typical corner), far below any biased amplifier (the LNA draws mA)."""

_SOURCES = ("i(vdd)", "i(vb)", "i(vcas)", "i(vgnd)", "v(out)", "v(in)")
_RESERVED = {"vdd", "vb", "vcas", "vgnd", "vss", "in", "out", "outl", "src"}


@dataclass
class DcResult:
    """Operating-point currents (A, as delivered by each source), powers (mW), probes."""

    i_vdd: float
    i_vb: float
    i_vcas: float
    i_gnd: float              # current returning through VSS into ground, A
    v_out: float
    pdc_supply_mw: float      # 1.2 V x I_VDD
    pdc_mw: float             # 1.2 V x (I_VDD + I_VB + I_VCAS): the figure
    probes: dict[str, float] = field(default_factory=dict)
    run: RunResult | None = None


def run_op(bench: Bench, run_dir: Path, probes: dict[str, str] | None = None,
           timeout_s: float | None = None) -> DcResult:
    """Operating point in ``run_dir``. ``probes`` maps a name to an ngspice expression
    (e.g. '@n.xdut.xm2.nsg13_lv_nmos[ids]') read at the operating point. ``timeout_s``: the
    run's hang guard (s; None: runner.HANG_GUARD_S)."""
    probes = dict(probes or {})
    for name in probes:
        if not name.isidentifier() or name.lower() in _RESERVED:
            raise BenchError(f"op: probe name {name!r} is not a plain new identifier")
    deck = render("op.j2", **bench.context(ground_probe=True, probes=list(probes.items())))
    run = run_deck(deck, run_dir, ["op.txt"], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="op")
    result = read_op(Path(run_dir) / "op.txt", list(probes))
    result.run = run
    return result


def read_op(path: Path, probes: list[str] | tuple[str, ...] = ()) -> DcResult:
    """The operating point from the op bench's ``print`` file (runner.read_print: a garbled,
    missing or non-finite value raises). A supply that delivers less than MIN_SUPPLY_A (the
    DUT draws no current) raises BenchError."""
    values = read_print(Path(path), [*_SOURCES, *probes])
    i_vdd, i_vb, i_vcas = -values["i(vdd)"], -values["i(vb)"], -values["i(vcas)"]
    if not i_vdd >= MIN_SUPPLY_A:
        raise BenchError(f"op: the supply delivers {i_vdd:.4g} A, less than {MIN_SUPPLY_A:g} A: "
                         f"the DUT draws no current ({path})")
    return DcResult(i_vdd=i_vdd, i_vb=i_vb, i_vcas=i_vcas, i_gnd=values["i(vgnd)"],
                    v_out=values["v(out)"], pdc_supply_mw=pdk.VDD_V * i_vdd * 1e3,
                    pdc_mw=pdk.VDD_V * (i_vdd + i_vb + i_vcas) * 1e3,
                    probes={n: values[n] for n in probes})
