"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, a strict reader of its netlist and
a per-net R and C report.

kpex lives in its own venv, <repo>/.venv-kpex (Python 3.12), and is run as a subprocess:

    kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox True --check True
                 --cache-lvs False --threads 4 --gds G --cell TOP --out-dir RUN/kpex
                 --out-netlist RUN/TOP.pex.spice

kpex first runs its own LVS deck for the connectivity (against a dummy schematic, so its log
says "Netlists don't match"; that is expected and not an error), then the 2.5D engine.
``--blackbox True`` keeps cap_cmim as the kit's device; without it kpex removes the cap_cmim
and writes an ideal capacitor between its plates instead. RC is the flow's mode; CC (one node
per net, capacitances only) stays as a cross-check of the capacitance totals.

What kpex 0.6.12 writes (read from its netlists of the cells of tests/cases/pex_layouts.py,
tests/cases/pex_tie_layouts.py and lna_core_small): one ``.SUBCKT TOP <ports>`` whose ports
are the labelled nets (a text on datatype 25; a label without a pin shape makes a port too);
devices as ``X`` lines with the kit's model names and SI-unit parameters
(``sg13_lv_nmos w= l= as= ad= ps= pd=``, ``rppd w= l= ps= b= m=``, ``cap_cmim w= l= m=``,
``ptap1`` / ``ntap1`` without parameters); parasitics as ``Cext_<k> a b <value>f`` and, in
--mode RC, ``Rext_<k> a b <ohm>``; then ``.ENDS``. Unlabelled nets are written as
``\\$I<k>``. In --mode RC a net is split into nodes named ``<net>.$<k>.<layer>`` (wire) and
``<net>.P<k>.<layer>`` (device terminal; the reader folds ``<net>.V<k>.<layer>`` too); the
plain net name is a node as well: the pin node of a port net (and, in the cells read, the
device node of some nets).

The substrate: with a kit ptap1 PCell in the layout kpex writes a port ``sub!``, the ptap1
between VSS and ``sub!``, and the nmos bulks and capacitances to substrate on ``sub!``. Where the
substrate is contacted by plain Activ/pSD/Cont/Metal1 shapes (the tiler's guard ring,
tests/cases/pex_tie_layouts.py) there is no ``sub!``: the substrate is merged into the tied net
(VSS), nmos bulks and rppd third terminals are the plain node ``VSS``, and in --mode RC
capacitors join wire nodes of VSS to ``VSS`` (73 and 222 in two states of lna_core_small's
layout). In --mode CC kpex writes none of those.
"""
from __future__ import annotations

import math
import re
import subprocess
import time
from collections import defaultdict
from collections.abc import Hashable, Iterable, Mapping
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path
from typing import TypeVar

from dalnac import pdk

SUBSTRATE_NET = "sub!"
"""The substrate net kpex writes when the layout ties the substrate through a kit ptap1."""

MODES = ("CC", "RC")
"""kpex 2.5D modes dalnac runs: CC (capacitances only) and RC (also wire resistances)."""

DEFAULT_THREADS = 4
"""kpex worker threads run_pex asks for unless told otherwise (a count)."""

TERMINAL_NAMES: dict[str, tuple[str, ...]] = {
    pdk.NMOS: ("d", "g", "s", "b"), pdk.PMOS: ("d", "g", "s", "b"),
    pdk.RPPD: ("1", "2", "bn"), pdk.CMIM: ("plus", "minus"),
    "ptap1": ("1", "2"), "ntap1": ("1", "2"),
}
"""Device models the reader accepts in a kpex netlist, with their terminal names in the order of
the kit's ngspice subckts (ptap1 and ntap1 are the kit's resistor '1 2'; 2 is the substrate or
well side)."""

DEVICE_TERMINALS: dict[str, int] = {model: len(t) for model, t in TERMINAL_NAMES.items()}
"""Terminal count per accepted device model."""

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
_RC_NODE = re.compile(r"^(?P<net>.+)\.[$PV]\d+\.[A-Za-z_][A-Za-z0-9_]*$")
_NAME = re.compile(r"^[^\s=]+$")

K = TypeVar("K", bound=Hashable)


class PexError(RuntimeError):
    """Extraction could not run, crashed, or wrote a netlist this module cannot read in full."""


@dataclass(frozen=True)
class Device:
    """One device line: instance name, kit model, nodes (kit terminal order), parameters (SI)."""

    name: str
    model: str
    nodes: tuple[str, ...]
    params: dict[str, float]

    def terminals(self) -> tuple[tuple[str, str], ...]:
        """(terminal name, node) pairs in the kit's order (TERMINAL_NAMES)."""
        return tuple(zip(TERMINAL_NAMES[self.model], self.nodes))


