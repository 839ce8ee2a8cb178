"""Turn a DUT netlist (the kit's LVS form, or kpex's extracted form) into a simulation netlist.

In the kit's ngspice libraries sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim are subcircuits,
so the LVS device lines (``M.. d g s b sg13_lv_nmos w=.. l=..``, ``R.. a b sub rppd w=.. l=..``,
``C.. p m cap_cmim w=.. l=..``) become ``X`` instances of those subcircuits. Lines kpex already
writes as ``X`` instances of kit devices are checked the same way. Plain parasitic ``R``/``C``
lines with a numeric value stay as they are, and so do plain ``L`` lines inside a subcircuit
other than the DUT's own (the lumped model of a spiral that dalnac.signoff.stitch writes); a
plain ``L`` in the DUT's subcircuit and an LVS inductor line ``L.. la lb sub inductor ..``
(no simulation model) are refused. Every other line raises :class:`NetlistError`:
nothing is skipped. Parameters are written back in SI units (metres, square metres, ohms,
farads), lower case.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk

DUT_PORTS = ("IN", "OUT", "VDD", "VSS", "VB", "VCAS")
"""Ports of the LNA core stand-in (lna_core_small): the default DUT of the benches (names
compared case-insensitively)."""


class NetlistError(ValueError):
    """A DUT netlist line that the converter cannot turn into a simulation line."""


@dataclass(frozen=True)
class KitDevice:
    """How one kit device is instantiated: terminal count, allowed and required parameters."""

    name: str
    terminals: int
    params: frozenset[str]
    required: frozenset[str]
    dropped: frozenset[str] = frozenset()  # LVS-only geometry the model does not take


_MOS_PARAMS = frozenset({"w", "l", "ng", "m", "as", "ad", "ps", "pd", "rfmode", "trise"})
KIT_DEVICES: dict[str, KitDevice] = {
    pdk.NMOS: KitDevice(pdk.NMOS, 4, _MOS_PARAMS, frozenset({"w", "l"})),
    pdk.PMOS: KitDevice(pdk.PMOS, 4, _MOS_PARAMS, frozenset({"w", "l"})),
    pdk.RPPD: KitDevice(pdk.RPPD, 3, frozenset({"w", "l", "b", "ps", "m", "trise"}),
                        frozenset({"w", "l"})),
    pdk.CMIM: KitDevice(pdk.CMIM, 2, frozenset({"w", "l", "m"}), frozenset({"w", "l"}),
                        dropped=frozenset({"a", "p"})),
    "ptap1": KitDevice("ptap1", 2, frozenset({"r", "w", "l"}), frozenset(),
                       dropped=frozenset({"a", "p"})),
    "ntap1": KitDevice("ntap1", 2, frozenset({"r", "w", "l"}), frozenset(),
                       dropped=frozenset({"a", "p"})),
}
"""Kit devices a DUT may hold. Their subcircuits come from the corner libraries."""

_LVS_PREFIX = {"M": (pdk.NMOS, pdk.PMOS), "R": (pdk.RPPD, "ptap1", "ntap1"),
               "C": (pdk.CMIM,)}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$",
                     re.IGNORECASE)
_SAFE_NODE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.]*$")
_SAFE_NAME = re.compile(r"^[A-Za-z0-9_]+$")


def parse_number(text: str) -> float:
    """A SPICE number ('2u', '0.68p', '1e-15', '10k', '1meg') as a float; anything else raises."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(m.group(1)) * (_SCALE[m.group(2).lower()] if m.group(2) else 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def _fmt(value: float) -> str:
    return f"{value:.12g}"


@dataclass
class PreparedNetlist:
    """The simulation netlist of one DUT and what it holds."""

    text: str
    cell: str
    ports: list[str]          # the cell's port names in its own order, upper case
    devices: dict[str, int] = field(default_factory=dict)  # kit device name -> count
    parasitic_r: int = 0
    parasitic_c: int = 0
    plain_l: int = 0          # plain L lines (in a spiral's lumped model)
    renamed: dict[str, str] = field(default_factory=dict)  # original node/name -> new
    merged: int = 0           # instances folded into a parallel twin's m
    instances: list["KitInstance"] = field(default_factory=list)  # kit devices as written
    demoted: list[str] = field(default_factory=list)  # labelled internal nets kpex made ports


