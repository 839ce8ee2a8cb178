"""Reduction of an extracted (kpex RC) netlist for the two-tone transient, from its own solution.

The transient's cost is mostly the number of transistor instances (one per finger in an RC
extraction, where every finger's terminals are nodes of their own), then the wiring's nodes.
Two nodes whose voltages are equal can be shorted without changing the circuit's solution; the
error of a short grows with the difference it removes. So the full netlist is asked first: one
ngspice run (templates/nodes_dc_ac.j2) gives every node voltage at the operating point and at
one frequency (the two-tone's f1, 1 V EMF through 50 ohm). Then

1. parallel MOS fingers of one class (model, parameters, gate net, unordered drain/source nets,
   bulk net; drain and source put in one orientation, with as/ad and ps/pd swapped alongside)
   are grouped: pairs of fingers are taken by the largest voltage difference between their
   terminals, smallest first, and two groups join when shorting their drain, gate, source and
   bulk nodes keeps every set of joined nodes within REDUCE_DC_V of each other at DC and
   within REDUCE_AC_REL of the DUT's largest node voltage at f1 (real and imaginary part
   each); the fingers of a group then sit on the same nodes and are one instance with m = their
   number. Each finger's own wiring (contacts, strips, gate poly) stays, in parallel;
2. kpex's own reducer (``netlist reduce`` of klayout-pex, TICER: nodes whose time constant is
   at most TICER_TAU_S are eliminated by the star-mesh transform, exact at DC; capacitor-only
   nodes exactly) then reduces the wiring. Device terminals and ports are never eliminated.

Only nodes of one net are joined, and never two port nodes. Every device keeps its parameters.
Voltages in V, time in s. The reduced netlist is a shortcut of the two-tone bench alone:
corner.py compares its S21, S11 and NF with the full netlist's at every corner (within
REDUCED_AGREE_DB), and reports/shortcuts.md compares its IIP3 with the full netlist's at the
typical corner.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..signoff.pex import net_of_node
from .netlist_prep import NetlistError, PreparedNetlist, parse_number, prepare_text
from .runner import BENCH_NODES, BenchError, read_print_all, render, run_deck
from .setup import Bench

REDUCE_DC_V = 5.0e-4
"""Largest spread of DC voltages (V) among the nodes the finger merge joins into one."""
REDUCE_AC_REL = 1.0e-2
"""Largest spread of small-signal voltages (real and imaginary part each) among the nodes the
finger merge joins into one, relative to the largest node voltage of the DUT at the frequency."""
TICER_TAU_S = 0.1e-12
"""Time-constant threshold of kpex's TICER pass, s (klayout-pex's own default)."""
REDUCED_AGREE_DB = 0.05
"""Largest allowed gap (dB) between the reduced and the full netlist's S21, S11 and NF over
the band, at every corner the two-tone bench runs."""
PRINT_WIDTH = 4096
DC_FILE = "nodes_dc.txt"
AC_FILE = "nodes_ac.txt"
MOS_MODELS = (pdk.NMOS, pdk.PMOS)


class ReduceError(BenchError):
    """The reduction cannot run: a node voltage missing or garbled, a line it cannot read."""


def _read(path: Path, complex_values: bool) -> dict[str, complex]:
    """``name = value`` (or ``name = re,im``) lines of ngspice's ``print all``; strict."""
    return read_print_all(path, complex_values, ReduceError)


@dataclass
class NodeVoltages:
    """Every DUT node's DC voltage (V) and small-signal voltage (V, complex) at ``f_hz``, by the
    simulation netlist's node names."""

    f_hz: float
    dc: dict[str, float]
    ac: dict[str, complex]
    seconds: float = 0.0