@dataclass(frozen=True)
class Parasitic:
    """One extracted element: 'C' (value in F) or 'R' (value in ohm) between nodes a and b."""

    kind: str
    name: str
    a: str
    b: str
    value: float


@dataclass
class PexNetlist:
    """A kpex netlist read in full: subckt name, ports, devices, parasitic C and R, and the mode
    ('CC': one node per net, no resistors; 'RC': nets split into nodes joined by resistors).

    Capacitances are summed per net (RC nodes folded to their net). A capacitor between two
    nodes of one net is kept in the netlist (it stays in what is simulated); when that net is a
    substrate net (:func:`substrate_nets`) it counts as the net's capacitance to substrate,
    otherwise its name is listed in :attr:`same_net_caps_off_substrate`."""

    path: Path
    subckt: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    capacitors: list[Parasitic] = field(default_factory=list)
    resistors: list[Parasitic] = field(default_factory=list)
    mode: str = "CC"

    def nets(self) -> set[str]:
        """Every net (RC nodes folded to their net) named by a port, device or parasitic."""
        names = {net_of_node(p) for p in self.ports}
        for d in self.devices:
            names.update(net_of_node(n) for n in d.nodes)
        for e in self.capacitors + self.resistors:
            names.update((net_of_node(e.a), net_of_node(e.b)))
        return names

    @cached_property
    def substrate_nets(self) -> frozenset[str]:
        """The nets tied to the substrate (see :func:`substrate_nets`)."""
        return frozenset(substrate_nets(self))

    @cached_property
    def cap_between_f(self) -> dict[tuple[str, str], float]:
        """Per pair of distinct nets (sorted names), the sum of the capacitors between them, F."""
        between: dict[tuple[str, str], float] = defaultdict(float)
        for c in self.capacitors:
            a, b = net_of_node(c.a), net_of_node(c.b)
            if a != b:
                between[(a, b) if a < b else (b, a)] += c.value
        return dict(between)

    @cached_property
    def same_net_caps(self) -> list[Parasitic]:
        """Every capacitor whose two ends are nodes of one net (RC mode only), netlist order."""
        return [c for c in self.capacitors if net_of_node(c.a) == net_of_node(c.b)]

    @property
    def same_net_caps_off_substrate(self) -> list[str]:
        """Names of the capacitors joining two nodes of one net that is not a substrate net."""
        subs = self.substrate_nets
        return [c.name for c in self.same_net_caps if net_of_node(c.a) not in subs]

    @property
    def cap_to_substrate_f(self) -> dict[str, float]:
        """Per net, F: the sum of the capacitors between it and a substrate net other than itself;
        for a substrate net, plus the capacitors between two of its own nodes (in lna_core_small
        the substrate is VSS, so these are VSS wiring to substrate)."""
        subs = self.substrate_nets
        to_sub: dict[str, float] = defaultdict(float)
        for (a, b), value in self.cap_between_f.items():
            if b in subs:
                to_sub[a] += value
            if a in subs:
                to_sub[b] += value
        for c in self.same_net_caps:
            net = net_of_node(c.a)
            if net in subs:
                to_sub[net] += c.value
        return dict(to_sub)

    @property
    def cap_to_gnd_f(self) -> dict[str, float]:
        """Former name of :attr:`cap_to_substrate_f` (same dict), F."""
        return self.cap_to_substrate_f

    @property
    def coupling_f(self) -> dict[tuple[str, str], float]:
        """Per pair of nets neither of which is a substrate net (sorted names), the sum of the
        coupling capacitors between them, F."""
        subs = self.substrate_nets
        return {pair: v for pair, v in self.cap_between_f.items()
                if pair[0] not in subs and pair[1] not in subs}


