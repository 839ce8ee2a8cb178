"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, and a strict reader of its netlist.

kpex lives in its own venv, <repo>/.venv-kpex (Python 3.12), and is run as a subprocess:

    kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --blackbox True --check True
                 --cache-lvs False --threads 1 --gds G --cell TOP --out-dir RUN -o RUN/TOP.pex.spice

kpex first runs its own LVS deck for the connectivity (against a dummy schematic, so its log
says "Netlists don't match"; that is expected and not an error), then the 2.5D engine.
``--blackbox True`` keeps cap_cmim as the kit's device; without it kpex removes the cap_cmim
and writes an ideal capacitor between its plates instead.

What kpex 0.6.12 writes (read from runs on the cells of tests/cases/pex_layouts.py):
one ``.SUBCKT TOP <ports> sub!`` whose ports are the pin texts (datatype 25 on a metal with
its pin shape) plus the substrate net ``sub!``; devices as ``X`` lines with the kit's model
names and SI-unit parameters (``sg13_lv_nmos w= l= as= ad= ps= pd=``, ``rppd w= l= ps= b= m=``,
``cap_cmim w= l= m=``, ``ptap1`` / ``ntap1`` without parameters); parasitics as
``Cext_<k> a b <value>f`` and, in --mode RC, ``Rext_<k> a b <ohm>``. Unlabelled nets are
written as ``\\$I<k>``. In --mode RC a net is split into nodes named
``<net>.$<k>.<layer>`` (internal), ``<net>.P<k>.<layer>`` / ``<net>.V<k>.<layer>`` (ports).
"""
from __future__ import annotations

import math
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from dalnac import pdk

SUBSTRATE_NET = "sub!"
"""The substrate net kpex gives the capacitances to ground for IHP SG13G2 (a port of the subckt)."""

MODES = ("CC", "RC")
"""kpex 2.5D modes dalnac runs: CC (capacitances only) and RC (also wire resistances)."""

DEVICE_TERMINALS: dict[str, int] = {
    pdk.NMOS: 4, pdk.PMOS: 4, pdk.RPPD: 3, pdk.CMIM: 2, "ptap1": 2, "ntap1": 2,
}
"""Device models the reader accepts in a kpex netlist, with their terminal counts (as the kit's
ngspice subckts: d g s b; 1 2 bn; PLUS MINUS; 1 2)."""

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
_RC_NODE = re.compile(r"^(?P<net>.+)\.[$PV]\d+\.[A-Za-z_][A-Za-z0-9_]*$")
_NAME = re.compile(r"^[^\s=]+$")


class PexError(RuntimeError):
    """Extraction could not run, crashed, or wrote a netlist this module cannot read in full."""


@dataclass(frozen=True)
class Device:
    """One device line: instance name, kit model, nodes (kit terminal order), parameters (SI)."""

    name: str
    model: str
    nodes: tuple[str, ...]
    params: dict[str, float]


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
    """A kpex netlist read in full: subckt name, ports, devices and parasitic C and R."""

    path: Path
    subckt: str
    ports: tuple[str, ...]
    devices: list[Device] = field(default_factory=list)
    capacitors: list[Parasitic] = field(default_factory=list)
    resistors: list[Parasitic] = field(default_factory=list)

    def nets(self) -> set[str]:
        """Every net (RC nodes folded to their net) named by a port, device or parasitic."""
        names = {net_of_node(p) for p in self.ports}
        for d in self.devices:
            names.update(net_of_node(n) for n in d.nodes)
        for e in self.capacitors + self.resistors:
            names.update((net_of_node(e.a), net_of_node(e.b)))
        return names

    @property
    def cap_to_gnd_f(self) -> dict[str, float]:
        """Per net, the sum of the extracted capacitances to the substrate net sub!, F."""
        return _cap_sums(self)[0]

    @property
    def coupling_f(self) -> dict[tuple[str, str], float]:
        """Per pair of nets (sorted names), the sum of the extracted coupling capacitances, F."""
        return _cap_sums(self)[1]


@dataclass(frozen=True)
class PexResult:
    """One kpex run: the netlist it wrote, the run's wall time (s) and its capacitances (F)."""

    netlist: Path
    seconds: float
    cap_to_gnd_f: dict[str, float]
    coupling_f: dict[tuple[str, str], float]
    parsed: PexNetlist
    log: Path


