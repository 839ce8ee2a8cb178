"""Extraction with each spiral cut out and its lumped model stitched back (dalnac.signoff.stitch).

Without kpex: the schematic reader, the cut view of ind_0n3 (every shape the inductor2 PCell
drew is gone, nothing of TopMetal1/TopMetal2/TopVia2 inside the IND octagon, the rest of the
layout unchanged, the stubs ending at the cut) and of a cell with an nmos array whose drain
runs into a spiral (its internal terminal net gets a label), the lead from a node to the cut,
the choice of the node nearest the cut (both orders), the simulation netlist's plain L, garbled
and missing inputs.

With kpex (flow): ind_0n3 (a one-turn spiral, TopMetal2 leads on TopVia2 pads) and the nmos
cell (a two-turn spiral, TopMetal1 leads) extracted and stitched: terminals on distinct nets,
every device and net of the schematic in the stitched netlist, each lead starting where a via
or the pin of its net meets the stub in the cell's drawing and worth its squares times the
ITF's sheet resistance read here; the stitched ind_0n3's LA-LB resistance by ngspice against
the sum of its parts. Planted faults in copies of a cut view or of kpex's netlist: a bar
shorting the leads (and one a TopMetal1 space short of it, which passes), a terminal cut off
from its net by its vias or by its lead metal at the cut, a vanished net, a vanished terminal
net, a vanished device, an extra unnamed net, a schematic net no text names, a garbled or
missing netlist.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from dalnac import pdk
from dalnac.benches.netlist_prep import NetlistError, prepare_text
from dalnac.designs.inductors import INDUCTOR_SIZES, PINS, inductor_cell
from dalnac.layout import pcells, router
from dalnac.layout.cell import Cell
from dalnac.layout.inductor import STUB_UM, inductor_params, place_inductor
from dalnac.layout.tiler import nmos_array
from dalnac.netlist import emit
from dalnac.signoff import pex, stitch
from dalnac.signoff.lvs import run_lvs_wrapped
from dalnac.signoff.stitch import StitchError

NMOS_SPIRAL = (3.0, 2.1, 36.0, 2)
"""w, s, d (um), nr_r of the spiral in the nmos cell: leads on TopMetal1 (ind_0n3's one-turn
spiral has them on TopMetal2, through TopVia2 pads)."""
NMOS_PINS = ("OUT", "G", "VSS")


def nmos_spiral_cell(name: str = "ind_nmos") -> Cell:
    """Four nmos fingers (and two dummies) whose drain X runs up on Metal2 and through a via
    stack into the LA stub of a spiral; LB is the pin OUT, the spiral's substrate VSS (the
    array's ring, tied to its source)."""
    cell = Cell(name)
    m = nmos_array("M", 4, 1.0, 0.13, s_side="bottom", s_to_ring=True, d_side="top")
    pins = {p.name: p.box for p in m.pins}
    cell.merge(m, rename={"D": "X", "G": "G", "S": "VSS", "B": "VSS"})
    params = inductor_params(name, *NMOS_SPIRAL)
    la_rel, _lb, _metal, _marker = pcells.inductor_leads(params)
    d = pins["D"]
    placed = place_inductor(cell, "L1", params, "X", "OUT", "VSS",
                            pdk.snap(d.cx - la_rel.cx), pdk.snap(d.cy + 12.0 + STUB_UM))
    la = placed.la
    router.wire(cell, "Metal2", d.cx, d.cy, la.cx, la.cy, 1.0, "X")
    router.via_stack(cell, la.cx, la.cy, "Metal2", "TopMetal1", "X", la.w, la.h)
    cell.add_pin("OUT", "TopMetal1", placed.lb)
    cell.add_pin("G", "Metal2", pins["G"])
    cell.add_pin("VSS", "Metal2", pins["S"])
    router.check_shorts(cell)
    return cell