@dataclass(frozen=True)
class NetRC:
    """Extracted R and C of one net. Capacitances in F, resistance in ohm.

    cap_to_substrate_f: capacitors to substrate nets (for a substrate net, plus its same-net
    capacitors); coupling_f: capacitors to the other non-substrate nets, largest_couplings_f the
    largest of those partners (up to three, largest first); same_net_caps / same_net_cap_f:
    count and sum of the capacitors joining two nodes of this net; total_f: capacitance between
    this net and every other net (:func:`net_capacitance`; same-net capacitors left out).

    resistance_ohm is the largest effective resistance of the net's resistor network, by
    resistance_basis: 'pin' (from the port node resistance_from to the device terminal
    resistance_to), 'terminals' (no port node: between the two device terminals
    resistance_from and resistance_to), 'CC' (one node per net in CC mode: no wire resistance
    was extracted, reported as 0.0), or None with basis 'no device terminal' / 'one device
    terminal, no pin' when there is nothing to measure. Terminals are named
    '<device>:<terminal>'."""

    net: str
    mode: str
    port: bool
    substrate: bool
    cap_to_substrate_f: float
    coupling_f: float
    largest_couplings_f: tuple[tuple[str, float], ...]
    same_net_caps: int
    same_net_cap_f: float
    total_f: float
    device_terminals: int
    resistance_ohm: float | None
    resistance_basis: str
    resistance_from: str | None
    resistance_to: str | None


@dataclass(frozen=True)
class PexResult:
    """One kpex run: the netlist it wrote, the run's wall time (s), its capacitances (F), the
    mode, the parsed netlist and its per-net report."""

    netlist: Path
    seconds: float
    cap_to_gnd_f: dict[str, float]
    coupling_f: dict[tuple[str, str], float]
    parsed: PexNetlist
    log: Path
    mode: str
    nets: list[NetRC]


def net_of_node(node: str) -> str:
    """The net a node belongs to: 'A.$0.Metal1' -> 'A' (RC mode), any other name is its own net."""
    m = _RC_NODE.match(node)
    return m.group("net") if m else node


def substrate_nets(netlist: PexNetlist) -> set[str]:
    """The nets tied to the substrate, RC nodes folded to their net: ``sub!`` when the netlist
    holds it, the bulk net of every nmos (the kit's nmos sits in the p substrate), the net of the
    third terminal (bn) of every rppd, and the net of terminal 2 of every ptap1 (the kit's
    ptap1 is a resistor from the tap net, 1, to the substrate, 2). A pmos bulk is its n-well and
    an ntap1 ties a well, so neither makes a substrate net."""
    nets = {SUBSTRATE_NET} & netlist.nets()
    for d in netlist.devices:
        if d.model == pdk.NMOS:
            nets.add(net_of_node(d.nodes[3]))
        elif d.model == pdk.RPPD:
            nets.add(net_of_node(d.nodes[2]))
        elif d.model == "ptap1":
            nets.add(net_of_node(d.nodes[1]))
    return nets


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix ('0.45f', '1e-06', '2.5meg'); PexError if not one."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise PexError(f"not a number: {text!r}")
    value = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise PexError(f"not a finite number: {text!r}")
    return value


def find_kpex_venv(start: Path | None = None) -> Path:
    """The kpex venv, .venv-kpex in the repository root (the folder above src/dalnac that holds
    pyproject.toml). PexError if it or its kpex executable is missing."""
    here = Path(start or __file__).resolve()
    for folder in [here, *here.parents]:
        if (folder / "pyproject.toml").is_file() and (folder / "src" / "dalnac").is_dir():
            return _checked_venv(folder / ".venv-kpex")
    raise PexError(f"no repository root (pyproject.toml beside src/dalnac) above {here}")


def _checked_venv(venv: Path) -> Path:
    exe = Path(venv) / "bin" / "kpex"
    if not exe.is_file():
        raise PexError(f"kpex venv missing: no {exe} (make it with python3.12 -m venv .venv-kpex "
                       f"and pip install klayout-pex)")
    return Path(venv)


