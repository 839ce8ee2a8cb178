"""Extraction of a cell holding inductor2 spirals: each spiral cut out of the layout, the rest
extracted with kpex (RC), the spiral's lumped model stitched back between its terminal nets.
Lengths in um, resistances in ohm.

kpex stops on a layout with an inductor2 ("device model mappings missing: inductor", kit
notes), so the flow extracts a *cut view*: a copy of the signed-off GDS in which every shape and
text the inductor2 PCell draws (IND marker, pins and texts, TEXT 'inductor2', PWell block,
NoRCX, no-fill) is deleted where the cell places the spiral, and TopMetal1, TopMetal2 and
TopVia2 are cleared inside the IND octagon and under the PCell's own conductor (the kit's LVS
deck drops those two metals inside the marker from connectivity, kit notes). What is left of
each lead is the stub :func:`dalnac.layout.inductor.place_inductor` drew below the PCell; it
ends at the *cut*, the bottom edge of the PCell's lead pin (1 um below the PCell's origin),
which is where the centre line of :mod:`dalnac.inductor.path`, and so the lumped model of
:mod:`dalnac.inductor.model`, begins. A terminal net no text names gets a label (datatype 25,
no pin shape) on its stub: kpex then names the net (and makes it a port of its subckt) but puts
no node at such a label (seen in the nmos cell of tests/test_stitch.py).

kpex gives a stub no resistor beyond the last node of its net on it (the stub is a dead end to
it; kit notes). The lead is therefore counted here from the drawing: kpex's report
(``<cell>_k25d_pex_report.rdb.gz``) draws each node of its netlist; the node of the stub's net
on the stub's metal nearest the cut is where the model is attached, and the lead from the
centre of that node to the cut is a strip of the stub's width: squares x the metal's sheet
resistance (pdk.sheet_ohm), written as a resistor in series. kpex writes a via array's
junctions on one metal as the nodes of one row of the array (in ind_0n3 and the nmos cell of
tests/test_stitch.py, the row farthest from the cut), so the lead counted from there is long by
up to the array's height. Vias between that node and the rest of the net (the TopVia2 pad of a
one-turn spiral's TopMetal2 lead) are kpex's.

Checks, each a :class:`StitchError` naming the inductor, terminal and net: two labelled nets
joined in the cut view (kpex names such a net 'A|B'; 'shorted', naming the spiral when they
are its two terminals); nothing of a lead left at the cut, or no node of kpex's report on the
stub (kpex left out a labelled stub net that reaches no device, tests/test_stitch.py:
'floating'); a stub on another net than the schematic's; a terminal net that reaches no
device, no pin and no other spiral (floating); a schematic net missing from the extracted
netlist (kpex can drop a net that reaches no device without a warning, kit notes: 'vanished'),
a net the schematic does not hold, or a device of the schematic missing. Nets a text names in
the cut view are compared by name, the others (kpex's ``$<k>``/``$I<k>``) by count; devices by
model and terminal nets. The schematic is the netlist the cell emits (:func:`dalnac.netlist.emit`),
which the cell's LVS matched.
"""
from __future__ import annotations

import functools
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from dalnac import pdk
from dalnac.inductor import model as ind_model
from dalnac.layout import pcells
from dalnac.layout.cell import Cell, Device
from dalnac.signoff import pex
from dalnac.signoff.pex import PexError

CONDUCTORS = ("TopMetal1", "TopMetal2", "TopVia2")
"""The drawing layers of the spiral's conductor; cleared in the cut region of the cut view."""

SUBSTRATE = "<substrate>"
"""Placeholder for a device's substrate terminal (nmos bulk, rppd third terminal, ptap1
terminal 2) when devices of the schematic and the extraction are compared: kpex writes it as
``sub!`` or as the tied net."""

_UNNAMED = re.compile(r"^\\?\$I?\d+$")
_NODE_DESC = re.compile(r"^\[(?P<kind>[^\]]+)\] (?P<local>\S+), port net (?P<node>\S+), "
                        r"layer (?P<layer>\S+)$")
REPORT_GLOB = "kpex/*/{cell}_k25d_pex_report.rdb*"
"""Where run_pex's kpex run leaves its report, relative to the run folder."""


