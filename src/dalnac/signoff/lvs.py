"""LVS sign-off: the kit's KLayout LVS deck (run_lvs.py) and a verdict read from the .lvsdb.

run_lvs.py exits 0 even when the netlists do not match, so its exit code only tells a crash
apart; the verdict comes from the cross-reference section of the .lvsdb it writes: every
circuit pair's status, every net/device/pin/subcircuit pair, and the error log entries that
the deck's flag_missing_ports step writes into that section. A missing, truncated or
unreadable .lvsdb, one without a cross-reference section, or a crash raises LvsError. Each
entry that is not a match is also given as a :class:`Mismatch` (kind, the names on each
side, status, and for a device its class, parameters and terminal nets).

Top-level pins are matched by name, so a reordered .subckt port line of a lone top cell still
matches. wrap_for_lvs puts the cell under a parent '<cell>_lvs' that instantiates it by
position in the interface order the rest of the design uses, so a reordered port line fails
the parent's compare (deep mode).
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from typing import Sequence

import klayout.db as kdb

from dalnac import pdk
from dalnac.signoff.kitrun import run_logged


class LvsError(RuntimeError):
    """LVS could not be run or its result could not be read; never a pass."""


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """One cross-reference entry that is not a match, or one logged error.

    kind: 'circuit', 'net', 'device', 'pin', 'subcircuit', 'port' (an error entry "Port
    mismatch 'A' vs. 'B'" of the cross-reference section, written by the deck's
    flag_missing_ports: A is put in ``layout``, B in ``schematic``, in the message's order),
    'log' (any other error entry of that section) or 'extraction' (an error of the
    extraction log); circuit: the circuit pair as 'layout/schematic'; layout, schematic:
    the object's name on each side as KLayout holds it, None where that side has no partner
    (KLayout's SPICE reader keeps a device's element name without its letter: netlist 'RL'
    is 'L', 'M1_7' is '1_7', and parallel fingers combined into one device keep one
    finger's name; a layout device is named '$<id>'; a net joining several labelled nets
    is named 'A,B'); status: KLayout's pair status ('Mismatch', 'NoMatch',
    'MatchWithWarning', 'Skipped') or 'error'; text: the log message. For a device:
    ``device_class`` (the layout side's, else the schematic's), and per side its parameters
    (``params``, um or um^2 as the deck has them) and its terminal nets (``nets``, terminal
    -> net name), each a pair (layout, schematic) with None for a missing side.
    """

    kind: str
    circuit: str = ""
    layout: str | None = None
    schematic: str | None = None
    status: str = "error"
    text: str = ""
    device_class: str | None = None
    params: tuple[dict[str, float] | None, dict[str, float] | None] = (None, None)
    nets: tuple[dict[str, str] | None, dict[str, str] | None] = (None, None)

    def line(self) -> str:
        """The line of LvsResult.details for this entry."""
        if self.kind == "circuit":
            return f"circuit {self.circuit}: {self.status}"
        if self.kind in ("log", "port"):
            return f"log error: {self.text}"
        if self.kind == "extraction":
            return f"extraction error: {self.text}"
        a = "(none)" if self.layout is None else self.layout
        b = "(none)" if self.schematic is None else self.schematic
        return f"{self.circuit} {self.kind} {a} vs {b}: {self.status}"


@dataclasses.dataclass(frozen=True)
class LvsResult:
    """match: every pair in the cross-reference matched and no error was logged.

    details: one line per mismatched pair or error entry (empty on a match);
    lvsdb: the database read; seconds: wall time of the kit run, s; items: the same entries
    as :class:`Mismatch` records, in the order of ``details``.
    """

    match: bool
    details: list[str]
    lvsdb: Path
    seconds: float
    items: list[Mismatch] = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Tolerance:
    """How the kit's LVS setup compares one device's parameters.

    Two values a (layout) and b (schematic) are equal when |a - b| <= absolute +
    relative * (|a| + |b|) / 2. ``params`` are the parameters compared (the device class's
    primary parameters, in the units the deck uses: um, um^2 or counts); others are ignored.
    """

    absolute: float
    relative: float
    params: tuple[str, ...]


# Read from the kit's LVS deck (lvs/rule_decks): the MOS class is a plain
# RBA::DeviceClassMOS4Transistor (custom_reader.lvs, create_mos), rppd a DeviceCustomRes and
# cap_cmim a DeviceCustomMIM (custom_devices.lvs, custom_mim_extractor.lvs). None of the three
# gets an EqualDeviceParameters delegate or a tolerance() call, so KLayout's default compare
# applies: primary parameters only, absolute 0, relative 1e-6 (default_relative_tolerance in
# KLayout's dbDeviceClass.cc). The deck sets explicit tolerances only for inductors (5 %) and
# diodes (1 %). cap_cmim declares w and l as secondary, so only its area A, perimeter P and m
# are compared: a w/l swap of a cmim is not seen by LVS.
KLAYOUT_DEFAULT_RELATIVE = 1e-6
LVS_TOLERANCE: dict[str, Tolerance] = {
    pdk.NMOS: Tolerance(0.0, KLAYOUT_DEFAULT_RELATIVE, ("W", "L", "rfmode")),
    pdk.PMOS: Tolerance(0.0, KLAYOUT_DEFAULT_RELATIVE, ("W", "L", "rfmode")),
    pdk.RPPD: Tolerance(0.0, KLAYOUT_DEFAULT_RELATIVE, ("w", "l", "ps", "b", "m")),
    pdk.CMIM: Tolerance(0.0, KLAYOUT_DEFAULT_RELATIVE, ("A", "P", "m")),
    # inductor2: EqualDeviceParameters 5 % on w, s, d (custom_devices.lvs); a netlist with
    # another nr_r fails (run in tests/test_inductor_cells.py)
    pdk.INDUCTOR: Tolerance(0.0, pdk.INDUCTOR_LVS_REL_TOL, ("w", "s", "d")),
}


def lvs_tolerance(device: str) -> Tolerance:
    """The W/L (or A/P) compare tolerance the kit's LVS uses for ``device``."""
    if device not in LVS_TOLERANCE:
        raise LvsError(f"no LVS tolerance known for device {device!r}")
    return LVS_TOLERANCE[device]