@dataclass(frozen=True)
class KitInstance:
    """One kit device as written into the simulation netlist: instance name, model, nodes in
    the kit's terminal order (simulation names, inside the DUT subcircuit), parameters (SI)."""

    inst: str
    model: str
    nodes: tuple[str, ...]
    values: dict[str, float]


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Join '+' continuations, drop full-line and ';' comments; keep first line numbers."""
    out: list[tuple[int, str]] = []
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise NetlistError(f"line {num}: continuation without a line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
            continue
        out.append((num, stripped))
    return out


def _split_params(tokens: list[str], num: int) -> tuple[list[str], dict[str, str]]:
    """Split tokens into positional ones and key=value parameters (keys lower case)."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos: list[str] = []
    params: dict[str, str] = {}
    for tok in joined.split():
        if "=" in tok:
            key, _, value = tok.partition("=")
            key = key.lower()
            if not key or not value:
                raise NetlistError(f"line {num}: garbled parameter {tok!r}")
            if key in params:
                raise NetlistError(f"line {num}: parameter {key!r} given twice")
            params[key] = value
        else:
            if params:
                raise NetlistError(f"line {num}: {tok!r} after the parameters")
            pos.append(tok)
    return pos, params


class _Scope:
    """Names of one subcircuit: nodes renamed where ngspice would misread them."""

    def __init__(self, ports: list[str], renamed: dict[str, str], top: bool = False):
        self.top = top                    # the DUT's own subcircuit
        self.nodes: dict[str, str] = {}   # lower-case name -> name as first seen
        self.ports = {p.lower(): p for p in ports}  # ports match in any case
        self.instances: set[str] = set()
        self.renamed = renamed
        for p in ports:
            self.node(p, 0)

    def node(self, name: str, num: int) -> str:
        key = name.lower()
        if key in self.ports and name != self.ports[key] and _SAFE_NODE.match(name):
            return self.node(self.ports[key], num)
        if key in self.nodes and self.nodes[key] != name:
            # ngspice folds case: two spellings would silently short two nets
            raise NetlistError(f"line {num}: nodes {self.nodes[key]!r} and {name!r} differ "
                               "only in case; ngspice would merge them")
        self.nodes[key] = name
        if name == "0" or _SAFE_NODE.match(name):
            return name
        new = self.renamed.get(name)
        if new is None:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
            new, i = base, 0
            while new.lower() in self.nodes or new in self.renamed.values():
                i += 1
                new = f"{base}_{i}"
            self.renamed[name] = new
        return new

    def instance(self, name: str, num: int) -> str:
        if not _SAFE_NAME.match(name):
            safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
            new, i = safe, 0
            while new.lower() in self.instances:
                i += 1
                new = f"{safe}_{i}"
            self.renamed[name] = new
            name = new
        if name.lower() in self.instances:
            raise NetlistError(f"line {num}: instance name {name!r} used twice")
        self.instances.add(name.lower())
        return name


def _kit_params(dev: KitDevice, params: dict[str, str], num: int) -> dict[str, float]:
    values = {k: parse_number(v) for k, v in params.items()}
    unknown = set(values) - dev.params - dev.dropped
    if unknown:
        raise NetlistError(f"line {num}: {dev.name} does not take parameter(s) "
                           f"{sorted(unknown)}")
    missing = dev.required - set(values)
    if missing:
        raise NetlistError(f"line {num}: {dev.name} lacks parameter(s) {sorted(missing)}")
    for key in ("w", "l"):
        if key in values and not values[key] > 0:
            raise NetlistError(f"line {num}: {dev.name} {key}={values[key]} is not positive")
    if dev.name == pdk.CMIM:
        # LVS writes the area A (m^2) and perimeter P (m) beside w and l; the model takes
        # w and l only, so A and P must agree with them or the line is refused.
        w, l = values["w"], values["l"]
        if "a" in values and not math.isclose(values["a"], w * l, rel_tol=1e-3):
            raise NetlistError(f"line {num}: cap_cmim A={values['a']} disagrees with w*l={w * l}")
        if "p" in values and not math.isclose(values["p"], 2 * (w + l), rel_tol=1e-3):
            raise NetlistError(f"line {num}: cap_cmim P={values['p']} disagrees with "
                               f"2(w+l)={2 * (w + l)}")
    for key in ("m", "ng"):
        if key in values and (values[key] < 1 or values[key] != int(values[key])):
            raise NetlistError(f"line {num}: {dev.name} {key}={values[key]} is not a count")
    return {k: v for k, v in values.items() if k not in dev.dropped}