def run_node_voltages(bench: Bench, run_dir: Path, f_hz: float,
                      timeout_s: float | None = None) -> NodeVoltages:
    """One ngspice run: the operating point and the .ac solution at ``f_hz`` of every node of
    the DUT (ports by their bench nodes, runner.BENCH_NODES; VSS is ground)."""
    run_dir = Path(run_dir)
    deck = render("nodes_dc_ac.j2", **bench.context(f_hz=f_hz, width=PRINT_WIDTH,
                                                    dc_file=DC_FILE, ac_file=AC_FILE))
    run = run_deck(deck, run_dir, [DC_FILE, AC_FILE], dut_text=bench.prepared.text,
                   timeout_s=timeout_s, name="nodes")
    dc_raw, ac_raw = _read(run_dir / DC_FILE, False), _read(run_dir / AC_FILE, True)
    freq = ac_raw.get("frequency")
    if freq is None or not math.isclose(freq.real, f_hz, rel_tol=1e-9):
        raise ReduceError(f"{run_dir}: the .ac ran at {freq}, not {f_hz} Hz")
    nodes = {n for inst in bench.prepared.instances for n in inst.nodes}
    nodes |= set(_elements(bench.prepared)[1].keys())
    ports = {p.upper(): BENCH_NODES[p.upper()] for p in bench.prepared.ports}
    dc: dict[str, float] = {}
    ac: dict[str, complex] = {}
    for node in nodes:
        port = ports.get(node.upper())
        if port == "vss" or node == "0":
            dc[node], ac[node] = 0.0, 0j
            continue
        key = port or f"xdut.{node.lower()}"
        if key not in dc_raw or key not in ac_raw:
            raise ReduceError(f"{run_dir}: no voltage of node {key}")
        dc[node], ac[node] = dc_raw[key].real, ac_raw[key]
    return NodeVoltages(f_hz=f_hz, dc=dc, ac=ac, seconds=run.seconds)


# -- the netlist as the reduction reads it ---------------------------------------------------

@dataclass
class _Element:
    kind: str          # 'R' or 'C'
    name: str
    a: str
    b: str
    value: float


def _elements(prepared: PreparedNetlist) -> tuple[list[_Element], dict[str, int]]:
    """Parasitic R and C lines of a flat simulation netlist, and every node they touch (with a
    count). Any line that is not the header, a kit device of ``prepared.instances``, a plain
    R or C, or the end raises ReduceError."""
    known = {i.inst for i in prepared.instances}
    elements: list[_Element] = []
    nodes: dict[str, int] = {}
    subckts = 0
    for num, line in enumerate(prepared.text.splitlines(), start=1):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            subckts += 1
            if subckts > 1:
                raise ReduceError(f"line {num}: a second .subckt; the reduction takes a flat netlist")
        elif head in (".ends", ".end"):
            continue
        elif tok[0] in known:
            continue
        elif head[0] in "rc" and len(tok) == 4:
            value = parse_number(tok[3])
            elements.append(_Element(head[0].upper(), tok[0], tok[1], tok[2], value))
            for n in tok[1:3]:
                nodes[n] = nodes.get(n, 0) + 1
        else:
            raise ReduceError(f"line {num}: the reduction cannot read {line!r}")
    return elements, nodes


@dataclass
class _Cluster:
    net: str
    port: str | None
    dc: tuple[float, float]
    re: tuple[float, float]
    im: tuple[float, float]


class _Clusters:
    """Union-find of nodes with the spread of their voltages."""

    def __init__(self, tol_dc: float, tol_ac: float):
        self.parent: dict[str, str] = {}
        self.data: dict[str, _Cluster] = {}
        self.tol_dc, self.tol_ac = tol_dc, tol_ac

    def add(self, node: str, net: str, port: str | None, v: float, u: complex) -> None:
        if node not in self.parent:
            self.parent[node] = node
            self.data[node] = _Cluster(net, port, (v, v), (u.real, u.real), (u.imag, u.imag))

    def find(self, node: str) -> str:
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def combine(self, ca: _Cluster, cb: _Cluster) -> _Cluster | None:
        """The cluster that joining ca and cb would make, or None if it breaks a bound."""
        if ca.net != cb.net or (ca.port and cb.port):
            return None
        span = lambda p, q: (min(p[0], q[0]), max(p[1], q[1]))  # noqa: E731
        dc, re_, im = span(ca.dc, cb.dc), span(ca.re, cb.re), span(ca.im, cb.im)
        if dc[1] - dc[0] > self.tol_dc or re_[1] - re_[0] > self.tol_ac \
                or im[1] - im[0] > self.tol_ac:
            return None
        return _Cluster(ca.net, ca.port or cb.port, dc, re_, im)

    def plan(self, pairs: list[tuple[str, str]]) -> list[tuple[str, str, _Cluster]] | None:
        """Joins that short every pair of nodes at once, or None if any breaks a bound."""
        over_parent: dict[str, str] = {}
        over_data: dict[str, _Cluster] = {}

        def root(x: str) -> str:
            r = self.find(x)
            while r in over_parent:
                r = over_parent[r]
            return r

        steps = []
        for a, b in pairs:
            ra, rb = root(a), root(b)
            if ra == rb:
                continue
            m = self.combine(over_data.get(ra, self.data[ra]), over_data.get(rb, self.data[rb]))
            if m is None:
                return None
            over_parent[rb] = ra
            over_data[ra] = m
            steps.append((ra, rb, m))
        return steps

    def commit(self, steps: list[tuple[str, str, _Cluster]]) -> None:
        for ra, rb, m in steps:
            self.parent[rb] = ra
            self.data[ra] = m
            del self.data[rb]