class StitchError(PexError):
    """The cut view or the stitched netlist is not the circuit LVS holds (a shorted or floating
    terminal, a vanished net or device), or an input cannot be read in full."""


# ---------------------------------------------------------------- the cut view


@dataclass(frozen=True)
class Terminal:
    """One lead of a cut spiral, in the cell's frame (um): its PCell terminal ('LA' or 'LB'),
    the schematic's net, the lead's metal and width, and the cut: the segment x0..x1 at y where
    the stub meets the PCell's lead."""

    terminal: str
    net: str
    metal: str
    width: float
    x0: float
    x1: float
    y: float


@dataclass(frozen=True)
class CutSpiral:
    """An inductor2 of the cell: device name, PCell parameters, nets (la, lb, sub) and its two
    terminals at the cut."""

    name: str
    params: dict
    nets: tuple[str, str, str]
    terminals: tuple[Terminal, Terminal]


@dataclass(frozen=True)
class CutView:
    """The written cut view: GDS, top cell, the spirals cut out and the labels added (net names
    written on a stub because no text named them)."""

    gds: Path
    topcell: str
    spirals: tuple[CutSpiral, ...]
    labels_added: tuple[str, ...]


def cut_spirals(cell: Cell) -> list[CutSpiral]:
    """The inductor2 devices of ``cell`` with their terminals at the cut (um, cell frame)."""
    out = []
    for dev in cell.devices:
        if dev.model != pdk.INDUCTOR:
            continue
        if dev.rot != 0:
            raise StitchError(f"{cell.name} {dev.name}: rotated by {dev.rot}; an inductor is "
                              "placed upright")
        pin_a, pin_b, metal, _marker = pcells.inductor_leads(dev.params)
        terms = tuple(Terminal(t, dev.nets[t.lower()], metal, pin.w,
                               pdk.snap(pin.x0 + dev.x), pdk.snap(pin.x1 + dev.x),
                               pdk.snap(pin.y0 + dev.y))
                      for t, pin in zip(pdk.INDUCTOR_TERMINALS, (pin_a, pin_b)))
        out.append(CutSpiral(dev.name, dict(dev.params),
                             (dev.nets["la"], dev.nets["lb"], dev.nets["sub"]), terms))
    return out


@functools.cache
def _pcell_drawing(params: tuple[tuple[str, object], ...]):
    """Per (layer, datatype) the PCell draws: (Region of its shapes, texts as (string, x, y)),
    database units, PCell origin."""
    lib = pdk.pcell_library()
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    decl = lib.layout().pcell_declaration(pdk.INDUCTOR_PCELL)
    cell = ly.cell(ly.add_pcell_variant(lib, decl.id(), dict(params)))
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        texts = tuple((s.text_string, s.text.x, s.text.y) for s in shapes.each(kdb.Shapes.STexts))
        out[(info.layer, info.datatype)] = (kdb.Region(shapes), texts)
    return out


def _drawing_at(dev: Device) -> dict[tuple[int, int], tuple[kdb.Region, tuple]]:
    dx, dy = pdk.to_dbu(dev.x), pdk.to_dbu(dev.y)
    return {key: (reg.moved(dx, dy), tuple((s, x + dx, y + dy) for s, x, y in texts))
            for key, (reg, texts) in _pcell_drawing(tuple(sorted(dev.params.items()))).items()}