@dataclass
class _KitLine:
    """A kit device instance before it is written (parallel copies may merge)."""

    inst: str
    nodes: tuple[str, ...]
    model: str
    values: dict[str, float]

    def key(self) -> tuple:
        return (self.model, self.nodes,
                tuple(sorted((k, v) for k, v in self.values.items() if k != "m")))

    def text(self) -> str:
        ptxt = " ".join(f"{k}={_fmt(v)}" for k, v in self.values.items())
        return " ".join([self.inst, *self.nodes, self.model, ptxt]).rstrip()


def _record(items: list, out: PreparedNetlist) -> list:
    """Note every kit device of a body in ``out.instances``; return the body unchanged."""
    out.instances.extend(KitInstance(i.inst, i.model, i.nodes, dict(i.values))
                         for i in items if isinstance(i, _KitLine))
    return items


def _merge_parallel(items: list, out: PreparedNetlist) -> list:
    """Write a subcircuit body; kit devices identical in model, nodes and parameters (but m)
    become one instance with m = the sum of their m, at the first one's place."""
    first: dict[tuple, _KitLine] = {}
    kept: list = []
    for item in items:
        if isinstance(item, _KitLine):
            k = item.key()
            if k in first:
                host = first[k]
                host.values["m"] = host.values.get("m", 1.0) + item.values.get("m", 1.0)
                out.merged += 1
                continue
            first[k] = item
        kept.append(item)
    return kept


def _convert_line(num: int, line: str, scope: _Scope, out: PreparedNetlist,
                  local_cells: set[str], subckt_ports: dict[str, int]) -> "str | _KitLine":
    tokens = line.split()
    name = tokens[0]
    kind = name[0].upper()
    pos, params = _split_params(tokens[1:], num)

    if kind == "L" and scope.top:
        raise NetlistError(f"line {num}: cannot convert {line!r}: a plain L is taken only "
                           "inside a model subcircuit, not in the DUT itself")
    if kind in ("R", "C", "L") and len(pos) == 3 and not params:
        # plain element: R/C/L name n1 n2 value
        value = parse_number(pos[2])
        if kind in ("R", "L") and not value > 0:
            raise NetlistError(f"line {num}: {'resistor' if kind == 'R' else 'inductor'} "
                               f"{name} value {value} is not positive")
        if kind == "C" and value < 0:
            raise NetlistError(f"line {num}: capacitor {name} value {value} is negative")
        n1, n2 = scope.node(pos[0], num), scope.node(pos[1], num)
        inst = scope.instance(name, num)
        if kind == "R":
            out.parasitic_r += 1
        elif kind == "C":
            out.parasitic_c += 1
        else:
            out.plain_l += 1
        return f"{inst} {n1} {n2} {_fmt(value)}"

    if kind in _LVS_PREFIX or kind == "X":
        if not pos:
            raise NetlistError(f"line {num}: {name} has no nodes")
        model = pos[-1]
        nodes = pos[:-1]
        key = model.lower()
        if kind == "X" and key in local_cells:
            want = subckt_ports[key]
            if len(nodes) != want or params:
                raise NetlistError(f"line {num}: {name} calls {model} with {len(nodes)} nodes "
                                   f"(it has {want} ports) or with parameters")
            inst = scope.instance(name, num)
            return " ".join([inst, *(scope.node(n, num) for n in nodes), model])
        dev = KIT_DEVICES.get(key)
        if dev is None or (kind != "X" and key not in _LVS_PREFIX[kind]):
            raise NetlistError(f"line {num}: {name}: model {model!r} is not a kit device the "
                               f"benches know ({sorted(KIT_DEVICES)})")
        if len(nodes) != dev.terminals:
            raise NetlistError(f"line {num}: {name}: {dev.name} needs {dev.terminals} nodes, "
                               f"got {len(nodes)}")
        values = _kit_params(dev, params, num)
        inst = scope.instance(name if kind == "X" else "X" + name, num)
        out.devices[dev.name] = out.devices.get(dev.name, 0) + 1
        return _KitLine(inst, tuple(scope.node(n, num) for n in nodes), dev.name, values)

    raise NetlistError(f"line {num}: cannot convert {line!r} (only kit devices, subcircuit "
                       "calls and plain parasitic R/C are allowed in the DUT)")


