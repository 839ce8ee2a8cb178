"""Post-layout DC drift gate: the extracted netlist's operating point against the schematic's.

Both netlists run through the same operating-point bench (templates/op_nodes.j2: IN and OUT
terminated with 50 ohm as in op.j2, VSS through the 0 V probe source) at one corner and bias,
each in its own run folder, one ngspice thread each. The gate holds when

- the supply current (delivered by the VDD source) is within SUPPLY_CURRENT_REL = 3 % of the
  schematic's (relative to the schematic's), and
- every transistor's Vgs is within VGS_TOL_V = 10 mV and its Vds within VDS_TOL_V = 20 mV of
  the schematic's.

A value exactly at a limit holds. "Every transistor" is every MOS instance of the extracted
netlist: one finger per instance, dummies included (its fingers are not merged). Each is
matched to the schematic by its class: model, w, l, gate net and the unordered {drain,
source} nets (MOS is symmetric and kpex may swap d and s). Extracted node names are read
back through the inverse of the simulation netlist's renames and folded to their nets
('<net>.$k.<layer>' -> '<net>', dalnac.signoff.pex.net_of_node); nets compare without case,
as ngspice's do. The schematic's parallel fingers are one instance with m (netlist_prep).

Voltages come from the terminal node voltages: nmos Vgs = Vg - min(Vd, Vs), Vds = |Vd - Vs|;
pmos mirrored, Vsg = max(Vd, Vs) - Vg and Vsd = |Vd - Vs|, shown in the Vgs and Vds columns.
An extracted MOS with no schematic class, a schematic class that no extracted MOS matches, a
missing or unparsed node voltage, a missing supply current, a non-finite value or supply and
ground currents that break Kirchhoff's law raise DriftError: none of them is a pass.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..figures import Corner
from ..signoff.pex import net_of_node
from .corner import KCL_REL
from .dc import MIN_SUPPLY_A, supply_sum
from .netlist_prep import DUT_PORTS, PreparedNetlist, prepare_file
from .runner import (BENCH_NODES, BenchError, bias_pins, read_print, read_print_all, render,
                     run_deck)
from .setup import Bench, check_bias

SUPPLY_CURRENT_REL = 0.03
"""Largest allowed change of the supply current, relative to the schematic's."""
VGS_TOL_V = 0.010
"""Largest allowed change of a transistor's Vgs (pmos: Vsg), V."""
VDS_TOL_V = 0.020
"""Largest allowed change of a transistor's Vds (pmos: Vsd), V."""
PRINT_WIDTH = 4096
"""ngspice's print line width (characters) in the node bench: longer than any node name."""

MOS_MODELS = (pdk.NMOS, pdk.PMOS)
CURRENTS_FILE = "currents.txt"
NODES_FILE = "nodes.txt"


class DriftError(BenchError):
    """The drift gate cannot decide: unmatched device, missing or garbled value."""


@dataclass(frozen=True)
class DriftLimits:
    """Limits of the gate: supply current (relative), Vgs and Vds (V)."""

    supply_rel: float = SUPPLY_CURRENT_REL
    vgs_v: float = VGS_TOL_V
    vds_v: float = VDS_TOL_V


@dataclass(frozen=True)
class MosOp:
    """One MOS instance at the operating point: instance name, kit model, w and l (m), the
    nets of drain, gate and source, and the voltages of those terminals (V)."""

    inst: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    vd: float
    vg: float
    vs: float

    @property
    def key(self) -> tuple:
        """Class of the device: model, w and l (pm), gate net, unordered {drain, source}."""
        return (self.model, round(self.w * 1e12), round(self.l * 1e12), self.g.upper(),
                frozenset({self.d.upper(), self.s.upper()}))

    @property
    def label(self) -> str:
        a, b = sorted({self.d.upper(), self.s.upper()})
        return (f"{self.model} w={self.w * 1e6:g}u l={self.l * 1e6:g}u g={self.g.upper()} "
                f"d/s={a},{b}")

    @property
    def vgs(self) -> float:
        """Vgs of an nmos, Vsg of a pmos, V."""
        if self.model == pdk.PMOS:
            return max(self.vd, self.vs) - self.vg
        return self.vg - min(self.vd, self.vs)

    @property
    def vds(self) -> float:
        """|Vd - Vs|, V."""
        return abs(self.vd - self.vs)