def run_pex(gds: Path, topcell: str, run_dir: Path, *, mode: str = "RC",
            threads: int = DEFAULT_THREADS, venv: Path | None = None,
            timeout_s: float | None = None) -> PexResult:
    """Run kpex (2.5D engine, cap_cmim black-boxed, ``mode`` 'RC' or 'CC', ``threads`` worker
    threads) on ``topcell`` of ``gds`` in ``run_dir`` (one fresh folder per call: it must be
    missing or empty). Returns the netlist path, the wall time in s, the capacitances in F, the
    parsed netlist and its per-net report (:func:`net_report`). PexError if the venv, the GDS or
    the netlist is missing, kpex exits non-zero or times out, a line of its netlist cannot be
    read, or a device terminal has no resistive path to the rest of its net."""
    if mode not in MODES:
        raise PexError(f"unknown kpex mode {mode!r}; dalnac runs {MODES}")
    if isinstance(threads, bool) or not isinstance(threads, int) or threads < 1:
        raise PexError(f"kpex threads must be a count >= 1, not {threads!r}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"GDS not found: {gds}")
    if not topcell or not _NAME.match(topcell):
        raise PexError(f"bad top cell name {topcell!r}")
    venv_path = _checked_venv(venv) if venv is not None else find_kpex_venv()
    run_dir = Path(run_dir).resolve()
    if run_dir.exists() and any(run_dir.iterdir()):
        raise PexError(f"run folder not empty: {run_dir} (one fresh folder per run)")
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{topcell}.pex.spice"
    log = run_dir / "kpex.stdout.log"
    cmd = [str(venv_path / "bin" / "kpex"), "extract",
           "--pdk", pdk.PDK_NAME, "--2.5D", "--mode", mode,
           "--blackbox", "True", "--check", "True", "--cache-lvs", "False",
           "--threads", str(threads),
           "--gds", str(gds), "--cell", topcell,
           "--out-dir", str(run_dir / "kpex"), "--out-netlist", str(netlist)]
    start = time.perf_counter()
    with log.open("w") as out:
        out.write("$ " + " ".join(cmd) + "\n")
        out.flush()
        try:
            proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir,
                                  env=pdk.tool_env(), timeout=timeout_s)
        except subprocess.TimeoutExpired as exc:
            raise PexError(f"kpex timed out after {timeout_s} s on {topcell}; log {log}") from exc
    seconds = time.perf_counter() - start
    if proc.returncode != 0:
        raise PexError(f"kpex failed (exit {proc.returncode}) on {topcell}; log {log}:\n"
                       + _tail(log))
    if not netlist.is_file():
        raise PexError(f"kpex exited 0 but wrote no netlist {netlist}; log {log}:\n" + _tail(log))
    parsed = parse_extracted(netlist, mode=mode)
    if parsed.subckt != topcell:
        raise PexError(f"kpex netlist {netlist} holds subckt {parsed.subckt!r}, not {topcell!r}")
    return PexResult(netlist=netlist, seconds=seconds, cap_to_gnd_f=parsed.cap_to_substrate_f,
                     coupling_f=parsed.coupling_f, parsed=parsed, log=log, mode=mode,
                     nets=net_report(parsed))


def _tail(path: Path, lines: int = 25) -> str:
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def _cards(path: Path) -> list[tuple[int, str]]:
    """(first line number, text) of each card, '+' continuations joined, comments dropped."""
    cards: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise PexError(f"{path}:{number}: continuation line with nothing to continue")
            first, text = cards[-1]
            cards[-1] = (first, text + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def parse_extracted(netlist: Path, *, mode: str | None = None) -> PexNetlist:
    """Read a kpex netlist in full. Every card must be the .SUBCKT header, a device X line of a
    model in TERMINAL_NAMES, a C (F) or R (ohm) parasitic, .ENDS or .END; anything else, a
    missing file or a missing header/.ENDS raises PexError naming the line. A resistor joining
    two nets also raises. ``mode`` 'CC' or 'RC' is what the netlist was extracted with; None
    takes 'RC' when the netlist holds a resistor or an RC node name, else 'CC'. 'CC' with a
    resistor or an RC node raises."""
    if mode is not None and mode not in MODES:
        raise PexError(f"unknown kpex mode {mode!r}; dalnac reads {MODES}")
    path = Path(netlist)
    if not path.is_file():
        raise PexError(f"extracted netlist not found: {path}")
    result: PexNetlist | None = None
    ended = False
    for number, card in _cards(path):
        where = f"{path}:{number}"
        tokens = card.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if result is not None:
                raise PexError(f"{where}: a second .SUBCKT (kpex writes one): {card!r}")
            if len(tokens) < 2 or not all(_NAME.match(t) for t in tokens[1:]):
                raise PexError(f"{where}: bad .SUBCKT header: {card!r}")
            result = PexNetlist(path=path, subckt=tokens[1], ports=tuple(tokens[2:]))
            continue
        if head == ".end" and ended and len(tokens) == 1:
            continue
        if result is None or ended:
            raise PexError(f"{where}: line outside the .SUBCKT: {card!r}")
        if head == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != result.subckt):
                raise PexError(f"{where}: .ENDS does not close {result.subckt}: {card!r}")
            ended = True
        elif head[0] == "x":
            result.devices.append(_device(tokens, where, card))
        elif head[0] in "cr":
            if len(tokens) != 4 or not all(_NAME.match(t) for t in tokens[:3]):
                raise PexError(f"{where}: a parasitic is 'name a b value': {card!r}")
            try:
                value = spice_number(tokens[3])
            except PexError as exc:
                raise PexError(f"{where}: {exc} in {card!r}") from None
            if value < 0:
                raise PexError(f"{where}: negative value in {card!r}")
            element = Parasitic(kind=head[0].upper(), name=tokens[0], a=tokens[1], b=tokens[2],
                                value=value)
            if element.kind == "R" and net_of_node(element.a) != net_of_node(element.b):
                raise PexError(f"{where}: resistor joins two nets, {net_of_node(element.a)} "
                               f"and {net_of_node(element.b)}: {card!r}")
            (result.capacitors if element.kind == "C" else result.resistors).append(element)
        else:
            raise PexError(f"{where}: cannot read this line: {card!r}")
    if result is None:
        raise PexError(f"{path}: no .SUBCKT in the extracted netlist")
    if not ended:
        raise PexError(f"{path}: .SUBCKT {result.subckt} is not closed by .ENDS")
    split = bool(result.resistors) or any(
        _RC_NODE.match(n) for n in _all_nodes(result))
    if mode == "CC" and split:
        raise PexError(f"{path}: read as a CC netlist but it holds resistors or RC node names")
    result.mode = mode or ("RC" if split else "CC")
    return result