def prepare_text(text: str, cell: str, merge_parallel: bool = True,
                 internal_ports: tuple[str, ...] = (),
                 ports: tuple[str, ...] = DUT_PORTS) -> PreparedNetlist:
    """Convert netlist ``text`` whose top subcircuit is ``cell``; raise on any unparsed line.

    ``ports``: the ports ``cell`` must have (any order, compared upper case; default the LNA
    core stand-in's DUT_PORTS).

    ``internal_ports``: internal nets the layout labels (a text without a pin shape); kpex
    makes each a port of the extracted subcircuit, and here each such port becomes an internal
    node again (listed in ``PreparedNetlist.demoted``). A port named neither in ``ports`` nor
    here raises.

    ``merge_parallel``: kit devices in parallel with equal parameters (same model, same nodes
    in the same order, same parameters but m) become one instance with m = the sum of their
    m, as LVS combines them. The circuit is the same; the simulation is faster (the LNA core
    has one unit device per finger). ``PreparedNetlist.merged`` counts the folded instances.
    """
    required = [p.upper() for p in ports]
    lines = _logical_lines(text)
    # first pass: subcircuit names and port counts
    subckt_ports: dict[str, int] = {}
    for num, line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            if len(tok) < 2:
                raise NetlistError(f"line {num}: .subckt without a name")
            pos, params = _split_params(tok[2:], num)
            if params:
                raise NetlistError(f"line {num}: .subckt {tok[1]} has parameters {params}")
            if tok[1].lower() in subckt_ports:
                raise NetlistError(f"line {num}: subcircuit {tok[1]} defined twice")
            subckt_ports[tok[1].lower()] = len(pos)
    if cell.lower() not in subckt_ports:
        raise NetlistError(f"no .subckt {cell} in the netlist")

    out = PreparedNetlist(text="", cell=cell, ports=[])
    body: list[str] = [f"* simulation netlist of {cell}, written by dalnac.benches.netlist_prep"]
    scope: _Scope | None = None
    in_top = False
    items: list = []
    ended = False
    for num, line in lines:
        tok = line.split()
        head = tok[0].lower()
        if ended:
            raise NetlistError(f"line {num}: text after .end: {line!r}")
        if head == ".subckt":
            if scope is not None:
                raise NetlistError(f"line {num}: nested .subckt")
            ports = tok[2:]
            if tok[1].lower() == cell.lower():
                inner = {p.upper() for p in internal_ports}
                want = required
                if inner & set(want):
                    raise NetlistError(f"internal ports {sorted(inner & set(want))} are "
                                       "ports of the DUT")
                out.demoted = [p for p in ports if p.upper() in inner]
                ports = [p for p in ports if p.upper() not in inner]
                upper = [p.upper() for p in ports]
                if sorted(upper) != sorted(want) or len(set(upper)) != len(upper):
                    raise NetlistError(f"line {num}: {cell} ports {ports} are not "
                                       f"{list(want)}")
                out.ports = upper
                ports = upper
            in_top = tok[1].lower() == cell.lower()
            scope = _Scope(ports, out.renamed, top=in_top)
            for p in out.demoted if in_top else ():
                scope.node(p, num)
            body.append(f".subckt {tok[1]} {' '.join(scope.node(p, num) for p in ports)}")
        elif head == ".ends":
            if scope is None:
                raise NetlistError(f"line {num}: .ends without .subckt")
            scope = None
            kept = _record(_merge_parallel(items, out) if merge_parallel else items, out) \
                if in_top else (_merge_parallel(items, out) if merge_parallel else items)
            body.extend(i.text() if isinstance(i, _KitLine) else i for i in kept)
            items = []
            body.append(".ends")
        elif head == ".end":
            ended = True
        elif head.startswith("."):
            raise NetlistError(f"line {num}: directive {tok[0]} is not allowed in a DUT netlist")
        else:
            if scope is None:
                raise NetlistError(f"line {num}: element outside a .subckt: {line!r}")
            try:
                items.append(_convert_line(num, line, scope, out, set(subckt_ports),
                                           subckt_ports))
            except NetlistError as exc:
                if str(exc).startswith("line "):
                    raise
                raise NetlistError(f"line {num}: {exc}") from exc
    if scope is not None:
        raise NetlistError("netlist ends inside a .subckt (no .ends)")
    if not out.devices and not out.plain_l:
        raise NetlistError(f"{cell}: no kit device and no plain L found")
    out.text = "\n".join(body) + "\n"
    return out


def prepare_file(src: Path, cell: str, dest: Path, merge_parallel: bool = True,
                 internal_ports: tuple[str, ...] = (),
                 ports: tuple[str, ...] = DUT_PORTS) -> PreparedNetlist:
    """Convert the netlist file ``src`` and write the simulation netlist to ``dest``."""
    src = Path(src)
    if not src.is_file():
        raise NetlistError(f"DUT netlist not found: {src}")
    prepared = prepare_text(src.read_text(), cell, merge_parallel, internal_ports, ports)
    Path(dest).write_text(prepared.text)
    return prepared