def write_cut_view(cell: Cell, gds: Path, out_gds: Path) -> CutView:
    """Write the cut view of ``cell`` (whose signed-off layout is ``gds``) to ``out_gds``: every
    shape and text the inductor2 PCell draws deleted where each spiral of the cell sits,
    TopMetal1, TopMetal2 and TopVia2 cleared inside each IND octagon and under the PCell's
    conductor, and a label on the stub of each terminal net no text names. StitchError if the
    GDS lacks the cell or does not hold a spiral's drawing where the cell places it."""
    gds, out_gds = Path(gds), Path(out_gds)
    if not gds.is_file():
        raise StitchError(f"layout not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name)
    if top is None:
        raise StitchError(f"cell {cell.name!r} not in {gds}")
    if top.child_cells():
        top.flatten(-1, True)
    spirals = cut_spirals(cell)
    devices = {d.name: d for d in cell.devices}
    drawn: dict[tuple[int, int], kdb.Region] = {}
    texts_drawn: set[tuple[int, int, str, int, int]] = set()
    cut = kdb.Region()
    conductor_keys = {pdk.layer(name) for name in CONDUCTORS}
    for sp in spirals:
        drawing = _drawing_at(devices[sp.name])
        for key, (reg, texts) in drawing.items():
            drawn.setdefault(key, kdb.Region()).insert(reg)
            texts_drawn.update((key[0], key[1], s, x, y) for s, x, y in texts)
            if key in conductor_keys or key == pdk.INDUCTOR_LAYERS["IND"]:
                li = ly.find_layer(*key)
                have = kdb.Region() if li is None else kdb.Region(top.shapes(li))
                if not (reg - have).is_empty():
                    raise StitchError(f"{gds} does not hold the drawing of {sp.name} on layer "
                                      f"{key[0]}/{key[1]} where {cell.name} places it "
                                      f"({devices[sp.name].x}, {devices[sp.name].y}) um")
                cut.insert(reg)
    cut.merge()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key not in drawn and key not in conductor_keys:
            continue
        shapes = top.shapes(li)
        region = kdb.Region(shapes)
        kept_texts = [s.text for s in shapes.each(kdb.Shapes.STexts)
                      if (key[0], key[1], s.text_string, s.text.x, s.text.y) not in texts_drawn]
        region -= cut if key in conductor_keys else drawn[key]
        shapes.clear()
        shapes.insert(region)
        for t in kept_texts:
            shapes.insert(t)
    named = _text_names(ly, top)
    added = []
    for sp in spirals:
        for term in sp.terminals:
            if term.net in named:
                continue
            strip = _strip(ly, top, term)
            if strip is None:
                continue  # nothing of the lead left at the cut: stitch() raises 'floating'
            c = strip.bbox().center()
            lay = pdk.layer(term.metal)[0]
            top.shapes(ly.layer(lay, pdk.TEXT_DATATYPE)).insert(kdb.Text(term.net, kdb.Trans(c.x, c.y)))
            named.add(term.net)
            added.append(term.net)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(top.cell_index())
    ly.write(str(out_gds), opts)
    return CutView(out_gds, cell.name, tuple(spirals), tuple(added))


def _text_names(ly: kdb.Layout, top: kdb.Cell) -> set[str]:
    """Names of the texts on datatype 25 (net labels and pins) in ``top``."""
    names = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == pdk.TEXT_DATATYPE:
            names.update(s.text_string for s in top.shapes(li).each(kdb.Shapes.STexts))
    return names


def _strip(ly: kdb.Layout, top: kdb.Cell, term: Terminal) -> kdb.Region | None:
    """The stub of ``term`` in the cut view: the lead metal within the cut's x-span that touches
    the cut from below (dbu), or None when none does."""
    li = ly.find_layer(*pdk.layer(term.metal))
    if li is None:
        return None
    x0, x1, y = pdk.to_dbu(term.x0), pdk.to_dbu(term.x1), pdk.to_dbu(term.y)
    below = kdb.Region(top.shapes(li)) & kdb.Region(kdb.Box(x0, y - 10 ** 9, x1, y))
    strip = below.merged().interacting(kdb.Region(kdb.Box(x0, y - 1, x1, y)))
    return None if strip.is_empty() else strip


# ---------------------------------------------------------------- kpex's report


@dataclass(frozen=True)
class Node:
    """One node of kpex's RC netlist as its report draws it: name, net, layer, box (um)."""

    name: str
    net: str
    layer: str
    box: kdb.DBox


def report_path(run_dir: Path, topcell: str) -> Path:
    """kpex's report of the run in ``run_dir`` (run_pex's folder); StitchError unless one."""
    found = sorted(Path(run_dir).glob(REPORT_GLOB.format(cell=topcell)))
    if len(found) != 1:
        raise StitchError(f"expected one kpex report {REPORT_GLOB.format(cell=topcell)} in "
                          f"{run_dir}, found {[str(f) for f in found]}")
    return found[0]


def read_nodes(report: Path) -> dict[str, Node]:
    """Every node of kpex's report (its 'Extraction Result' networks): name -> Node. StitchError
    if the report is missing, unreadable, holds no network or a node entry this reader does not
    parse."""
    import klayout.rdb as rdb

    report = Path(report)
    if not report.is_file():
        raise StitchError(f"kpex report not found: {report}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(report))
    except RuntimeError as exc:
        raise StitchError(f"kpex report unreadable: {report}: {exc}") from exc
    result = next((c for c in db.each_category() if c.name() == "[R] Extraction Result"), None)
    networks = None if result is None else next(
        (c for c in result.each_sub_category() if c.name() == "Networks"), None)
    if networks is None:
        raise StitchError(f"{report}: no '[R] Extraction Result'.Networks section")
    nodes: dict[str, Node] = {}
    for net_cat in networks.each_sub_category():
        if not net_cat.name().startswith("Net "):
            raise StitchError(f"{report}: network entry {net_cat.name()!r}")
        net = net_cat.name()[4:]
        for sub in net_cat.each_sub_category():
            if sub.name() != "Nodes":
                continue
            for node_cat in sub.each_sub_category():
                m = _NODE_DESC.match(node_cat.name())
                if m is None:
                    raise StitchError(f"{report}: node entry {node_cat.name()!r} of net {net}")
                for item in db.each_item_per_category(node_cat.rdb_id()):
                    boxes = [v.polygon().bbox() for v in item.each_value() if v.is_polygon()]
                    if len(boxes) != 1:
                        raise StitchError(f"{report}: node {m.group('node')} has {len(boxes)} "
                                          "polygons")
                    name = m.group("node")
                    nodes[name] = Node(name, net, m.group("layer"), boxes[0])
    if not nodes:
        raise StitchError(f"{report}: no node in any network")
    return nodes


# ---------------------------------------------------------------- the schematic


@dataclass(frozen=True)
class SchematicDevice:
    """One device line of the schematic: name, model, nets in the line's order, parameters."""

    name: str
    model: str
    nets: tuple[str, ...]
    params: dict[str, str]


@dataclass(frozen=True)
class Schematic:
    """The cell's LVS netlist: subckt name, pins in order, devices."""

    cell: str
    pins: tuple[str, ...]
    devices: tuple[SchematicDevice, ...]

    def nets(self) -> set[str]:
        return set(self.pins) | {n for d in self.devices for n in d.nets}


SCHEMATIC_TERMINALS = {pdk.NMOS: 4, pdk.PMOS: 4, pdk.RPPD: 3, pdk.CMIM: 2, pdk.INDUCTOR: 3,
                       "ptap1": 2, "ntap1": 2}
"""Device models the schematic reader accepts, with their terminal counts (the kit's LVS
netlist form, dalnac.netlist)."""


def read_schematic(path: Path, cell: str) -> Schematic:
    """The ``.subckt cell`` of the LVS netlist ``path``. StitchError for a missing file or
    subckt, or a line of the subckt that is not a device of SCHEMATIC_TERMINALS."""
    path = Path(path)
    if not path.is_file():
        raise StitchError(f"schematic netlist not found: {path}")
    cards: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    pins: tuple[str, ...] | None = None
    devices: list[SchematicDevice] = []
    inside = done = False
    for number, card in cards:
        tok = card.split()
        head = tok[0].lower()
        if head == ".subckt" and len(tok) >= 2 and tok[1] == cell:
            inside, pins = True, tuple(tok[2:])
        elif inside and head == ".ends":
            inside, done = False, True
        elif inside:
            pos = [t for t in tok if "=" not in t]
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            model = pos[-1] if len(pos) >= 2 else ""
            want = SCHEMATIC_TERMINALS.get(model)
            if want is None or len(pos) != want + 2:
                raise StitchError(f"{path}:{number}: not a device line of a known model: {card!r}")
            devices.append(SchematicDevice(pos[0], model, tuple(pos[1:-1]), params))
    if pins is None or not done:
        raise StitchError(f"{path}: no complete .subckt {cell}")
    return Schematic(cell, pins, tuple(devices))


# ---------------------------------------------------------------- stitching


@dataclass(frozen=True)
class Lead:
    """The stub between a terminal's node in the extraction and the cut: the kpex node the model
    is attached to, the strip's metal, length and width (um), squares and resistance (ohm)."""

    spiral: str
    terminal: str
    net: str
    node: str
    metal: str
    length_um: float
    width_um: float

    @property
    def squares(self) -> float:
        return self.length_um / self.width_um

    @property
    def ohm(self) -> float:
        return self.squares * pdk.sheet_ohm(self.metal)


@dataclass(frozen=True)
class StitchedSpiral:
    """One spiral in the stitched netlist: its name, nets (la, lb, sub), the two leads, the
    node the model's substrate port is on, the model and its subcircuit name."""

    name: str
    nets: tuple[str, str, str]
    leads: tuple[Lead, Lead]
    sub_node: str
    model: ind_model.Model
    subckt: str


@dataclass
class Stitched:
    """The stitched netlist of a cell: its text (kpex's node names; dalnac.benches.netlist_prep
    makes it a simulation netlist), where it was written, the cell's pins, the parsed kpex
    netlist of the cut view, the spirals stitched, and the nets and devices (per model) the
    stitched netlist holds."""

    text: str
    path: Path | None
    cell: str
    pins: tuple[str, ...]
    extracted: pex.PexNetlist
    spirals: list[StitchedSpiral]
    nets: set[str] = field(default_factory=set)
    devices: dict[str, int] = field(default_factory=dict)


def _nodes_of(parsed: pex.PexNetlist) -> set[str]:
    nodes = set(parsed.ports)
    for d in parsed.devices:
        nodes.update(d.nodes)
    for e in parsed.capacitors + parsed.resistors:
        nodes.update((e.a, e.b))
    return nodes


def _plain(name: str) -> str:
    return name.replace("\\", "")


def _on_stub(spiral: CutSpiral, term: Terminal, ly: kdb.Layout, top: kdb.Cell,
             nodes: dict[str, Node]) -> tuple[str, list[tuple[float, Node]]]:
    """The net kpex's report puts ``term``'s stub on and the report's nodes on the stub's metal
    within it, each with its distance from the cut (um)."""
    where = f"{spiral.name}.{term.terminal} (net {term.net})"
    strip = _strip(ly, top, term)
    if strip is None:
        raise StitchError(f"{where}: nothing of its {term.metal} lead is left at the cut "
                          f"(y = {term.y} um): the terminal is floating in the cut view")
    found = []
    for node in nodes.values():
        if node.layer != term.metal:
            continue
        c = node.box.center()
        cx, cy = pdk.to_dbu(c.x), pdk.to_dbu(c.y)
        if not strip.interacting(kdb.Region(kdb.Box(cx - 1, cy - 1, cx + 1, cy + 1))).is_empty():
            found.append((round(term.y - c.y, 6), node))
    if not found:
        raise StitchError(f"{where}: kpex's report has no node on its {term.metal} stub: the "
                          "stub connects to nothing (floating)")
    nets = sorted({_plain(n.net) for _, n in found})
    if len(nets) != 1:
        raise StitchError(f"{where}: kpex's report puts its stub on nets {nets}")
    return nets[0], found


def _lead(spiral: CutSpiral, term: Terminal, found: list[tuple[float, Node]],
          netlist_nodes: dict[str, str], extracted_nets: set[str]) -> Lead:
    """The lead of ``term``: of the stub's nodes the netlist holds, the one nearest the cut,
    and the strip from it to the cut."""
    held = [(d, n) for d, n in found if _plain(n.name) in netlist_nodes]
    if not held:
        if term.net not in extracted_nets:
            raise StitchError(f"net {term.net} of {spiral.name}.{term.terminal} is not in the "
                              "extracted netlist: vanished")
        raise StitchError(f"{spiral.name}.{term.terminal} (net {term.net}): no node of the "
                          f"extracted netlist lies on its {term.metal} stub")
    distance, node = min(held, key=lambda dn: (dn[0], dn[1].name))
    return Lead(spiral.name, term.terminal, term.net, netlist_nodes[_plain(node.name)],
                term.metal, max(distance, 0.0), term.width)


def _signature(model: str, nets: tuple[str, ...]) -> tuple:
    """A device's model and terminal nets as compared: nmos/pmos (d, s) and rppd (a, b) as a
    sorted pair, the substrate terminal as SUBSTRATE."""
    if model in (pdk.NMOS, pdk.PMOS):
        d, g, s, b = nets
        return (model, tuple(sorted((d, s))), g, SUBSTRATE if model == pdk.NMOS else b)
    if model == pdk.RPPD:
        return (model, tuple(sorted(nets[:2])), SUBSTRATE)
    if model in ("ptap1",):
        return (model, nets[0], SUBSTRATE)
    return (model, *nets)


def stitch(cut: CutView, netlist: Path, report: Path, schematic: Path,
           out: Path | None = None) -> Stitched:
    """Stitch the lumped model of each spiral of ``cut`` into kpex's RC netlist ``netlist`` of
    the cut view (``report``: kpex's report of that run) and check it against the cell's LVS
    netlist ``schematic``; write it to ``out`` when given. StitchError (see the module's
    docstring) when a terminal is shorted or floating, or a net or device LVS holds is
    missing."""
    check_shorts(Path(netlist), cut.spirals)
    parsed = pex.parse_extracted(Path(netlist), mode="RC")
    if parsed.subckt != cut.topcell:
        raise StitchError(f"{netlist} holds subckt {parsed.subckt}, not {cut.topcell}")
    sch = read_schematic(schematic, cut.topcell)
    nodes = read_nodes(report)
    netlist_nodes = {_plain(n): n for n in _nodes_of(parsed)}
    ly = kdb.Layout()
    ly.read(str(cut.gds))
    top = ly.cell(cut.topcell)
    if top is None:
        raise StitchError(f"cell {cut.topcell!r} not in {cut.gds}")

    # the schematic's inductors are the spirals cut out
    sch_l = {d.name: d for d in sch.devices if d.model == pdk.INDUCTOR}
    names = {("L" + s.name if not s.name.upper().startswith("L") else s.name): s
             for s in cut.spirals}
    if set(sch_l) != set(names):
        raise StitchError(f"inductors of the schematic {sorted(sch_l)} are not the spirals cut "
                          f"out of {cut.gds} {sorted(names)}")
    for key, sp in names.items():
        if sch_l[key].nets != sp.nets:
            raise StitchError(f"{sp.name}: nets {sp.nets} in the cut view, {sch_l[key].nets} in "
                              "the schematic")

    # each terminal: the net its stub is on (shorted, cut off), then its node and lead
    extracted_nets = parsed.nets()
    plain_nets = {_plain(n) for n in extracted_nets}
    leads: dict[str, tuple[Lead, Lead]] = {}
    for sp in cut.spirals:
        on = [_on_stub(sp, t, ly, top, nodes) for t in sp.terminals]
        if on[0][0] == on[1][0]:
            raise StitchError(f"{sp.name}: terminals LA and LB are one net ({on[0][0]}) in the "
                              "cut view: shorted")
        for (net, _found), term in zip(on, sp.terminals):
            if net != term.net:
                raise StitchError(f"{sp.name}.{term.terminal}: its stub is on extracted net "
                                  f"{net}, the schematic's net is {term.net}: the stub is cut "
                                  "off from its net (floating) or joined to another")
        leads[sp.name] = tuple(_lead(sp, t, found, netlist_nodes, plain_nets)
                               for (_net, found), t in zip(on, sp.terminals))

    # floating: a terminal net that reaches nothing else
    terminal_nets: Counter[str] = Counter()
    for sp in cut.spirals:
        terminal_nets.update(sp.nets[:2])
    on_device = {_plain(pex.net_of_node(n)) for d in parsed.devices for n in d.nodes}
    for sp in cut.spirals:
        for term in sp.terminals:
            if term.net in sch.pins or term.net in on_device or terminal_nets[term.net] > 1:
                continue
            raise StitchError(f"{sp.name}.{term.terminal}: net {term.net} reaches no device, no "
                              "pin and no other spiral in the cut view: floating")

    # nets: by name where a text names them, by count where none does
    named = _text_names(ly, top)
    sch_nets = sch.nets()
    missing = sorted(n for n in sch_nets & named if n not in plain_nets)
    if missing:
        raise StitchError(f"net(s) {', '.join(missing)} of the schematic are not in the "
                          f"extracted netlist {netlist}: vanished")
    lost_pins = [p for p in sch.pins if p not in {_plain(q) for q in parsed.ports}]
    if lost_pins:
        raise StitchError(f"pin(s) {', '.join(lost_pins)} of {cut.topcell} are not ports of the "
                          f"extracted netlist {netlist}")
    unnamed_ext = sorted(n for n in plain_nets if _UNNAMED.match(n))
    extra = sorted(n for n in plain_nets - sch_nets - {pex.SUBSTRATE_NET} if not _UNNAMED.match(n))
    if extra:
        raise StitchError(f"net(s) {', '.join(extra)} of the extracted netlist are not in the "
                          "schematic")
    unnamed_sch = sorted(sch_nets - named)
    if len(unnamed_sch) != len(unnamed_ext):
        raise StitchError(f"the schematic has {len(unnamed_sch)} net(s) no text names in the "
                          f"cut view ({', '.join(unnamed_sch) or 'none'}), the extracted netlist "
                          f"{len(unnamed_ext)} ({', '.join(unnamed_ext) or 'none'}): a net "
                          "vanished or was split")

    # devices: model and nets (unnamed nets as '?')
    def folded(node: str) -> str:
        net = _plain(pex.net_of_node(node))
        return "?" if _UNNAMED.match(net) else net

    def sch_net(net: str) -> str:
        return net if net in named else "?"

    want: dict[tuple, list[str]] = {}
    for d in sch.devices:
        if d.model != pdk.INDUCTOR:
            want.setdefault(_signature(d.model, tuple(sch_net(n) for n in d.nets)), []).append(d.name)
    got: dict[tuple, list[str]] = {}
    for d in parsed.devices:
        got.setdefault(_signature(d.model, tuple(folded(n) for n in d.nodes)), []).append(d.name)
    diffs = []
    for sig in sorted(set(want) | set(got), key=repr):
        w, g = want.get(sig, []), got.get(sig, [])
        if len(w) != len(g):
            diffs.append(f"{sig[0]} {sig[1:]}: schematic {len(w)} ({', '.join(w) or '-'}), "
                         f"extracted {len(g)} ({', '.join(g) or '-'})")
    if diffs:
        raise StitchError("devices of the schematic and of the extracted netlist differ: "
                          + "; ".join(diffs))

    # the substrate port of each model
    node_set = set(netlist_nodes)
    stitched: list[StitchedSpiral] = []
    for sp in cut.spirals:
        sub = sp.nets[2]
        if pex.SUBSTRATE_NET in node_set:
            sub_node = pex.SUBSTRATE_NET
        elif sub in node_set:
            sub_node = netlist_nodes[sub]
        else:
            raise StitchError(f"{sp.name}: substrate net {sub} has no node of its own name in "
                              f"{netlist}")
        stitched.append(StitchedSpiral(sp.name, sp.nets, leads[sp.name], sub_node,
                                       ind_model.from_params(sp.params),
                                       ind_model.subckt_name(cut.topcell, sp.name)))

    text = _write(cut, Path(netlist), sch, stitched)
    result = Stitched(text=text, path=None, cell=cut.topcell, pins=sch.pins, extracted=parsed,
                      spirals=stitched)
    result.nets = {_plain(n) for n in extracted_nets}
    counts = Counter(d.model for d in parsed.devices)
    counts[pdk.INDUCTOR] += len(stitched)
    result.devices = dict(counts)
    if out is not None:
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        result.path = out
    return result


def _write(cut: CutView, netlist: Path, sch: Schematic, spirals: list[StitchedSpiral]) -> str:
    """The stitched netlist: each model's subckt, then the cell: kpex's body lines as written,
    a lead resistor per terminal and one model instance per spiral."""
    lines = [f"* {cut.topcell}: kpex RC extraction of the cut view {cut.gds.name} with each "
             "inductor2 stitched back as its lumped model (dalnac.signoff.stitch)"]
    for sp in spirals:
        lines += sp.model.subckt(sp.subckt).rstrip("\n").splitlines()
    body, inside = [], False
    for raw in netlist.read_text().splitlines():
        head = raw.strip().split()[0].lower() if raw.strip() else ""
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside:
            body.append(raw)
    lines.append(f".subckt {cut.topcell} {' '.join(sch.pins)}")
    lines += body
    for sp in spirals:
        ports = []
        lines.append(f"* {sp.name}: inductor2 between {sp.nets[0]} and {sp.nets[1]}, substrate "
                     f"{sp.nets[2]}; leads from the extracted node to the cut")
        for lead in sp.leads:
            end = f"{sp.name}.{lead.terminal}.cut"
            if lead.ohm > 0:
                lines.append(f"RLEAD_{sp.name}_{lead.terminal} {lead.node} {end} {lead.ohm:.9g}")
                ports.append(end)
            else:
                ports.append(lead.node)
        lines.append(f"X{sp.name} {ports[0]} {ports[1]} {sp.sub_node} {sp.subckt}")
    lines += [f".ends {cut.topcell}", ".end"]
    return "\n".join(lines) + "\n"


def joined_nets(netlist: Path) -> list[tuple[str, ...]]:
    """The nets kpex wrote as one net carrying several labels (named 'A|B' in its netlist),
    each as its sorted label names. Empty when the file is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        return []
    joined = set()
    for line in netlist.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        start = 2 if tokens[0].lower() == ".subckt" else 1
        for tok in tokens[start:]:
            if "|" in tok and "=" not in tok:
                joined.add(pex.net_of_node(_plain(tok)))
    return sorted(tuple(sorted(net.split("|"))) for net in joined)


def check_shorts(netlist: Path, spirals: tuple[CutSpiral, ...] | list[CutSpiral]) -> None:
    """StitchError when kpex's netlist of a cut view joins two labelled nets: naming the
    spiral when they are its two terminal nets ('shorted')."""
    for names in joined_nets(netlist):
        for sp in spirals:
            if sp.nets[0] in names and sp.nets[1] in names:
                raise StitchError(f"{sp.name}: terminals LA and LB are one net "
                                  f"({'|'.join(names)}) in the cut view: shorted")
        raise StitchError(f"nets {', '.join(names)} are one net in the cut view {netlist}: "
                          "shorted")


def run_cut_pex(cut: CutView, run_dir: Path, *, threads: int = 2) -> pex.PexResult:
    """kpex RC on the cut view in ``run_dir`` (pex.run_pex). When kpex's netlist joins two
    labelled nets (which run_pex refuses as a resistor between two nets) StitchError says
    which are shorted."""
    try:
        result = pex.run_pex(cut.gds, cut.topcell, run_dir, mode="RC", threads=threads)
    except StitchError:
        raise
    except PexError:
        check_shorts(Path(run_dir).resolve() / f"{cut.topcell}.pex.spice", cut.spirals)
        raise
    check_shorts(result.netlist, cut.spirals)
    return result


def extract_stitched(cell: Cell, gds: Path, schematic: Path, run_dir: Path, *,
                     threads: int = 2) -> Stitched:
    """The whole step in ``run_dir`` (missing or empty): the cut view ``<cell>_cut.gds``, kpex
    RC on it in ``pex/`` (``threads`` worker threads), the stitched netlist
    ``<cell>.stitched.spice``."""
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()):
        raise StitchError(f"run folder not empty: {run_dir} (one fresh folder per run)")
    cut = write_cut_view(cell, gds, run_dir / f"{cell.name}_cut.gds")
    result = run_cut_pex(cut, run_dir / "pex", threads=threads)
    return stitch(cut, result.netlist, report_path(run_dir / "pex", cell.name), schematic,
                  run_dir / f"{cell.name}.stitched.spice")