def _all_nodes(netlist: PexNetlist) -> set[str]:
    nodes = set(netlist.ports)
    for d in netlist.devices:
        nodes.update(d.nodes)
    for e in netlist.capacitors + netlist.resistors:
        nodes.update((e.a, e.b))
    return nodes


def _device(tokens: list[str], where: str, card: str) -> Device:
    first_named = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    positional, named = tokens[:first_named], tokens[first_named:]
    if any("=" not in t for t in named) or len(positional) < 3:
        raise PexError(f"{where}: a device is 'X<name> nodes... model k=v...': {card!r}")
    name, *nodes, model = positional
    expected = DEVICE_TERMINALS.get(model)
    if expected is None:
        raise PexError(f"{where}: device model {model!r} is not one dalnac reads "
                       f"({', '.join(DEVICE_TERMINALS)}): {card!r}")
    if len(nodes) != expected:
        raise PexError(f"{where}: {model} has {expected} terminals, line gives {len(nodes)}: {card!r}")
    params: dict[str, float] = {}
    for item in named:
        key, _, text = item.partition("=")
        if not key or key in params:
            raise PexError(f"{where}: bad or repeated parameter {item!r} in {card!r}")
        try:
            params[key] = spice_number(text)
        except PexError as exc:
            raise PexError(f"{where}: {exc} in {card!r}") from None
    return Device(name=name, model=model, nodes=tuple(nodes), params=params)


def net_capacitance(result: PexResult | PexNetlist, net: str) -> float:
    """Total extracted capacitance on ``net``, F: every capacitor between it and another net (to
    substrate nets plus couplings, supply nets included; the Miller effect is not applied), RC
    nodes summed. Capacitors joining two nodes of ``net`` itself are left out: they hold no
    charge between ``net`` and any other net, and a CC netlist (one node per net) has none, so
    the total is the same quantity in both modes. PexError for ``sub!`` or a net without any
    capacitor to another net."""
    parsed = result.parsed if isinstance(result, PexResult) else result
    if net == SUBSTRATE_NET:
        raise PexError(f"{net} is the substrate net: ask for a circuit net")
    values = [v for pair, v in parsed.cap_between_f.items() if net in pair]
    if not values:
        known = sorted({n for pair in parsed.cap_between_f for n in pair})
        raise PexError(f"no extracted capacitance on net {net!r}; nets with capacitance: {known}")
    return sum(values)


# ---------------------------------------------------------------- resistance


class _Unreachable(Exception):
    def __init__(self, nodes: list[str]):
        super().__init__(nodes)
        self.nodes = nodes