def _itf_rpsq(metal: str) -> float:
    """Sheet resistance of ``metal`` read here from the kit's typical ITF (RPSQ), ohm/square."""
    text = (pdk.tech_dir() / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    m = re.search(rf"^\s*CONDUCTOR\s+{metal}\s*\{{[^}}]*\bRPSQ=([\d.eE+-]+)", text, re.M)
    assert m, metal
    return float(m.group(1))


def _layout(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _region(ly: kdb.Layout, top: kdb.Cell, key: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(*key)
    return kdb.Region() if li is None else kdb.Region(top.shapes(li))


# ---------------------------------------------------------------- cells, emitted once


@pytest.fixture(scope="module")
def ind(tmp_path_factory):
    """ind_0n3: (cell, gds, spice)."""
    cell = inductor_cell("ind_0n3", *INDUCTOR_SIZES["ind_0n3"])
    gds, spice = emit(cell, tmp_path_factory.mktemp("ind_0n3"))
    return cell, gds, spice


@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    """The nmos cell: (cell, gds, spice)."""
    cell = nmos_spiral_cell()
    gds, spice = emit(cell, tmp_path_factory.mktemp("ind_nmos"))
    return cell, gds, spice


# ---------------------------------------------------------------- without kpex


def test_schematic_reader(nmos, tmp_path):
    cell, _gds, spice = nmos
    sch = stitch.read_schematic(spice, cell.name)
    assert sch.pins == NMOS_PINS
    models = [d.model for d in sch.devices]
    assert models.count(pdk.NMOS) == 6 and models.count(pdk.INDUCTOR) == 1
    (ind_line,) = [d for d in sch.devices if d.model == pdk.INDUCTOR]
    assert ind_line.nets == ("X", "OUT", "VSS")
    assert sch.nets() == {"X", "OUT", "G", "VSS"}
    bad = tmp_path / "bad.spice"
    bad.write_text(spice.read_text().replace(" inductor ", " inductor3 "))
    with pytest.raises(StitchError, match="not a device line"):
        stitch.read_schematic(bad, cell.name)
    with pytest.raises(StitchError, match="no complete .subckt nosuch"):
        stitch.read_schematic(spice, "nosuch")
    with pytest.raises(StitchError, match="not found"):
        stitch.read_schematic(tmp_path / "missing.spice", cell.name)


def test_cut_view_deletes_the_spiral_and_keeps_the_rest(ind, tmp_path):
    """In the cut view of ind_0n3: no shape or text of the PCell's marker, pin, text, PWell
    block, NoRCX or no-fill layers; no TopMetal1, TopMetal2 or TopVia2 inside the IND octagon;
    every layer the PCell does not draw (the substrate tie) unchanged; each stub's top at the
    cut (1 um below the PCell's origin), LA and LB still pins."""
    cell, gds, _ = ind
    view = stitch.write_cut_view(cell, gds, tmp_path / "cut.gds")
    assert view.labels_added == ()
    (sp,) = view.spirals
    assert sp.nets == ("LA", "LB", "SUB")
    before, b_top = _layout(gds)
    after, a_top = _layout(view.gds)
    marker = _region(before, b_top, pdk.INDUCTOR_LAYERS["IND"])
    assert not marker.is_empty()
    dev = next(d for d in cell.devices if d.model == pdk.INDUCTOR)
    conductors = {pdk.layer(n) for n in stitch.CONDUCTORS}
    for key, (reg, texts) in stitch._drawing_at(dev).items():
        if key in conductors:
            continue
        assert (_region(after, a_top, key) & reg).is_empty(), key
        li = after.find_layer(*key)
        left = set() if li is None else {(s.text_string, s.text.x, s.text.y)
                                         for s in a_top.shapes(li).each(kdb.Shapes.STexts)}
        assert not left & set(texts), key
    for key in (pdk.INDUCTOR_LAYERS["IND"], pdk.INDUCTOR_LAYERS["IND.pin"],
                pdk.INDUCTOR_LAYERS["IND.text"], pdk.INDUCTOR_LAYERS["PWell.block"],
                pdk.INDUCTOR_LAYERS["NoRCX"]):
        li = after.find_layer(*key)
        assert li is None or a_top.shapes(li).is_empty(), key
    texts = [s.text_string for li in after.layer_indexes() for s in a_top.shapes(li).each()
             if s.is_text()]
    assert pdk.INDUCTOR_PCELL not in texts
    assert all(after.get_info(li).datatype != 23 or a_top.shapes(li).is_empty()
               for li in after.layer_indexes())
    for name in stitch.CONDUCTORS:
        assert (_region(after, a_top, pdk.layer(name)) & marker).is_empty(), name
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        key = pdk.layer(name)
        assert (_region(after, a_top, key) ^ _region(before, b_top, key)).is_empty(), name
    for term in sp.terminals:
        strip = stitch._strip(after, a_top, term)
        assert strip is not None
        assert strip.bbox().top == pdk.to_dbu(term.y) == pdk.to_dbu(dev.y - 1.0)
        assert strip.bbox().width() == pdk.to_dbu(term.width)
    pin_texts = {s.text_string for s in a_top.shapes(after.find_layer(126, 25)).each()}
    assert {"LA", "LB"} <= pin_texts


def test_cut_view_labels_an_unnamed_terminal_net(nmos, tmp_path):
    """X (the drain, LA's net) has no text in the nmos cell: the cut view writes one on the LA
    stub; OUT is a pin and gets none."""
    cell, gds, _ = nmos
    view = stitch.write_cut_view(cell, gds, tmp_path / "cut.gds")
    assert view.labels_added == ("X",)
    ly, top = _layout(view.gds)
    (x_text,) = [s.text for s in top.shapes(ly.find_layer(126, 25)).each() if s.text_string == "X"]
    strip = stitch._strip(ly, top, view.spirals[0].terminals[0])
    assert strip.bbox().contains(kdb.Point(x_text.x, x_text.y))


def test_cut_view_refuses_a_layout_without_the_spiral(ind, tmp_path):
    cell, gds, _ = ind
    ly, top = _layout(gds)
    top.shapes(ly.find_layer(*pdk.layer("TopMetal2"))).clear()
    bad = tmp_path / "no_tm2.gds"
    ly.write(str(bad))
    with pytest.raises(StitchError, match=r"does not hold the drawing of L1 on layer 134/0"):
        stitch.write_cut_view(cell, bad, tmp_path / "cut.gds")
    with pytest.raises(StitchError, match="not found"):
        stitch.write_cut_view(cell, tmp_path / "missing.gds", tmp_path / "cut2.gds")


def test_lead_is_squares_times_the_itf_sheet():
    """A 3 um strip, 2 um wide, on each lead metal: 1.5 squares of the ITF's RPSQ."""
    for metal in ("TopMetal1", "TopMetal2"):
        lead = stitch.Lead("L1", "LA", "A", "A", metal, 3.0, 2.0)
        assert lead.squares == pytest.approx(1.5)
        assert lead.ohm == pytest.approx(1.5 * _itf_rpsq(metal), rel=1e-12)


def _node(name: str, y: float) -> stitch.Node:
    return stitch.Node(name, "A", "TopMetal1", kdb.DBox(0, y - 0.1, 1, y + 0.1))


@pytest.mark.parametrize("order", [1, -1])
def test_the_node_nearest_the_cut_is_taken(order):
    """Of two nodes on a stub, 2 um and 1 um from the cut (in either order), the model goes on
    the nearer one and the lead is 1 um; a node the netlist does not hold is passed over."""
    term = stitch.Terminal("LA", "A", "TopMetal1", 2.0, 0.0, 2.0, 0.0)
    sp = stitch.CutSpiral("L1", {}, ("A", "B", "S"), (term, term))
    found = [(2.0, _node("A.$1.TopMetal1", -2.0)), (1.0, _node("A.$2.TopMetal1", -1.0)),
             (0.5, _node("A.$3.TopMetal1", -0.5))][::order]
    held = {"A.$1.TopMetal1": "A.$1.TopMetal1", "A.$2.TopMetal1": "A.$2.TopMetal1"}
    lead = stitch._lead(sp, term, found, held, {"A", "B"})
    assert (lead.node, lead.length_um) == ("A.$2.TopMetal1", 1.0)
    with pytest.raises(StitchError, match="net A of L1.LA is not in the extracted netlist: vanished"):
        stitch._lead(sp, term, found, {}, {"B"})


MODEL_TEXT = """.subckt top A B
XL1 A B lmodel
.ends top
.subckt lmodel P Q
R0 P n 0.5
LS n Q {l}
.ends lmodel
"""


def test_netlist_prep_takes_a_plain_l_in_a_model_only():
    """The simulation netlist takes a plain L inside a model subcircuit (the stitched spiral),
    not in the DUT's own subcircuit, and not one of 0 H; the DUT's ports are asked for."""
    ok = prepare_text(MODEL_TEXT.format(l="1n"), "top", ports=("A", "B"))
    assert ok.plain_l == 1 and ok.ports == ["A", "B"]
    with pytest.raises(NetlistError, match="not positive"):
        prepare_text(MODEL_TEXT.format(l="0"), "top", ports=("A", "B"))
    with pytest.raises(NetlistError, match="a plain L is taken only inside a model"):
        prepare_text(MODEL_TEXT.format(l="1n").replace("XL1 A B lmodel", "L9 A B 1n"), "top",
                     ports=("A", "B"))
    with pytest.raises(NetlistError, match=r"ports \['A', 'B'\] are not \['A', 'C'\]"):
        prepare_text(MODEL_TEXT.format(l="1n"), "top", ports=("A", "C"))


def test_garbled_or_missing_report_fails(tmp_path):
    with pytest.raises(StitchError, match="not found"):
        stitch.read_nodes(tmp_path / "none.rdb")
    bad = tmp_path / "bad.rdb"
    bad.write_text("<report-database>\n<categories>\n")
    with pytest.raises(StitchError):
        stitch.read_nodes(bad)
    with pytest.raises(StitchError, match="expected one kpex report"):
        stitch.report_path(tmp_path, "ind_0n3")


# ---------------------------------------------------------------- with kpex


@pytest.fixture(scope="module")
def ind_run(ind, tmp_path_factory):
    cell, gds, spice = ind
    run = tmp_path_factory.mktemp("stitch_ind") / "run"
    return stitch.extract_stitched(cell, gds, spice, run, threads=2)


@pytest.fixture(scope="module")
def nmos_run(nmos, tmp_path_factory):
    cell, gds, spice = nmos
    run = tmp_path_factory.mktemp("stitch_nmos") / "run"
    return stitch.extract_stitched(cell, gds, spice, run, threads=2)


def _run_dir(result: stitch.Stitched) -> Path:
    return result.path.parent


def _cut(result: stitch.Stitched, cell: Cell) -> stitch.CutView:
    return stitch.CutView(_run_dir(result) / f"{cell.name}_cut.gds", cell.name,
                          tuple(stitch.cut_spirals(cell)), ())


def _landings(cell: Cell, term: stitch.Terminal) -> set[float]:
    """Distances (um) from the cut down to each place on ``term``'s stub where something meets
    it in the cell's drawing: the centre of each TopVia1 or TopVia2 cut and of each pin of its
    net within the stub's x-span below the cut."""
    boxes = [s.box for s in cell.shapes if s.net == term.net and s.layer in ("TopVia1", "TopVia2")]
    boxes += [p.box for p in cell.pins if p.name == term.net]
    return {round(term.y - b.cy, 6) for b in boxes
            if term.x0 <= b.cx <= term.x1 and b.cy < term.y}


def _check_leads(result: stitch.Stitched, cell: Cell) -> None:
    """Each lead: it starts at a place where a via cut or the pin of its net meets the stub in
    the cell's drawing (within 1 nm; a factor 2 on the length lands on none), on the stub, and
    its resistance is the strip's squares times the ITF's RPSQ of its metal."""
    ly, top = _layout(_run_dir(result) / f"{cell.name}_cut.gds")
    (sp,) = result.spirals
    (cs,) = stitch.cut_spirals(cell)
    for lead, term in zip(sp.leads, cs.terminals):
        strip = stitch._strip(ly, top, term)
        stub_len = term.y - strip.bbox().bottom * pdk.DBU_UM
        assert 0.0 <= lead.length_um <= stub_len + 1e-9, (lead, stub_len)
        landings = _landings(cell, term)
        assert min(abs(lead.length_um - x) for x in landings) < 1e-3, (lead, sorted(landings))
        for wrong in (2 * lead.length_um, lead.length_um / 2):
            assert min(abs(wrong - x) for x in landings) > 1e-3, (wrong, sorted(landings))
        assert lead.width_um == pytest.approx(term.width)
        hand = lead.length_um / term.width * _itf_rpsq(term.metal)
        assert lead.ohm == pytest.approx(hand, rel=1e-9)
        print(f"{sp.name}.{lead.terminal} on {lead.node}: {lead.length_um:.3f} um of "
              f"{lead.metal}, {lead.width_um:g} um wide, {lead.squares:.3f} sq, "
              f"{lead.ohm * 1e3:.3f} mohm")


@pytest.mark.flow
def test_lone_spiral_terminals_are_distinct_nets(ind, ind_run):
    """ind_0n3: LA and LB are two nets (and ports) of kpex's netlist of the cut view; the model
    sits between them (through the two leads) with its substrate port on SUB; the stitched
    netlist holds the schematic's nets and its one device."""
    cell, _gds, _spice = ind
    ext = ind_run.extracted
    assert {"LA", "LB", "SUB"} <= set(ext.ports)
    assert {"LA", "LB"} <= ext.nets() and "LA" != "LB"
    (sp,) = ind_run.spirals
    assert [pex.net_of_node(lead.node) for lead in sp.leads] == ["LA", "LB"]
    assert sp.sub_node == "SUB"
    assert ind_run.nets == {"LA", "LB", "SUB"}
    assert ind_run.devices == {pdk.INDUCTOR: 1}
    lines = ind_run.text.splitlines()
    (inst,) = [ln for ln in lines if ln.startswith("XL1 ")]
    assert inst.split() == ["XL1", "L1.LA.cut", "L1.LB.cut", "SUB", sp.subckt]
    for lead in sp.leads:
        assert f"RLEAD_L1_{lead.terminal} {lead.node} L1.{lead.terminal}.cut {lead.ohm:.9g}" in lines
    assert f".subckt {sp.subckt} LA LB SUB" in lines
    assert f".subckt ind_0n3 {' '.join(PINS)}" in lines
    _check_leads(ind_run, cell)


def _ngspice_dc_ohm(text: str, cell: str, pins: tuple[str, ...], a: str, b: str,
                    ground: tuple[str, ...], folder: Path) -> float:
    """Resistance between pins a and b of the stitched netlist by ngspice: the netlist made a
    simulation netlist (netlist_prep), 1 A into a, b and ``ground`` at 0 V, .op."""
    prepared = prepare_text(text, cell, ports=pins)
    exe = shutil.which("ngspice")
    assert exe, "ngspice not on PATH"
    nodes = {p: ("0" if p == b or p in ground else p.lower()) for p in pins}
    deck = [f"* DC resistance {a}-{b} of the stitched {cell}", prepared.text,
            f"X1 {' '.join(nodes[p] for p in prepared.ports)} {cell}",
            f"I1 0 {nodes[a]} 1", ".control", "set num_threads=1", "op", "set numdgt=12",
            f"print v({nodes[a]})", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dc.cir"
    path.write_text("\n".join(deck) + "\n")
    proc = subprocess.run([exe, "-b", str(path)], cwd=folder, capture_output=True, text=True)
    m = re.search(rf"^v\({nodes[a]}\) = (\S+)$", proc.stdout, re.MULTILINE)
    assert proc.returncode == 0 and m, proc.stdout + proc.stderr
    return float(m.group(1))


@pytest.mark.flow
def test_stitched_lone_spiral_dc_resistance_by_ngspice(ind_run, tmp_path):
    """1 A into LA of the stitched ind_0n3, LB and SUB at 0 V: ngspice's V(LA) is kpex's
    resistance from pin LA to the LA lead's node, the LA lead, the model's R_dc, the LB lead
    and kpex's resistance from the LB lead's node to pin LB (within 1e-6); without the leads
    it would be low by their sum."""
    (sp,) = ind_run.spirals
    ext = ind_run.extracted
    kpex_part = 0.0
    for lead in sp.leads:
        net = pex.net_of_node(lead.node)
        resistors = [r for r in ext.resistors if pex.net_of_node(r.a) == net]
        kpex_part += pex.effective_resistance(resistors, net, [lead.node])[lead.node]
    leads = sum(lead.ohm for lead in sp.leads)
    expected = kpex_part + leads + sp.model.r_dc
    got = _ngspice_dc_ohm(ind_run.text, "ind_0n3", PINS, "LA", "LB", ("SUB",), tmp_path)
    print(f"R(LA-LB): ngspice {got:.6f} ohm = kpex {kpex_part:.6f} + leads {leads:.6f} + "
          f"model R_dc {sp.model.r_dc:.6f}")
    assert got == pytest.approx(expected, rel=1e-6)
    assert got - (expected - leads) > 0.5 * leads > 0


@pytest.mark.flow
def test_spiral_in_an_nmos_cell(nmos, nmos_run, tmp_path):
    """The nmos cell passes the kit's LVS; stitched, it holds the six nmos and the spiral, the
    nets G, OUT, VSS and X; LA's model port is on X's TopMetal1 (the via stack's landing on
    the stub), LB's on the pin node OUT, the substrate port on VSS."""
    cell, gds, spice = nmos
    lvs = run_lvs_wrapped(gds, spice, cell.name, list(NMOS_PINS), tmp_path / "lvs")
    assert lvs.match, lvs.details
    assert nmos_run.devices == {pdk.NMOS: 6, pdk.INDUCTOR: 1}
    assert nmos_run.nets == {"G", "OUT", "VSS", "X"}
    (sp,) = nmos_run.spirals
    la, lb = sp.leads
    assert re.fullmatch(r"X\.\$\d+\.TopMetal1", la.node), la.node
    assert lb.node == "OUT"
    assert sp.sub_node == "VSS"
    _check_leads(nmos_run, cell)
    prepared = prepare_text(nmos_run.text, cell.name, ports=NMOS_PINS)
    assert prepared.devices == {pdk.NMOS: 6}
    assert prepared.plain_l == sp.model.subckt("m").count("\nL")


# ---------------------------------------------------------------- planted faults


def _patched_cut(result: stitch.Stitched, cell: Cell, tmp_path: Path, patch) -> stitch.CutView:
    """A copy of the run's cut view with ``patch(layout, top, cut_spiral)`` applied."""
    cut = _cut(result, cell)
    ly, top = _layout(cut.gds)
    patch(ly, top, cut.spirals[0])
    out = tmp_path / cut.gds.name
    ly.write(str(out))
    return stitch.CutView(out, cut.topcell, cut.spirals, ())


def _restitch(result: stitch.Stitched, cut: stitch.CutView, tmp_path: Path,
              spice: Path, netlist: Path | None = None) -> stitch.Stitched:
    """stitch() on ``cut``: kpex run anew when the cut view changed, else on ``netlist``."""
    if netlist is None:
        run = stitch.run_cut_pex(cut, tmp_path / "pex", threads=2)
        return stitch.stitch(cut, run.netlist, stitch.report_path(tmp_path / "pex", cut.topcell),
                             spice)
    return stitch.stitch(cut, netlist, stitch.report_path(_run_dir(result) / "pex", cut.topcell),
                         spice)


@pytest.mark.flow
def test_bridge_between_the_leads_is_a_short(ind, ind_run, tmp_path):
    """A TopMetal1 bar joining the LA and LB lead ends in a copy of the cut view: both stubs
    on one net, StitchError 'shorted'."""
    cell, _gds, spice = ind

    def bridge(ly, top, sp):
        a, b = sp.terminals
        y = pdk.to_dbu(a.y - 1.0)
        top.shapes(ly.layer(*pdk.layer("TopMetal1"))).insert(
            kdb.Box(pdk.to_dbu(a.x0), y - 1000, pdk.to_dbu(b.x1), y))
    cut = _patched_cut(ind_run, cell, tmp_path, bridge)
    with pytest.raises(StitchError, match=r"L1: terminals LA and LB are one net \(LA\|LB\) "
                                          r"in the cut view: shorted"):
        _restitch(ind_run, cut, tmp_path, spice)


@pytest.mark.flow
def test_bar_short_of_the_other_lead_is_no_short(ind, ind_run, tmp_path):
    """The same bar stopping a TopMetal1 space (TM1_b) short of the LB lead: no short; the
    stitched netlist comes out with LA and LB apart."""
    cell, _gds, spice = ind
    gap = pdk.metal_rules("TopMetal1")["space"]

    def bar(ly, top, sp):
        a, b = sp.terminals
        y = pdk.to_dbu(a.y - 1.0)
        top.shapes(ly.layer(*pdk.layer("TopMetal1"))).insert(
            kdb.Box(pdk.to_dbu(a.x0), y - 1000, pdk.to_dbu(b.x0 - gap), y))
    cut = _patched_cut(ind_run, cell, tmp_path, bar)
    result = _restitch(ind_run, cut, tmp_path, spice)
    assert [lead.net for lead in result.spirals[0].leads] == ["LA", "LB"]


@pytest.mark.flow
def test_terminal_cut_off_by_its_vias_is_floating(nmos, nmos_run, tmp_path):
    """The TopVia1 cuts under the LA stub removed in a copy of the nmos cell's cut view: the
    stub (labelled X) reaches no device: StitchError naming L1.LA and X."""
    cell, _gds, spice = nmos

    def no_vias(ly, top, sp):
        term = sp.terminals[0]
        li = ly.find_layer(*pdk.layer("TopVia1"))
        area = kdb.Region(kdb.Box(pdk.to_dbu(term.x0), pdk.to_dbu(term.y - 20.0),
                                  pdk.to_dbu(term.x1), pdk.to_dbu(term.y)))
        gone = kdb.Region(top.shapes(li)) & area
        assert not gone.is_empty()
        kept = kdb.Region(top.shapes(li)) - area
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    cut = _patched_cut(nmos_run, cell, tmp_path, no_vias)
    with pytest.raises(StitchError, match=r"L1\.LA.*\bX\b.*floating"):
        _restitch(nmos_run, cut, tmp_path, spice)


@pytest.mark.flow
def test_lead_missing_at_the_cut_is_floating(ind, ind_run, tmp_path):
    """The last 0.5 um of the LA lead below the cut removed in a copy of ind_0n3's cut view
    (kpex's netlist and report of the unpatched view): nothing of the lead reaches the cut."""
    cell, _gds, spice = ind

    def notch(ly, top, sp):
        term = sp.terminals[0]
        li = ly.find_layer(*pdk.layer(term.metal))
        gap = kdb.Region(kdb.Box(pdk.to_dbu(term.x0), pdk.to_dbu(term.y - 0.5),
                                 pdk.to_dbu(term.x1), pdk.to_dbu(term.y)))
        kept = kdb.Region(top.shapes(li)) - gap
        top.shapes(li).clear()
        top.shapes(li).insert(kept)
    cut = _patched_cut(ind_run, cell, tmp_path, notch)
    with pytest.raises(StitchError, match=r"L1\.LA \(net LA\): nothing of its TopMetal2 lead is "
                                          r"left at the cut .*floating"):
        _restitch(ind_run, cut, tmp_path, spice, ind_run.extracted.path)


def _without_cards(netlist: Path, out: Path, drop, header=None) -> Path:
    """A copy of a kpex netlist without the cards (continuations joined) ``drop(card)`` picks,
    its .SUBCKT line changed by ``header``."""
    cards: list[list[str]] = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1].append(line)
        else:
            cards.append([line])
    kept = []
    for card in cards:
        text = " ".join(card)
        if not text.strip():
            continue
        if text.upper().startswith(".SUBCKT") and header is not None:
            kept.append(header(text))
        elif not drop(text):
            kept.extend(card)
    out.write_text("\n".join(kept) + "\n")
    return out


def _names_net(text: str, net: str) -> bool:
    return any(pex.net_of_node(tok) == net for tok in text.split()[1:])


@pytest.mark.flow
def test_garbled_or_missing_kpex_netlist_fails(ind, ind_run, tmp_path):
    """A line of kpex's netlist garbled, or the netlist missing: PexError, never a stitch."""
    cell, _gds, spice = ind
    text = ind_run.extracted.path.read_text()
    bad = tmp_path / "garbled.spice"
    bad.write_text(text.replace("Cext_1 ", "Qext_1 ", 1))
    assert bad.read_text() != text
    with pytest.raises(pex.PexError, match="cannot read this line"):
        _restitch(ind_run, _cut(ind_run, cell), tmp_path, spice, bad)
    with pytest.raises(pex.PexError, match="not found"):
        _restitch(ind_run, _cut(ind_run, cell), tmp_path, spice, tmp_path / "none.spice")


@pytest.mark.flow
def test_vanished_net_fails(nmos, nmos_run, tmp_path):
    """Net G taken out of a copy of kpex's netlist (port, devices, R and C): StitchError naming
    G as vanished."""
    cell, _gds, spice = nmos
    bad = _without_cards(nmos_run.extracted.path, tmp_path / "no_g.spice",
                         lambda t: _names_net(t, "G") and not t.startswith(".SUBCKT"),
                         lambda h: " ".join(tok for tok in h.split() if tok != "G"))
    with pytest.raises(StitchError, match=r"net\(s\) G of the schematic are not in the "
                                          r"extracted netlist .*: vanished"):
        _restitch(nmos_run, _cut(nmos_run, cell), tmp_path, spice, bad)


@pytest.mark.flow
def test_vanished_terminal_net_fails(ind, ind_run, tmp_path):
    """LB taken out of a copy of ind_0n3's kpex netlist (a stub net that reaches no device,
    as kpex can drop one): StitchError naming LB and L1.LB."""
    cell, _gds, spice = ind
    bad = _without_cards(ind_run.extracted.path, tmp_path / "no_lb.spice",
                         lambda t: _names_net(t, "LB"),
                         lambda h: " ".join(tok for tok in h.split() if tok != "LB"))
    with pytest.raises(StitchError, match=r"net LB of L1\.LB is not in the extracted netlist: "
                                          r"vanished"):
        _restitch(ind_run, _cut(ind_run, cell), tmp_path, spice, bad)


@pytest.mark.flow
def test_vanished_device_fails(nmos, nmos_run, tmp_path):
    """One nmos line (with its continuation) taken out of a copy of kpex's netlist: StitchError
    naming the four active fingers of the schematic against three extracted."""
    cell, _gds, spice = nmos
    (victim,) = [d.name for d in nmos_run.extracted.devices
                 if pex.net_of_node(d.nodes[1]) == "G"][:1]
    bad = _without_cards(nmos_run.extracted.path, tmp_path / "no_dev.spice",
                         lambda t: t.split()[:1] == [victim])
    with pytest.raises(StitchError, match=r"sg13_lv_nmos .*schematic 4 \(M_1, M_2, M_3, M_4\), "
                                          r"extracted 3"):
        _restitch(nmos_run, _cut(nmos_run, cell), tmp_path, spice, bad)


@pytest.mark.flow
def test_unnamed_net_counts_on_each_side(nmos, nmos_run, tmp_path):
    """A drain node of one nmos renamed to an unnamed net in a copy of kpex's netlist (a split
    net): one unnamed net extracted, none in the schematic. A device on a net Q no text names,
    added to a copy of the schematic: one unnamed schematic net, none extracted. Both fail."""
    cell, _gds, spice = nmos
    dev = next(d for d in nmos_run.extracted.devices if d.name == "X$6")
    drain = dev.nodes[0]
    text = nmos_run.extracted.path.read_text()
    split = tmp_path / "split.spice"
    split.write_text(text.replace(f"X$6 {drain} ", "X$6 \\$I99 ", 1))
    assert split.read_text() != text
    with pytest.raises(StitchError, match=r"schematic has 0 net\(s\) no text names .* extracted "
                                          r"netlist 1 \(\$I99\)"):
        _restitch(nmos_run, _cut(nmos_run, cell), tmp_path, spice, split)
    extra = tmp_path / "extra.spice"
    extra.write_text(spice.read_text().replace(
        ".ends", "M_9 Q G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends", 1))
    with pytest.raises(StitchError, match=r"schematic has 1 net\(s\) no text names in the cut "
                                          r"view \(Q\), the extracted netlist 0"):
        _restitch(nmos_run, _cut(nmos_run, cell), tmp_path, extra, nmos_run.extracted.path)