def _lvsdb_path(gds: Path, run_dir: Path) -> Path:
    # run_lvs.py names its outputs after the layout's basename up to the first dot
    return run_dir / f"{gds.name.split('.')[0]}.lvsdb"


def _check_path(p: Path, what: str) -> None:
    if any(ch.isspace() for ch in str(p)):
        # run_lvs.py passes -rd values unquoted through a shell
        raise LvsError(f"{what} path contains white space, which run_lvs.py cannot pass: {p}")


def _cell_names(gds: Path) -> list[str]:
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise LvsError(f"cannot read layout {gds}: {exc}") from exc
    return [c.name for c in ly.each_cell()]


def run_lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path,
            timeout_s: float | None = None) -> LvsResult:
    """Run the kit's LVS (deep mode, strict top ports) on ``topcell``; verdict from the .lvsdb."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise LvsError(f"layout not found: {gds}")
    if not netlist.is_file():
        raise LvsError(f"schematic netlist not found: {netlist}")
    for p, what in ((gds, "layout"), (netlist, "netlist"), (run_dir, "run folder")):
        _check_path(p, what)
    if topcell not in _cell_names(gds):
        raise LvsError(f"cell {topcell!r} not in {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    lvsdb = _lvsdb_path(gds, run_dir)
    stem = lvsdb.stem
    for old in (lvsdb, run_dir / f"{stem}.log", run_dir / f"{stem}_extracted.cir"):
        old.unlink(missing_ok=True)  # a stale database must never be read as this run's
    cmd = [pdk.kit_python(), str(pdk.lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    rc, seconds, out = run_logged(cmd, run_dir, "run_lvs.out", timeout_s, LvsError)
    if rc != 0:
        raise LvsError(f"run_lvs.py failed (exit {rc}); see {out}")
    items = read_mismatches(lvsdb, topcell)
    return LvsResult(not items, [m.line() for m in items], lvsdb, seconds, items)


# --- reading the database ------------------------------------------------------------------

_LOG_SHORT = re.compile(r"M\(\s*([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)")
_LOG_LONG = re.compile(r"entry\(\s*(error|warning|info)\s+description\('((?:[^'\\]|\\.)*)'\)")
_XREF_START = re.compile(r"^(Z|xref)\($", re.M)
_PORT_MISMATCH = re.compile(r"Port mismatch '(.*)' vs\. '(.*)'")


def _xref_log_errors(text: str) -> list[str]:
    """Error entries of the cross-reference section (e.g. flag_missing_ports' port mismatches)."""
    starts = list(_XREF_START.finditer(text))
    if not starts:
        return []
    section = text[starts[-1].start():]
    errs = [m.group(2) for m in _LOG_SHORT.finditer(section) if m.group(1) == "E"]
    errs += [m.group(2) for m in _LOG_LONG.finditer(section) if m.group(1) == "error"]
    return [e.replace("\\'", "'") for e in errs]


def _name(obj) -> str | None:
    if obj is None:
        return None
    for attr in ("expanded_name", "name"):
        f = getattr(obj, attr, None)
        if f is not None:
            return f() if callable(f) else str(f)
    return str(obj)


def _device_side(dev) -> tuple[str | None, dict[str, float] | None, dict[str, str] | None]:
    """(class name, parameters, terminal nets) of one side of a device pair."""
    if dev is None:
        return None, None, None
    cls = dev.device_class()
    params = {pd.name: dev.parameter(pd.id()) for pd in cls.parameter_definitions()}
    nets = {}
    for td in cls.terminal_definitions():
        net = dev.net_for_terminal(td.id())
        nets[td.name] = _name(net) if net is not None else "(floating)"
    return cls.name, params, nets


def read_lvsdb(lvsdb: Path, topcell: str) -> tuple[bool, list[str]]:
    """(match, details) from a .lvsdb's cross-reference; raise LvsError if it cannot decide."""
    items = read_mismatches(lvsdb, topcell)
    return (not items), [m.line() for m in items]


def read_mismatches(lvsdb: Path, topcell: str) -> list[Mismatch]:
    """Every entry of a .lvsdb's cross-reference that is not a match, and every logged error,
    as :class:`Mismatch` (empty on a match); raise LvsError if it cannot decide."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file() or lvsdb.stat().st_size == 0:
        raise LvsError(f"LVS database missing or empty: {lvsdb}")
    text = lvsdb.read_text(errors="replace")
    if not _XREF_START.search(text):
        raise LvsError(f"LVS database has no cross-reference section: {lvsdb}")
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(lvsdb))
    except RuntimeError as exc:
        raise LvsError(f"LVS database unreadable (truncated?): {lvsdb}: {exc}") from exc
    xref = db.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"LVS database has an empty cross-reference: {lvsdb}")
    ok = kdb.NetlistCrossReference.Match
    items: list[Mismatch] = []
    seen_top = False
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = "/".join("(none)" if n is None else n for n in (_name(a), _name(b)))
        if a is not None and a.name == topcell:
            seen_top = True
        if cp.status() != ok or a is None or b is None:
            items.append(Mismatch("circuit", cname, _name(a), _name(b), str(cp.status())))
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp)),
                         ("subcircuit", xref.each_subcircuit_pair(cp))):
            for pair in it:
                pa, pb = pair.first(), pair.second()
                if pair.status() == ok and pa is not None and pb is not None:
                    continue
                extra = {}
                if kind == "device":
                    (ca, qa, na), (cb, qb, nb) = _device_side(pa), _device_side(pb)
                    extra = {"device_class": ca or cb, "params": (qa, qb), "nets": (na, nb)}
                items.append(Mismatch(kind, cname, _name(pa), _name(pb), str(pair.status()),
                                      **extra))
    if not seen_top:
        raise LvsError(f"LVS database has no cross-reference for cell {topcell!r}: {lvsdb}")
    for e in _xref_log_errors(text):
        m = _PORT_MISMATCH.fullmatch(e)
        items.append(Mismatch("port", layout=m.group(1), schematic=m.group(2), text=e) if m
                     else Mismatch("log", text=e))
    for entry in db.each_log_entry():
        if entry.severity == kdb.LogEntryData.Error:
            items.append(Mismatch("extraction", text=entry.message))
    return items


# --- wrapping a cell under a positional parent ---------------------------------------------

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)


def subckt_ports(netlist_text: str, cell: str) -> list[str]:
    """Port names of ``.subckt cell`` in the order written (continuation lines joined)."""
    lines = netlist_text.splitlines()
    for i, line in enumerate(lines):
        m = _SUBCKT.match(line)
        if not m or m.group(1).lower() != cell.lower():
            continue
        rest = m.group(2)
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            rest += " " + lines[j].lstrip()[1:]
            j += 1
        ports = []
        for tok in rest.split():
            if "=" in tok or tok.lower().startswith("params:"):
                break
            ports.append(tok)
        return ports
    raise LvsError(f"no .subckt {cell} in the netlist")


def wrap_for_lvs(gds: Path, netlist: Path, cell: str, ports: Sequence[str],
                 out_dir: Path | None = None) -> tuple[Path, Path, str]:
    """Wrap ``cell`` under a parent '<cell>_lvs' instantiating it by position; return paths.

    ``ports`` is the interface order the rest of the design instantiates ``cell`` with (not
    read back from the netlist's own .subckt line, which is what is being checked). The parent
    layout holds one instance of the cell and, over each of the child's pins, a copy of its
    pin text (datatype 25) and pin shape (datatype 2); the parent netlist is
    ``X0 <ports> <cell>``. Returns (gds2, netlist2, top2).
    """
    gds, netlist = Path(gds), Path(netlist)
    out_dir = Path(out_dir) if out_dir is not None else gds.parent
    out_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise LvsError(f"layout not found: {gds}")
    if not netlist.is_file():
        raise LvsError(f"schematic netlist not found: {netlist}")
    ports = list(ports)
    if len(set(ports)) != len(ports) or not ports:
        raise LvsError(f"port list empty or with repeats: {ports}")
    text = netlist.read_text()
    written = subckt_ports(text, cell)
    if sorted(p.lower() for p in written) != sorted(p.lower() for p in ports):
        raise LvsError(f".subckt {cell} ports {written} are not the interface ports {ports}")
    top2 = f"{cell}_lvs"

    ly = kdb.Layout()
    ly.read(str(gds))
    child = ly.cell(cell)
    if child is None:
        raise LvsError(f"cell {cell!r} not in {gds}")
    if ly.cell(top2) is not None:
        raise LvsError(f"layout already has a cell named {top2!r}")
    parent = ly.create_cell(top2)
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    found: set[str] = set()
    wanted = {p.lower(): p for p in ports}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != pdk.TEXT_DATATYPE:
            continue
        pin_li = ly.find_layer(info.layer, pdk.PIN_DATATYPE)
        for shape in child.shapes(li).each(kdb.Shapes.STexts):
            name = shape.text_string
            if name.lower() not in wanted:
                continue
            found.add(name.lower())
            parent.shapes(li).insert(shape.text)
            if pin_li is None:
                continue
            pt = shape.text.trans.disp.to_p()
            for pin in child.shapes(pin_li).each_touching(kdb.Box(pt, pt)):
                parent.shapes(ly.layer(info.layer, pdk.PIN_DATATYPE)).insert(pin)
    missing = [p for p in ports if p.lower() not in found]
    if missing:
        raise LvsError(f"cell {cell!r} has no pin text (datatype {pdk.TEXT_DATATYPE}) for {missing}")
    gds2 = out_dir / f"{top2}.gds"
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(parent.cell_index())
    ly.write(str(gds2), opts)

    body = [ln for ln in text.splitlines() if ln.strip().lower() != ".end"]
    body += [f"* {top2}: positional wrapper written by dalnac.signoff.lvs.wrap_for_lvs",
             f".subckt {top2} {' '.join(ports)}",
             f"X0 {' '.join(ports)} {cell}",
             f".ends {top2}", ".end", ""]
    netlist2 = out_dir / f"{top2}.cir"
    netlist2.write_text("\n".join(body))
    return gds2, netlist2, top2


def run_lvs_wrapped(gds: Path, netlist: Path, cell: str, ports: Sequence[str],
                    run_dir: Path, timeout_s: float | None = None) -> LvsResult:
    """wrap_for_lvs into ``run_dir``/wrap, then run_lvs on the wrapper."""
    run_dir = Path(run_dir)
    gds2, net2, top2 = wrap_for_lvs(gds, netlist, cell, ports, out_dir=run_dir / "wrap")
    return run_lvs(gds2, net2, top2, run_dir, timeout_s=timeout_s)