def _grounded_solve(resistors: Iterable[Parasitic], reference: str, targets: list[str]):
    """Solve the resistor network's Laplacian with ``reference`` grounded for a unit current
    into each target. Returns (X, row): X[row[t], j] is the potential (V per A, so ohm) at
    target t for 1 A into target j (column order of ``targets``); the reference's row is absent
    (potential 0). Zero-ohm resistors merge their nodes. Raises _Unreachable listing the
    targets with no resistive path to the reference."""
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu

    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    resistors = list(resistors)
    for r in resistors:
        if r.value == 0.0:
            parent[find(r.a)] = find(r.b)
    index: dict[str, int] = {}
    for node in [reference, *targets, *(n for r in resistors for n in (r.a, r.b))]:
        index.setdefault(find(node), len(index))
    rows, cols, vals = [], [], []
    for r in resistors:
        i, j = index[find(r.a)], index[find(r.b)]
        if r.value == 0.0 or i == j:
            continue
        g = 1.0 / r.value
        rows += [i, j, i, j]
        cols += [j, i, i, j]
        vals += [-g, -g, g, g]
    n = len(index)
    lap = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()
    _, labels = connected_components(lap, directed=False)
    ref = index[find(reference)]
    cut = [t for t in targets if labels[index[find(t)]] != labels[ref]]
    if cut:
        raise _Unreachable(cut)
    keep = [k for k in range(n) if labels[k] == labels[ref] and k != ref]
    row_of_class = {k: pos for pos, k in enumerate(keep)}
    row = {t: row_of_class.get(index[find(t)]) for t in targets}  # None: on the reference
    x = np.zeros((len(keep), len(targets)))
    if keep:
        rhs = np.zeros((len(keep), len(targets)))
        for j, t in enumerate(targets):
            if row[t] is not None:
                rhs[row[t], j] = 1.0
        reduced = lap[keep][:, keep].tocsc()
        x = splu(reduced).solve(rhs)
    return x, row


def effective_resistance(resistors: Iterable[Parasitic], reference: str,
                         nodes: Iterable[str]) -> dict[str, float]:
    """Effective resistance, ohm, from ``reference`` to each of ``nodes`` through the network of
    ``resistors`` (its Laplacian solved with scipy.sparse, ``reference`` grounded): the voltage a
    1 A current between the two nodes makes, every path counted (not the shortest path).
    PexError naming the nodes that have no resistive path to ``reference``."""
    targets = sorted(set(nodes))
    try:
        x, row = _grounded_solve(resistors, reference, targets)
    except _Unreachable as exc:
        raise PexError(f"no resistive path from {reference} to {', '.join(exc.nodes)}") from None
    return {t: (0.0 if row[t] is None else float(x[row[t], j])) for j, t in enumerate(targets)}


def pair_resistances(resistors: Iterable[Parasitic],
                     nodes: Iterable[str]) -> dict[tuple[str, str], float]:
    """Effective resistance, ohm, between every pair of ``nodes`` (sorted pairs of distinct
    names) through the network of ``resistors``. PexError naming the nodes cut off from the
    first one (sorted)."""
    targets = sorted(set(nodes))
    try:
        return _pairs(resistors, targets)
    except _Unreachable as exc:
        raise PexError(f"no resistive path from {targets[0]} to {', '.join(exc.nodes)}") from None


def _pairs(resistors: Iterable[Parasitic], targets: list[str]) -> dict[tuple[str, str], float]:
    """pair_resistances on sorted distinct ``targets``; _Unreachable for nodes cut off from
    the first. R(a, b) = G(a, a) + G(b, b) - 2 G(a, b) with G the grounded network's inverse."""
    if len(targets) < 2:
        return {}
    reference, others = targets[0], targets[1:]
    x, row = _grounded_solve(resistors, reference, others)

    def g(a: str, j_b: int) -> float:
        return 0.0 if row[a] is None else float(x[row[a], j_b])

    out: dict[tuple[str, str], float] = {}
    for i, a in enumerate(others):
        out[(reference, a)] = g(a, i)
        for j in range(i + 1, len(others)):
            out[(a, others[j])] = g(a, i) + g(others[j], j) - 2.0 * g(a, j)
    return out


