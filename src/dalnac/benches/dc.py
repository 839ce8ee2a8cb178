"""DC power bench: the operating point with IN and OUT terminated as in the RF benches.

ngspice's i(V) is the current into the source's + terminal, so the current a source delivers
is -i(V). Supply power P_supply = 1.2 V x I_VDD. The bench's bias sources (one per bias pin of
the DUT: VB, VCAS, VAUX) stand in for the bias cell, which runs from the same 1.2 V supply, so
the figure PDC counts their currents too: PDC = 1.2 V x (I_VDD + the sum of the bias sources'
currents), each current as delivered, summed with sign. Both numbers are reported (mW). A
supply that delivers less than MIN_SUPPLY_A means the DUT draws no current (unbiased, open or
dead): the bench raises instead of reporting a figure.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import pdk
from .netlist_prep import DUT_PORTS
from .runner import BIAS_PINS, BenchError, RunResult, bias_pins, read_print, render, run_deck
from .setup import Bench

MIN_SUPPLY_A = 1e-6
"""Least supply current (A) of a DUT that draws current at all: far above what the benches' 1
Tohm node shunts carry (1.2 pA per node at 1.2 V) and the test DUT's 3.4 nA with its input
device off (VB = 0, typical corner), far below any biased amplifier (the LNA draws mA)."""

_RESERVED = {"vdd", "vgnd", "vss", "in", "out", "outl", "src", *(p.lower() for p in BIAS_PINS)}


@dataclass(init=False)
class DcResult:
    """Operating-point currents (A, as delivered by each source), powers (mW), probes.

    ``i_bias``: current delivered by each bias source, by pin name ('VB', 'VCAS', 'VAUX').
    The constructor also takes ``i_vb`` and ``i_vcas`` (as i_bias entries VB and VCAS)
    instead of ``i_bias``."""

    i_vdd: float
    i_gnd: float              # current returning through VSS into ground, A
    v_out: float
    pdc_supply_mw: float      # 1.2 V x I_VDD
    pdc_mw: float             # 1.2 V x (I_VDD + sum of i_bias): the figure
    i_bias: dict[str, float]
    probes: dict[str, float]
    run: RunResult | None

    def __init__(self, i_vdd: float, i_gnd: float, v_out: float, pdc_supply_mw: float,
                 pdc_mw: float, i_bias: dict[str, float] | None = None,
                 probes: dict[str, float] | None = None, run: RunResult | None = None, *,
                 i_vb: float | None = None, i_vcas: float | None = None):
        legacy = {k: v for k, v in (("VB", i_vb), ("VCAS", i_vcas)) if v is not None}
        if i_bias is not None and legacy:
            raise TypeError("DcResult: give i_bias or i_vb/i_vcas, not both")
        self.i_vdd, self.i_gnd, self.v_out = i_vdd, i_gnd, v_out
        self.pdc_supply_mw, self.pdc_mw = pdc_supply_mw, pdc_mw
        self.i_bias = dict(i_bias if i_bias is not None else legacy)
        self.probes = dict(probes or {})
        self.run = run

    def _bias(self, pin: str) -> float:
        if pin not in self.i_bias:
            raise BenchError(f"op: the DUT has no {pin} source (bias sources {list(self.i_bias)})")
        return self.i_bias[pin]

    @property
    def i_vb(self) -> float:
        """Current delivered by the VB source, A; BenchError if the DUT has no VB pin."""
        return self._bias("VB")

    @property
    def i_vcas(self) -> float:
        """Current delivered by the VCAS source, A; BenchError if the DUT has no VCAS pin."""
        return self._bias("VCAS")


def supply_sum(i_vdd: float, i_bias: dict[str, float]) -> float:
    """I_VDD plus every bias source's current, A (added in that order)."""
    total = i_vdd
    for value in i_bias.values():
        total += value
    return total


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
    result = read_op(Path(run_dir) / "op.txt", list(probes), tuple(bench.prepared.ports))
    result.run = run
    return result


def read_op(path: Path, probes: list[str] | tuple[str, ...] = (),
            ports: tuple[str, ...] = DUT_PORTS) -> DcResult:
    """The operating point from the op bench's ``print`` file of a DUT with ``ports`` (one
    i(<pin>) per bias pin; runner.read_print: a garbled, missing or non-finite value raises).
    A supply that delivers less than MIN_SUPPLY_A (the DUT draws no current) raises
    BenchError."""
    pins = bias_pins(ports)
    sources = ["i(vdd)", *(f"i({p.lower()})" for p in pins), "i(vgnd)", "v(out)", "v(in)"]
    values = read_print(Path(path), [*sources, *probes])
    i_vdd = -values["i(vdd)"]
    i_bias = {p: -values[f"i({p.lower()})"] for p in pins}
    if not i_vdd >= MIN_SUPPLY_A:
        raise BenchError(f"op: the supply delivers {i_vdd:.4g} A, less than {MIN_SUPPLY_A:g} A: "
                         f"the DUT draws no current ({path})")
    return DcResult(i_vdd=i_vdd, i_gnd=values["i(vgnd)"], v_out=values["v(out)"],
                    pdc_supply_mw=pdk.VDD_V * i_vdd * 1e3,
                    pdc_mw=pdk.VDD_V * supply_sum(i_vdd, i_bias) * 1e3,
                    i_bias=i_bias, probes={n: values[n] for n in probes})