@dataclass
class OpPoint:
    """An operating point as the gate reads it: supply current delivered by VDD (A), the
    MOS instances with their terminal voltages, and the wall time of its ngspice run (s)."""

    i_supply: float
    devices: list[MosOp]
    label: str = ""
    seconds: float = 0.0


@dataclass(frozen=True)
class DeviceDrift:
    """One extracted MOS against its schematic class: Vgs and Vds (V) and the verdicts."""

    inst: str
    cls: str
    sch_inst: str
    vgs_sch: float
    vgs_ext: float
    vds_sch: float
    vds_ext: float
    vgs_ok: bool
    vds_ok: bool

    @property
    def d_vgs(self) -> float:
        return self.vgs_ext - self.vgs_sch

    @property
    def d_vds(self) -> float:
        return self.vds_ext - self.vds_sch

    @property
    def ok(self) -> bool:
        return self.vgs_ok and self.vds_ok


@dataclass
class DriftResult:
    """The gate's verdict at one corner: supply currents (A) and one row per extracted MOS."""

    limits: DriftLimits
    i_supply_sch: float
    i_supply_ext: float
    rows: list[DeviceDrift]
    corner: str = ""
    sch: OpPoint | None = field(default=None, repr=False)
    ext: OpPoint | None = field(default=None, repr=False)

    @property
    def supply_rel(self) -> float:
        """(I_ext - I_sch) / I_sch."""
        return (self.i_supply_ext - self.i_supply_sch) / self.i_supply_sch

    @property
    def supply_ok(self) -> bool:
        return abs(self.supply_rel) <= self.limits.supply_rel

    @property
    def ok(self) -> bool:
        return bool(self.rows) and self.supply_ok and all(r.ok for r in self.rows)

    @property
    def worst_vgs(self) -> DeviceDrift:
        """The row with the largest |delta Vgs| (the first of equals)."""
        return max(self.rows, key=lambda r: abs(r.d_vgs))

    @property
    def worst_vds(self) -> DeviceDrift:
        """The row with the largest |delta Vds| (the first of equals)."""
        return max(self.rows, key=lambda r: abs(r.d_vds))

    @property
    def over_vgs(self) -> list[DeviceDrift]:
        return [r for r in self.rows if not r.vgs_ok]

    @property
    def over_vds(self) -> list[DeviceDrift]:
        return [r for r in self.rows if not r.vds_ok]

    def failures(self) -> list[str]:
        """One line per quantity past its limit, naming the device."""
        out = []
        if not self.supply_ok:
            out.append(f"supply current {self.i_supply_ext * 1e3:.4f} mA against "
                       f"{self.i_supply_sch * 1e3:.4f} mA ({self.supply_rel * 100:+.2f} %)")
        for r in self.over_vgs:
            out.append(f"{r.inst}: Vgs {r.d_vgs * 1e3:+.2f} mV ({r.cls})")
        for r in self.over_vds:
            out.append(f"{r.inst}: Vds {r.d_vds * 1e3:+.2f} mV ({r.cls})")
        return out

    def report(self) -> str:
        """A short text table: supply currents, worst Vgs and Vds devices, counts over."""
        lim = self.limits
        verdict = lambda ok: "holds" if ok else "OVER"  # noqa: E731
        n = len(self.rows)
        wg, wd = self.worst_vgs, self.worst_vds
        lines = [
            f"post-layout DC drift {self.corner}: {'PASS' if self.ok else 'FAIL'}",
            f"{'quantity':<16} {'device':<12} {'schematic':>12} {'extracted':>12} "
            f"{'delta':>11} {'limit':>9}  verdict",
            f"{'supply current':<16} {'VDD':<12} {self.i_supply_sch * 1e3:>9.4f} mA "
            f"{self.i_supply_ext * 1e3:>9.4f} mA {self.supply_rel * 100:>+9.2f} % "
            f"{lim.supply_rel * 100:>6.3g} %  {verdict(self.supply_ok)}",
            f"{'worst Vgs':<16} {wg.inst:<12} {wg.vgs_sch * 1e3:>9.2f} mV "
            f"{wg.vgs_ext * 1e3:>9.2f} mV {wg.d_vgs * 1e3:>+8.2f} mV {lim.vgs_v * 1e3:>6.3g} mV"
            f"  {verdict(wg.vgs_ok)}",
            f"{'worst Vds':<16} {wd.inst:<12} {wd.vds_sch * 1e3:>9.2f} mV "
            f"{wd.vds_ext * 1e3:>9.2f} mV {wd.d_vds * 1e3:>+8.2f} mV {lim.vds_v * 1e3:>6.3g} mV"
            f"  {verdict(wd.vds_ok)}",
            f"devices over the Vgs limit: {len(self.over_vgs)} of {n}; over the Vds limit: "
            f"{len(self.over_vds)} of {n}",
            f"worst Vgs class: {wg.cls}; worst Vds class: {wd.cls}",
        ]
        return "\n".join(lines)

    def to_json(self) -> dict:
        return {
            "corner": self.corner, "ok": self.ok,
            "limits": {"supply_rel": self.limits.supply_rel, "vgs_v": self.limits.vgs_v,
                       "vds_v": self.limits.vds_v},
            "supply_a": {"schematic": self.i_supply_sch, "extracted": self.i_supply_ext,
                         "rel": self.supply_rel, "ok": self.supply_ok},
            "worst_vgs": self.worst_vgs.inst, "worst_vds": self.worst_vds.inst,
            "over_vgs": len(self.over_vgs), "over_vds": len(self.over_vds),
            "seconds": {"schematic": self.sch.seconds if self.sch else None,
                        "extracted": self.ext.seconds if self.ext else None},
            "rows": [{"inst": r.inst, "class": r.cls, "schematic_inst": r.sch_inst,
                      "vgs_sch": r.vgs_sch, "vgs_ext": r.vgs_ext, "vds_sch": r.vds_sch,
                      "vds_ext": r.vds_ext, "vgs_ok": r.vgs_ok, "vds_ok": r.vds_ok}
                     for r in self.rows],
        }