@dataclass
class Reduction:
    """The reduced simulation netlist and what the reduction did (counts; F; V)."""

    prepared: PreparedNetlist
    before: dict[str, int]
    after: dict[str, int]
    dropped_c_f: float
    spread_dc_v: float
    spread_ac_v: float
    tol_dc_v: float
    tol_ac_v: float
    groups: dict[str, list[int]] = field(default_factory=dict)

    def to_json(self) -> dict:
        return {"before": self.before, "after": self.after, "dropped_c_f": self.dropped_c_f,
                "spread_dc_v": self.spread_dc_v, "spread_ac_v": self.spread_ac_v,
                "tol_dc_v": self.tol_dc_v, "tol_ac_v": self.tol_ac_v, "groups": self.groups}


_SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def _group_name(key: tuple, classes: dict) -> str:
    """'<model> g=<gate net> d/s=<nets>' of a finger class; where two classes share that, the
    bulk net and every parameter are added so that each class keeps its own name."""
    base = f"{key[0]} g={key[1]} d/s={key[2]},{key[3]}"
    if sum(1 for k in classes if k[:4] == key[:4]) == 1:
        return base
    return base + f" b={key[4]} " + " ".join(f"{k}={v:.6g}" for k, v in key[5])


def merge_fingers(prepared: PreparedNetlist, volts: NodeVoltages,
                  tol_dc_v: float = REDUCE_DC_V, ac_rel: float = REDUCE_AC_REL) -> Reduction:
    """Step 1 of the module docstring on the flat, unmerged simulation netlist ``prepared``,
    with the node voltages ``volts`` of that same netlist."""
    if tol_dc_v < 0 or ac_rel < 0:
        raise ReduceError("reduction bounds must not be negative")
    if prepared.merged:
        raise ReduceError("the reduction takes a netlist whose fingers are not merged yet")
    elements, enodes = _elements(prepared)
    inverse = {new: orig for orig, new in prepared.renamed.items()}
    ports = {p.upper() for p in prepared.ports}

    def net(node: str) -> str:
        return net_of_node(inverse.get(node, node)).upper()

    all_nodes = set(enodes) | {n for i in prepared.instances for n in i.nodes}
    missing = sorted(n for n in all_nodes if n not in volts.dc or n not in volts.ac)
    if missing:
        raise ReduceError(f"no voltage of node(s) {missing[:5]}")
    scale = max(abs(volts.ac[n]) for n in all_nodes)
    if not scale > 0:
        raise ReduceError("every node voltage is zero at the .ac frequency")
    tol_ac = ac_rel * scale
    cl = _Clusters(tol_dc_v, tol_ac)
    for n in sorted(all_nodes):
        cl.add(n, net(n), n.upper() if n.upper() in ports else None, volts.dc[n], volts.ac[n])

    # fingers of one class, the closest pairs first
    classes: dict[tuple, list] = {}
    others = []
    for inst in prepared.instances:
        if inst.model not in MOS_MODELS:
            others.append((inst, inst.nodes, dict(inst.values)))
            continue
        d, g, s, b = inst.nodes
        values = dict(inst.values)
        if net(d) > net(s):      # one orientation per class: drain on the lesser net name
            d, s = s, d
            values = {_SWAP.get(k, k): v for k, v in values.items()}
        key = (inst.model, net(g), net(d), net(s), net(b),
               tuple(sorted((k, v) for k, v in values.items() if k != "m")))
        classes.setdefault(key, []).append((inst, (d, g, s, b), values))
    groups: dict[str, list[int]] = {}
    mos = []
    for key, members in classes.items():
        def dist(x, y) -> float:
            """The largest difference between two fingers' terminals over its bound: DC, and
            the real and the imaginary part at f1 each (the bounds of the docstring)."""
            out = 0.0
            for t in range(4):
                u = volts.ac[x[1][t]] - volts.ac[y[1][t]]
                out = max(out,
                          abs(volts.dc[x[1][t]] - volts.dc[y[1][t]]) / tol_dc_v if tol_dc_v
                          else math.inf,
                          max(abs(u.real), abs(u.imag)) / tol_ac if tol_ac else math.inf)
            return out
        pairs = sorted((dist(x, y), i, j) for i, x in enumerate(members)
                       for j, y in enumerate(members) if i < j)
        owner = list(range(len(members)))     # each finger's group (by its first member)

        def top(i: int) -> int:
            while owner[i] != i:
                i = owner[i]
            return i
        for d, i, j in pairs:
            if d > 1.0:
                break
            gi, gj = top(i), top(j)
            if gi == gj:
                continue
            steps = cl.plan([(members[gi][1][t], members[gj][1][t]) for t in range(4)])
            if steps is not None:
                cl.commit(steps)
                owner[gj] = gi
        sizes: dict[int, int] = {}
        for i, member in enumerate(members):
            sizes[top(i)] = sizes.get(top(i), 0) + 1
            mos.append(member)
        groups[_group_name(key, classes)] = sorted(sizes.values(), reverse=True)

    # write the netlist: parallel R and C combined, C inside a joined set dropped
    spelled = {p.upper(): p for p in prepared.ports}

    def rep(node: str) -> str:
        root = cl.find(node)
        port = cl.data[root].port
        return spelled[port] if port else root

    cond: dict[tuple[str, str], float] = {}
    caps: dict[tuple[str, str], float] = {}
    dropped = 0.0
    for e in elements:
        a, b = rep(e.a), rep(e.b)
        if a == b:
            if e.kind == "C":
                dropped += e.value
            continue
        key2 = (a, b) if a < b else (b, a)
        if e.kind == "R":
            if not e.value > 0:
                raise ReduceError(f"resistor {e.name} of {e.value} ohm")
            cond[key2] = cond.get(key2, 0.0) + 1.0 / e.value
        else:
            caps[key2] = caps.get(key2, 0.0) + e.value
    devices: dict[tuple, list] = {}
    for inst, nodes, values in mos + others:
        mapped = tuple(rep(n) for n in nodes)
        k = (inst.model, mapped, tuple(sorted((p, v) for p, v in values.items() if p != "m")))
        if k in devices:
            devices[k][1]["m"] = devices[k][1].get("m", 1.0) + values.get("m", 1.0)
        else:
            devices[k] = [inst.inst, dict(values)]
    lines = [f"* {prepared.cell}: reduced by dalnac.benches.reduce",
             f".subckt {prepared.cell} {' '.join(prepared.ports)}"]
    for (model, nodes, _), (name, values) in devices.items():
        params = " ".join(f"{p}={v:.12g}" for p, v in values.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {params}")
    for k, ((a, b), g) in enumerate(sorted(cond.items()), start=1):
        lines.append(f"Rred{k} {a} {b} {1.0 / g:.12g}")
    for k, ((a, b), c) in enumerate(sorted(caps.items()), start=1):
        lines.append(f"Cred{k} {a} {b} {c:.12g}")
    lines += [".ends", ".end"]
    reduced = prepare_text("\n".join(lines) + "\n", prepared.cell, merge_parallel=False,
                           ports=tuple(prepared.ports))
    reduced.renamed = {orig: new for orig, new in prepared.renamed.items()}

    spread_dc = max(c.dc[1] - c.dc[0] for c in cl.data.values())
    spread_ac = max(max(c.re[1] - c.re[0], c.im[1] - c.im[0]) for c in cl.data.values())
    count_mos = lambda ds: sum(1 for i in ds if i.model in MOS_MODELS)  # noqa: E731
    before = {"nodes": len(all_nodes), "R": sum(e.kind == "R" for e in elements),
              "C": sum(e.kind == "C" for e in elements), "mos": count_mos(prepared.instances)}
    after = {"nodes": len({n for k in devices for n in k[1]} | {n for p in cond for n in p}
                          | {n for p in caps for n in p}),
             "R": len(cond), "C": len(caps), "mos": count_mos(reduced.instances)}
    return Reduction(prepared=reduced, before=before, after=after, dropped_c_f=dropped,
                     spread_dc_v=spread_dc, spread_ac_v=spread_ac, tol_dc_v=tol_dc_v,
                     tol_ac_v=tol_ac, groups=groups)


_TICER_LINE = re.compile(r"^\* netlist reduce \((?P<opts>[^)]*)\): (?P<r0>\d+) R, (?P<c0>\d+) C, "
                         r"(?P<n0>\d+) nodes -> (?P<r1>\d+) R, (?P<c1>\d+) C, (?P<n1>\d+) nodes$",
                         re.MULTILINE)


def ticer(prepared: PreparedNetlist, run_dir: Path, tau_s: float = TICER_TAU_S,
          venv: Path | None = None) -> tuple[PreparedNetlist, dict[str, int]]:
    """Step 2 of the module docstring: kpex's ``netlist reduce`` (TICER at ``tau_s``) on the
    simulation netlist ``prepared``, in ``run_dir``. Returns the reduced simulation netlist and
    the counts kpex reports (R, C, nodes before and after). A failed run, a missing output or
    summary, or an output the strict netlist reader refuses raises ReduceError."""
    from ..signoff.kitrun import run_logged
    from ..signoff.pex import PexError, find_kpex_venv

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not prepared.parasitic_r and not prepared.parasitic_c:
        # nothing for TICER (a schematic netlist): kpex writes no summary then
        return prepared, {"r0": 0, "c0": 0, "n0": 0, "r1": 0, "c1": 0, "n1": 0}
    try:
        exe = (Path(venv) if venv else find_kpex_venv()) / "bin" / "netlist"
    except PexError as exc:
        raise ReduceError(str(exc)) from exc
    if not exe.is_file():
        raise ReduceError(f"kpex's netlist tool not found: {exe}")
    src, dst = run_dir / "merged.spice", run_dir / "reduced.spice"
    dst.unlink(missing_ok=True)
    src.write_text(prepared.text)
    cmd = [str(exe), "reduce", str(src), "-o", str(dst), "--ticer-tau", f"{tau_s:.6g}"]
    rc, _seconds, log = run_logged(cmd, run_dir, "netlist_reduce.out", None, ReduceError)
    if rc != 0 or not dst.is_file():
        raise ReduceError(f"kpex netlist reduce failed (exit {rc}); see {log}")
    text = dst.read_text()
    found = _TICER_LINE.findall(text)
    m = _TICER_LINE.search(text)
    if m is None or len(found) != 1:
        raise ReduceError(f"{dst}: no single '* netlist reduce (...)' summary line")
    counts = {k: int(m.group(k)) for k in ("r0", "c0", "n0", "r1", "c1", "n1")}
    try:
        reduced = prepare_text(text, prepared.cell, merge_parallel=False,
                               ports=tuple(prepared.ports))
    except NetlistError as exc:
        raise ReduceError(f"{dst}: the reduced netlist cannot be read: {exc}") from exc
    reduced.renamed = dict(prepared.renamed)
    return reduced, counts


@dataclass
class TransientNetlist:
    """The netlist the two-tone bench runs: the full one reduced (steps 1 and 2), with the
    node voltages behind it and what each step did."""

    prepared: PreparedNetlist
    volts: NodeVoltages
    fingers: Reduction
    ticer: dict[str, int]

    def to_json(self) -> dict:
        return {"f_hz": self.volts.f_hz, "nodes_run_s": self.volts.seconds,
                "fingers": self.fingers.to_json(), "ticer": self.ticer,
                "mos_after": sum(1 for i in self.prepared.instances if i.model in MOS_MODELS)}


def transient_netlist(bench: Bench, run_dir: Path, f_hz: float) -> TransientNetlist:
    """Reduce ``bench``'s flat, unmerged DUT netlist for the two-tone transient at ``f_hz``
    (its f1), working in ``run_dir`` (nodes/ and ticer/ subfolders)."""
    run_dir = Path(run_dir)
    volts = run_node_voltages(bench, run_dir / "nodes", f_hz)
    merged = merge_fingers(bench.prepared, volts)
    reduced, counts = ticer(merged.prepared, run_dir / "ticer")
    return TransientNetlist(prepared=reduced, volts=volts, fingers=merged, ticer=counts)