def farthest_terminal(resistance_ohm: Mapping[K, float]) -> tuple[K, float]:
    """The key with the largest resistance and that resistance, ohm (a tie goes to the first key
    in sorted order). PexError if there is none."""
    if not resistance_ohm:
        raise PexError("no terminal to choose the farthest from")
    key = max(sorted(resistance_ohm), key=lambda k: resistance_ohm[k])
    return key, resistance_ohm[key]


def net_report(parsed: PexNetlist) -> list[NetRC]:
    """Per net of ``parsed`` (sorted by name), its capacitances (F) and the resistance (ohm) from
    its pin to its farthest device terminal (see :class:`NetRC`). PexError when a device
    terminal has no resistive path to its net's port node (or, for a net without one, to the
    net's other device terminals)."""
    subs = parsed.substrate_nets
    between = parsed.cap_between_f
    partners: dict[str, dict[str, float]] = defaultdict(dict)
    for (a, b), value in between.items():
        partners[a][b] = value
        partners[b][a] = value
    same_count: dict[str, int] = defaultdict(int)
    same_sum: dict[str, float] = defaultdict(float)
    for c in parsed.same_net_caps:
        same_count[net_of_node(c.a)] += 1
        same_sum[net_of_node(c.a)] += c.value
    to_sub = parsed.cap_to_substrate_f
    resistors: dict[str, list[Parasitic]] = defaultdict(list)
    for r in parsed.resistors:
        resistors[net_of_node(r.a)].append(r)
    terminals: dict[str, list[tuple[str, str]]] = defaultdict(list)  # net -> (label, node)
    for d in parsed.devices:
        for term, node in d.terminals():
            terminals[net_of_node(node)].append((f"{d.name}:{term}", node))
    port_nets = set(parsed.ports)

    report = []
    for net in sorted(parsed.nets()):
        couplings = {m: v for m, v in partners[net].items() if m not in subs}
        largest = tuple(sorted(couplings.items(), key=lambda kv: (-kv[1], kv[0]))[:3])
        r_ohm, basis, r_from, r_to = _net_resistance(parsed.mode, net, net in port_nets,
                                                     resistors[net], terminals[net])
        report.append(NetRC(
            net=net, mode=parsed.mode, port=net in port_nets, substrate=net in subs,
            cap_to_substrate_f=to_sub.get(net, 0.0), coupling_f=sum(couplings.values()),
            largest_couplings_f=largest, same_net_caps=same_count[net],
            same_net_cap_f=same_sum[net], total_f=sum(partners[net].values()),
            device_terminals=len(terminals[net]), resistance_ohm=r_ohm,
            resistance_basis=basis, resistance_from=r_from, resistance_to=r_to))
    return report


def _net_resistance(mode: str, net: str, is_port: bool, resistors: list[Parasitic],
                    terms: list[tuple[str, str]]):
    """(ohm or None, basis, from, to) for one net; see NetRC."""
    if not terms:
        return None, "no device terminal", None, None
    if mode == "CC":
        return 0.0, "CC", None, None
    nodes_of: dict[str, list[str]] = defaultdict(list)
    for label, node in terms:
        nodes_of[node].append(label)

    def labels(nodes: list[str]) -> str:
        return ", ".join(f"{label} (node {n})" for n in nodes for label in nodes_of[n])

    if is_port:
        try:
            x, row = _grounded_solve(resistors, net, sorted(nodes_of))
        except _Unreachable as exc:
            raise PexError(f"net {net}: device terminal(s) {labels(exc.nodes)} have no resistive "
                           f"path to the port node {net}") from None
        per_node = {t: (0.0 if row[t] is None else float(x[row[t], j]))
                    for j, t in enumerate(sorted(nodes_of))}
        per_terminal = {label: per_node[node] for label, node in terms}
        far, value = farthest_terminal(per_terminal)
        return value, "pin", net, far
    if len(terms) < 2:
        return None, "one device terminal, no pin", None, terms[0][0]
    ordered = sorted(nodes_of)
    try:
        pairs = _pairs(resistors, ordered)
    except _Unreachable as exc:
        raise PexError(f"net {net} (no port node): device terminal(s) {labels(exc.nodes)} "
                       f"have no resistive path to {labels(ordered[:1])}") from None
    per_pair = {(label_a, label_b): pairs[(na, nb) if na < nb else (nb, na)] if na != nb else 0.0
                for i, (label_a, na) in enumerate(terms) for label_b, nb in terms[i + 1:]}
    (a, b), value = farthest_terminal(per_pair)
    return value, "terminals", a, b