def _check_op(op: OpPoint, what: str) -> None:
    if not isinstance(op.i_supply, (int, float)) or not math.isfinite(op.i_supply) \
            or not op.i_supply > 0:
        raise DriftError(f"{what}: supply current {op.i_supply!r} A is not a positive number")
    if not op.devices:
        raise DriftError(f"{what}: no MOS instance")
    names = set()
    for dev in op.devices:
        if dev.model not in MOS_MODELS:
            raise DriftError(f"{what}: {dev.inst} model {dev.model!r} is not a MOS model")
        for key in ("w", "l", "vd", "vg", "vs"):
            value = getattr(dev, key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DriftError(f"{what}: {dev.inst} {key}={value!r} is not a finite number")
        if not (dev.w > 0 and dev.l > 0):
            raise DriftError(f"{what}: {dev.inst} w or l is not positive")
        if dev.inst in names:
            raise DriftError(f"{what}: instance {dev.inst} listed twice")
        names.add(dev.inst)


def judge_drift(sch: OpPoint, ext: OpPoint, limits: DriftLimits = DriftLimits()) -> DriftResult:
    """Judge the extracted operating point ``ext`` against the schematic's ``sch``.

    Raises DriftError for anything that leaves the verdict undecided (see the module text)."""
    for name in ("supply_rel", "vgs_v", "vds_v"):
        value = getattr(limits, name)
        if not math.isfinite(value) or not value > 0:
            raise DriftError(f"limit {name}={value!r} is not a positive number")
    _check_op(sch, "schematic")
    _check_op(ext, "extracted")
    classes: dict[tuple, MosOp] = {}
    for dev in sch.devices:
        ref = classes.setdefault(dev.key, dev)
        # one class sits on the same nets: its instances share their node voltages
        if (ref.vgs, ref.vds) != (dev.vgs, dev.vds):
            raise DriftError(f"schematic: {ref.inst} and {dev.inst} are one class "
                             f"({dev.label}) with different voltages")
    rows: list[DeviceDrift] = []
    matched: set[tuple] = set()
    unmatched: list[str] = []
    for dev in ext.devices:
        ref = classes.get(dev.key)
        if ref is None:
            unmatched.append(f"{dev.inst} ({dev.label})")
            continue
        matched.add(dev.key)
        rows.append(DeviceDrift(
            inst=dev.inst, cls=ref.label, sch_inst=ref.inst, vgs_sch=ref.vgs, vgs_ext=dev.vgs,
            vds_sch=ref.vds, vds_ext=dev.vds,
            vgs_ok=abs(dev.vgs - ref.vgs) <= limits.vgs_v,
            vds_ok=abs(dev.vds - ref.vds) <= limits.vds_v))
    if unmatched:
        raise DriftError(f"{len(unmatched)} extracted MOS without a schematic class: "
                         f"{', '.join(unmatched[:8])}")
    missing = [f"{d.inst} ({d.label})" for k, d in classes.items() if k not in matched]
    if missing:
        raise DriftError(f"schematic MOS classes no extracted MOS matches: {', '.join(missing)}")
    return DriftResult(limits=limits, i_supply_sch=float(sch.i_supply),
                       i_supply_ext=float(ext.i_supply), rows=rows, sch=sch, ext=ext)


def read_nodes(path: Path) -> dict[str, float]:
    """Every ``name = value`` line of an ngspice ``print all`` file (names lower case).

    Any other non-blank line, an unreadable or non-finite value, a name given twice or an
    empty file raises DriftError."""
    return {k: v.real for k, v in read_print_all(path, False, DriftError).items()}


def _inverse(renamed: dict[str, str]) -> dict[str, str]:
    inverse: dict[str, str] = {}
    for orig, new in renamed.items():
        if new in inverse and inverse[new] != orig:
            raise DriftError(f"simulation name {new} stands for both {inverse[new]} and {orig}")
        inverse[new] = orig
    return inverse


def op_point(prepared: PreparedNetlist, i_supply: float, voltages: dict[str, float], *,
             fold: bool, label: str = "") -> OpPoint:
    """The MOS instances of ``prepared`` with their terminal voltages from ``voltages`` (the
    node bench's values, names lower case; ground_probe=True, so VSS is node 'vss').

    ``fold``: fold node names to their nets (extracted netlists). A terminal whose voltage is
    missing raises DriftError."""
    inverse = _inverse(prepared.renamed)
    ports = {p.upper(): dict(BENCH_NODES, VSS="vss")[p.upper()] for p in prepared.ports}
    mos = [i for i in prepared.instances if i.model in MOS_MODELS]
    lines = sum(prepared.devices.get(m, 0) for m in MOS_MODELS)
    if not fold and not mos:
        raise DriftError(f"{prepared.cell}: no MOS instance in the top cell")
    if fold and len(mos) != lines:
        # the extracted netlist is flat and its fingers are not merged: every MOS line is one
        # instance of the top cell
        raise DriftError(f"{prepared.cell}: {lines} MOS lines but {len(mos)} top-cell MOS "
                         "instances (merged fingers or MOS in a sub-cell)")

    def net(node: str) -> str:
        orig = inverse.get(node, node)
        return net_of_node(orig) if fold else orig

    def volt(inst: str, node: str) -> float:
        key = ports.get(node.upper(), f"xdut.{node.lower()}")
        if key not in voltages:
            raise DriftError(f"{label or prepared.cell}: no voltage of node {key} "
                             f"(terminal of {inst})")
        value = voltages[key]
        if not math.isfinite(value):
            raise DriftError(f"{label or prepared.cell}: node {key} = {value}")
        return value

    devices = []
    for ki in mos:
        if len(ki.nodes) != 4:
            raise DriftError(f"{ki.inst}: {len(ki.nodes)} nodes, a MOS has 4")
        d, g, s, _b = ki.nodes
        name = inverse.get(ki.inst, ki.inst)
        devices.append(MosOp(inst=name, model=ki.model, w=ki.values["w"], l=ki.values["l"],
                             d=net(d), g=net(g), s=net(s), vd=volt(name, d),
                             vg=volt(name, g), vs=volt(name, s)))
    return OpPoint(i_supply=i_supply, devices=devices, label=label)


def read_currents(path: Path, ports: tuple[str, ...] = DUT_PORTS) -> dict[str, float]:
    """Source currents of the node bench of a DUT with ``ports``, as delivered (A): vdd, one
    per bias pin by its bench node (vb, vcas, vaux), and gnd (into ground through VSS). A
    missing or non-finite value, a supply below dc.MIN_SUPPLY_A, or a ground current off the
    sources' sum by more than KCL_REL raises DriftError."""
    try:
        nodes = [BENCH_NODES[p] for p in bias_pins(ports)]
        raw = read_print(Path(path), ["i(vdd)", *(f"i({n})" for n in nodes), "i(vgnd)"])
    except BenchError as exc:
        raise DriftError(str(exc)) from exc
    for name, value in raw.items():
        if not math.isfinite(value):
            raise DriftError(f"{path}: {name} = {value}")
    bias = {n: -raw[f"i({n})"] for n in nodes}
    cur = {"vdd": -raw["i(vdd)"], **bias, "gnd": raw["i(vgnd)"]}
    if not cur["vdd"] >= MIN_SUPPLY_A:
        raise DriftError(f"{path}: the supply delivers {cur['vdd']} A, below {MIN_SUPPLY_A} A: "
                         f"the DUT draws no current")
    kcl = abs(cur["gnd"] - supply_sum(cur["vdd"], bias)) / cur["vdd"]
    if kcl > KCL_REL:
        raise DriftError(f"{path}: ground current off the sources' sum by {kcl:.3g} (relative)")
    return cur


def run_op_nodes(bench: Bench, run_dir: Path, *, fold: bool, label: str = "",
                 timeout_s: float | None = None) -> OpPoint:
    """Run the node bench of ``bench`` in ``run_dir``; its operating point for the gate."""
    run_dir = Path(run_dir)
    deck = render("op_nodes.j2", **bench.context(ground_probe=True, width=PRINT_WIDTH,
                                                 currents_file=CURRENTS_FILE,
                                                 nodes_file=NODES_FILE))
    run = run_deck(deck, run_dir, [CURRENTS_FILE, NODES_FILE], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="op_nodes")
    cur = read_currents(run_dir / CURRENTS_FILE, tuple(bench.prepared.ports))
    voltages = read_nodes(run_dir / NODES_FILE)
    # the two prints of one run must agree on the supply branch
    branch = voltages.get("vdd#branch")
    if branch is None or not math.isclose(branch, -cur["vdd"], rel_tol=1e-9):
        raise DriftError(f"{run_dir}: vdd#branch {branch} differs from "
                         f"i(vdd) {-cur['vdd']}")
    op = op_point(bench.prepared, cur["vdd"], voltages, fold=fold, label=label)
    op.seconds = run.seconds
    return op


def run_drift(schematic_netlist: Path, extracted_netlist: Path, cell: str, corner: Corner,
              bias: dict, run_dir: Path, internal_ports: tuple[str, ...] = (),
              limits: DriftLimits = DriftLimits(), timeout_s: float | None = None,
              ports: tuple[str, ...] = DUT_PORTS) -> DriftResult:
    """The gate at one corner: both netlists through the node bench, in ``run_dir/schematic``
    and ``run_dir/extracted``; the result also goes to ``run_dir/drift.json``.

    ``ports``: the DUT's ports (default the stand-in's DUT_PORTS); ``bias`` names its bias
    pins. ``internal_ports``: labelled internal nets kpex made ports of the extracted
    subcircuit. The schematic's parallel fingers are merged; the extracted netlist's are not."""
    run_dir = Path(run_dir)
    ports = tuple(ports)
    checked = check_bias(bias, ports)
    sch_dir, ext_dir = run_dir / "schematic", run_dir / "extracted"
    sch_dir.mkdir(parents=True, exist_ok=True)
    ext_dir.mkdir(parents=True, exist_ok=True)
    sch_prep = prepare_file(Path(schematic_netlist), cell, sch_dir / "dut.spice", ports=ports)
    ext_prep = prepare_file(Path(extracted_netlist), cell, ext_dir / "dut.spice",
                            merge_parallel=False, internal_ports=tuple(internal_ports),
                            ports=ports)
    sch = run_op_nodes(Bench(prepared=sch_prep, corner=corner, bias=checked), sch_dir,
                       fold=False, label="schematic", timeout_s=timeout_s)
    ext = run_op_nodes(Bench(prepared=ext_prep, corner=corner, bias=checked), ext_dir,
                       fold=True, label="extracted", timeout_s=timeout_s)
    result = judge_drift(sch, ext, limits)
    result.corner = corner.name
    (run_dir / "drift.json").write_text(json.dumps(result.to_json(), indent=1))
    return result