def net_of_node(node: str) -> str:
    """The net a node belongs to: 'A.$0.Metal1' -> 'A' (RC mode), any other name is its own net."""
    m = _RC_NODE.match(node)
    return m.group("net") if m else node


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


def run_pex(gds: Path, topcell: str, run_dir: Path, *, mode: str = "CC",
            venv: Path | None = None, timeout_s: float | None = None) -> PexResult:
    """Run kpex (2.5D engine, cap_cmim black-boxed) on ``topcell`` of ``gds`` in ``run_dir``
    (one fresh folder per call: it must be missing or empty). Returns the netlist path, the wall
    time in s and the capacitances in F. PexError if the venv, the GDS or the netlist is missing,
    kpex exits non-zero or times out, or a line of its netlist cannot be read."""
    if mode not in MODES:
        raise PexError(f"unknown kpex mode {mode!r}; dalnac runs {MODES}")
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
           "--blackbox", "True", "--check", "True", "--cache-lvs", "False", "--threads", "1",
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
    parsed = parse_extracted(netlist)
    if parsed.subckt != topcell:
        raise PexError(f"kpex netlist {netlist} holds subckt {parsed.subckt!r}, not {topcell!r}")
    return PexResult(netlist=netlist, seconds=seconds, cap_to_gnd_f=parsed.cap_to_gnd_f,
                     coupling_f=parsed.coupling_f, parsed=parsed, log=log)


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


def parse_extracted(netlist: Path) -> PexNetlist:
    """Read a kpex netlist in full. Every card must be the .SUBCKT header, a device X line of a
    model in DEVICE_TERMINALS, a C (F) or R (ohm) parasitic, .ENDS or .END; anything else, a
    missing file or a missing header/.ENDS raises PexError naming the line."""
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
            (result.capacitors if element.kind == "C" else result.resistors).append(element)
        else:
            raise PexError(f"{where}: cannot read this line: {card!r}")
    if result is None:
        raise PexError(f"{path}: no .SUBCKT in the extracted netlist")
    if not ended:
        raise PexError(f"{path}: .SUBCKT {result.subckt} is not closed by .ENDS")
    _cap_sums(result)  # refuses a capacitor between two nodes of one net
    return result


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


def _cap_sums(netlist: PexNetlist) -> tuple[dict[str, float], dict[tuple[str, str], float]]:
    to_gnd: dict[str, float] = {}
    coupling: dict[tuple[str, str], float] = {}
    for c in netlist.capacitors:
        a, b = net_of_node(c.a), net_of_node(c.b)
        if a == b:
            raise PexError(f"{netlist.path}: capacitor {c.name} joins two nodes of net {a}")
        if SUBSTRATE_NET in (a, b):
            net = b if a == SUBSTRATE_NET else a
            to_gnd[net] = to_gnd.get(net, 0.0) + c.value
        else:
            key = (a, b) if a < b else (b, a)
            coupling[key] = coupling.get(key, 0.0) + c.value
    return to_gnd, coupling


def net_capacitance(result: PexResult | PexNetlist, net: str) -> float:
    """Total extracted capacitance on ``net``, F: its capacitances to the substrate (sub!) plus
    every coupling capacitance between it and another net (supply nets such as VSS included;
    the Miller effect is not applied). In RC mode the nodes of the net are summed.
    PexError for the substrate net itself or a net without any extracted capacitance."""
    if net == SUBSTRATE_NET:
        raise PexError(f"{net} is the substrate net: ask for a signal net")
    to_gnd = result.cap_to_gnd_f.get(net)
    couplings = [v for pair, v in result.coupling_f.items() if net in pair]
    if to_gnd is None and not couplings:
        known = sorted(set(result.cap_to_gnd_f) | {n for pair in result.coupling_f for n in pair})
        raise PexError(f"no extracted capacitance on net {net!r}; nets with capacitance: {known}")
    return (to_gnd or 0.0) + sum(couplings)
