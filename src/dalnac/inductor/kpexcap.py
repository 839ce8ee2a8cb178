"""Capacitances of an inductor2 spiral extracted by kpex on a cut copy: a check of the spiral
model's capacitances by another tool.

The copy keeps only the spiral's conductors (TopMetal2, TopMetal1, TopVia2 drawing layers); the
IND marker, PWell block, no-fill and NoRCX layers, the 'inductor2' text and the pins are
deleted (kpex stops on an inductor device and its LVS deck drops TopMetal1/TopMetal2 inside an
IND marker). The conduction path is then cut once per turn by a strip ``CUT_UM`` wide, and each
piece gets a label T1..Tn (T1 holds lead LA, Tn lead LB) on the TopMetal2 text layer (134/25,
the layer kpex's ihp-sg13g2 LVS deck reads TopMetal2 labels from: ``labels(134, 25)`` connected
to TopMetal2). kpex --mode CC then gives one node per piece: the coupling between pieces (the
turn-to-turn capacitance, TopMetal1 underpass overlaps included) and each piece's capacitance
to the substrate ('sub!', an ideal ground in kpex).

Where the cut goes (traced on the PCell's polygons with klayout.db for nr_r = 1..6): inductor2
is drawn symmetric about the vertical axis between its leads; the path runs up one side of a
ring, changes ring at the top (a TopMetal2 jog or a TopMetal1 underpass), comes down the other
side, and passes to the next ring at the bottom on the same axis (jog, underpass, or, on the
outermost ring, the ring's own bottom side). A strip along the axis from the bottom of the
spiral to its centre therefore meets the path exactly nr_r - 1 times, once per turn, and
leaves nr_r pieces, each one revolution of the path. The strip crosses no TopVia2. A one-turn
spiral has nothing on the axis below its centre (the gap between its leads) and is not cut.

What kpex 0.6.12 computes on such a copy (read in klayout_pex/rcx25/c/overlap_extractor.py,
sidewall_and_fringe_extractor.py, tech_info.py and its ihp-sg13g2 tech file, the values of the
kit's magic extraction deck; checked on two parallel lines in tests/test_kpexcap.py):
  plate to substrate: drawn area x C_area (TopMetal2 3.233, TopMetal1 5.649 aF/um^2), TopMetal2
  only where no TopMetal1 (of any net) lies under it; the substrate is the cell's box grown by
  the 8 um side halo.
  fringe to substrate per edge: F (TopMetal2 31.175, TopMetal1 37.383 aF/um) x
  atan(a x) / atan(a 8 um), a = 0.02 C_area per um, x the distance to the nearest metal on the
  same layer (any net) facing the edge, 8 um when there is none; metal on a layer in between
  (TopMetal1 under a TopMetal2 edge) shields it as well.
  sidewall between two nets on one layer, per facing edge: C_sw L / (s + offset) / 4 (TopMetal2
  227.323 aF/um and 1.893 um, TopMetal1 162.172 aF/um and 0.343 um), only to the nearest polygon
  and only within the halo: a pair gets C_sw L / (s + offset) / 2, half the kit's coefficient.
  TopMetal2 over TopMetal1 of another net: area x 12.965 aF/um^2, plus the fringe of each
  layer's edges to the other (44.735 and 33.071 aF/um, same atan law).

This module shares no code, formula or geometry reader with dalnac.inductor.model, .path,
.geometry, .partial, .squares or .sizing. Lengths in um, areas in um^2, capacitances in F,
times in s.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from dalnac import pdk
from dalnac.layout import pcell_gds
from dalnac.signoff import pex

CUT_UM = 2.0
"""Width of each cut strip, um: the TopMetal2 space rule TM2.b (2.0 um) and more than the
TopMetal1 space rule TM1.b (1.64 um), so the gap the cut leaves is one a layout could hold."""

CONDUCTORS = ("TopMetal2", "TopMetal1", "TopVia2")
"""The spiral's drawing layers the cut copy keeps."""

LABEL_LAYER = (pdk.layer("TopMetal2")[0], pdk.TEXT_DATATYPE)
"""(layer, datatype) of the net labels: TopMetal2 text, 134/25."""

TOP_CELL = "spiral_cut"
"""Name of the cut copy's top cell."""

PIECE_PREFIX = "T"


class KpexCapError(pex.PexError):
    """The cut copy is not what it must be (wrong piece count, a missing lead or layer) or the
    extracted netlist lacks a piece or holds anything but capacitors between pieces and the
    substrate."""


@dataclass(frozen=True)
class Piece:
    """One piece of the cut spiral: its label, the lead it holds ('LA', 'LB', 'LA+LB' for an
    uncut one-turn spiral, '' for none), where the label sits (um), its drawn TopMetal2 and
    TopMetal1 areas (um^2), its TopVia2 count and bounding box (x0, y0, x1, y1) in um."""

    name: str
    lead: str
    label_um: tuple[float, float]
    tm2_area_um2: float
    tm1_area_um2: float
    vias: int
    bbox_um: tuple[float, float, float, float]


@dataclass(frozen=True)
class CutCopy:
    """A cut copy written to ``gds`` (top cell ``cell``): its pieces in path order (T1 holds LA),
    the cut strips (x0, y0, x1, y1) in um, their width (um), nr_r, the PCell parameters when
    the copy was made from them (else None); the drawn areas (um^2) of the copy (TopMetal2,
    TopMetal1, TopMetal2 over TopMetal1 of any nets) and of the metal the strips took out of
    the spiral (TopMetal2, TopMetal1, and where both overlapped); ``cut_faces_um``: per
    crossing a strip cut, its layer and the length (um) over which its two cut ends face each
    other across the strip."""

    gds: Path
    cell: str
    pieces: tuple[Piece, ...]
    cuts_um: tuple[tuple[float, float, float, float], ...]
    cut_width_um: float
    nr_r: int
    params: dict | None
    tm2_area_um2: float
    tm1_area_um2: float
    tm2_over_tm1_um2: float
    removed_tm2_um2: float
    removed_tm1_um2: float
    removed_overlap_um2: float
    cut_faces_um: tuple[tuple[str, float], ...] = ()

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.pieces)


@dataclass(frozen=True)
class SpiralCaps:
    """kpex CC capacitances of a cut copy, F: per piece to the substrate, per pair of pieces
    (sorted names) their coupling, the totals of both, kpex's wall time (s), the run folder and
    netlist, and the cut copy extracted."""

    to_substrate_f: dict[str, float]
    coupling_f: dict[tuple[str, str], float]
    coupling_total_f: float
    substrate_total_f: float
    seconds: float
    run_dir: Path
    netlist: Path
    cut: CutCopy = field(repr=False)


# ---------------------------------------------------------------- the spiral and its copy


def spiral_params(w_um: float, s_um: float, d_um: float, nr_r: int) -> dict:
    """inductor2 PCell parameters for width, spacing, inner diameter (um) and turns."""
    if isinstance(nr_r, bool) or not isinstance(nr_r, int) or nr_r < 1:
        raise KpexCapError(f"nr_r={nr_r!r}: a whole number of turns >= 1")
    return {"w": f"{w_um:g}u", "s": f"{s_um:g}u", "d": f"{d_um:g}u", "nr_r": nr_r}


def _um(v: int) -> float:
    return round(v * pdk.DBU_UM, 6)


def _pcell_layout(params: dict) -> tuple[kdb.Layout, kdb.Cell]:
    return pcell_gds.flat_layout(pdk.INDUCTOR_PCELL, params, TOP_CELL)


def _copy_layout(out_dir: Path) -> tuple[kdb.Layout, kdb.Cell]:
    """A new layout in the kit's units and technology with an empty top cell TOP_CELL, its
    folder ``out_dir`` made."""
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = pdk.DBU_UM
    ly.technology_name = pdk.TECH_NAME
    return ly, ly.create_cell(TOP_CELL)


def _read_cell(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise KpexCapError(f"layout not found: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise KpexCapError(f"cell {cell!r} not in {gds}")
    if abs(ly.dbu - pdk.DBU_UM) > 1e-12:
        raise KpexCapError(f"{gds}: database unit {ly.dbu} um, not {pdk.DBU_UM}")
    top.flatten(-1, True)
    return ly, top


def _region(ly: kdb.Layout, cell: kdb.Cell, key: tuple[int, int]) -> kdb.Region:
    li = ly.find_layer(*key)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.shapes(li)).merged()


def _lead_texts(ly: kdb.Layout, cell: kdb.Cell, clip: kdb.Box | None) -> dict[str, kdb.Point]:
    """The inductor2 terminal texts (LA, LB on the IND text layer) inside ``clip``."""
    li = ly.find_layer(*pdk.INDUCTOR_LAYERS["IND.text"])
    found: dict[str, list[kdb.Point]] = {t: [] for t in pdk.INDUCTOR_TERMINALS}
    if li is not None:
        for s in cell.shapes(li).each(kdb.Shapes.STexts):
            p = s.text.trans.disp
            pt = kdb.Point(p.x, p.y)
            if s.text_string in found and (clip is None or clip.contains(pt)):
                found[s.text_string].append(pt)
    bad = {t: len(v) for t, v in found.items() if len(v) != 1}
    if bad:
        raise KpexCapError(f"the spiral needs one text each of {pdk.INDUCTOR_TERMINALS} on the "
                           f"IND text layer {pdk.INDUCTOR_LAYERS['IND.text']}; found {bad}")
    return {t: v[0] for t, v in found.items()}


@dataclass
class Conductor:
    """One conductor of a spiral copy: its TopMetal2, TopMetal1 and TopVia2 (database units)."""

    tm2: kdb.Region
    tm1: kdb.Region
    via: kdb.Region


def trace_nets(tm2: kdb.Region, tm1: kdb.Region, via: kdb.Region) -> list[Conductor]:
    """The conductors formed by TopMetal2, TopMetal1 and TopVia2 (database units), joined by
    touching shapes on one layer and by each TopVia2 to the TopMetal1 and TopMetal2 it
    overlaps. KpexCapError for a TopVia2 not inside both metals."""
    p2 = [kdb.Region(p) for p in tm2.merged().each()]
    p1 = [kdb.Region(p) for p in tm1.merged().each()]
    vias = [kdb.Region(p) for p in via.merged().each()]
    parent = list(range(len(p2) + len(p1)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    via_owner: list[int] = []
    for k, v in enumerate(vias):
        on2 = [i for i, r in enumerate(p2) if (v - r).is_empty()]
        on1 = [len(p2) + j for j, r in enumerate(p1) if (v - r).is_empty()]
        if len(on2) != 1 or len(on1) != 1:
            box = v.bbox()
            raise KpexCapError(f"TopVia2 at ({_um(box.center().x)}, {_um(box.center().y)}) um "
                               f"is not inside one TopMetal2 and one TopMetal1 shape")
        parent[find(on2[0])] = find(on1[0])
        via_owner.append(on2[0])
    groups: dict[int, Conductor] = {}
    for i in range(len(p2) + len(p1)):
        net = groups.setdefault(find(i), Conductor(kdb.Region(), kdb.Region(), kdb.Region()))
        (net.tm2 if i < len(p2) else net.tm1).insert(p2[i] if i < len(p2) else p1[i - len(p2)])
    for k, owner in enumerate(via_owner):
        groups[find(owner)].via.insert(vias[k])
    return list(groups.values())


def _label_point(tm2: kdb.Region, tm1: kdb.Region) -> kdb.Point:
    """A point inside the piece's TopMetal2 (the centre of its largest trapezoid); TopMetal1
    when it has no TopMetal2."""
    metal = tm2 if not tm2.is_empty() else tm1
    best, best_area = None, -1
    for poly in metal.each():
        for part in poly.decompose_trapezoids():
            a = part.area()
            if a > best_area:
                best, best_area = part, a
    if best is None:
        raise KpexCapError("a piece without metal")
    c = best.bbox().center()
    if not best.inside(c):
        raise KpexCapError(f"label point {c} not inside its piece")
    return kdb.Point(c.x, c.y)


def cut_copy(out_dir: Path, *, params: dict | None = None, gds: Path | None = None,
             cell: str | None = None, region_um: tuple[float, float, float, float] | None = None,
             nr_r: int | None = None, cut_um: float = CUT_UM, cut: bool = True) -> CutCopy:
    """Write the cut copy of a spiral to ``out_dir``/spiral_cut.gds and return it.

    The spiral is the inductor2 PCell with ``params`` (w, s, d as strings like '8u', nr_r), or
    the shapes of ``cell`` of ``gds`` (flattened) inside ``region_um`` (x0, y0, x1, y1 in um,
    the spiral and its lead ends; its texts LA and LB must lie inside) with ``nr_r`` turns.
    The cut strips are ``cut_um`` wide, centred on the axis midway between the LA and LB texts,
    from below the spiral to the centre of its TopMetal2. KpexCapError when the pieces are not
    nr_r conductors in a chain from LA to LB (an open or a short elsewhere changes the count),
    a strip meets a TopVia2, a lead text is missing, or the metal under LA/LB is missing.
    ``cut=False`` writes the same copy uncut, as one piece T1 (kpex's capacitance to the
    substrate of the whole spiral, to weigh what the cuts change)."""
    if (params is None) == (gds is None):
        raise KpexCapError("cut_copy: give either params or gds (with cell, region_um, nr_r)")
    if not (cut_um >= pdk.rule("TM2_b") and cut_um >= pdk.rule("TM1_b")):
        raise KpexCapError(f"cut width {cut_um} um is below the TopMetal2/TopMetal1 space rule")
    if params is not None:
        nr_r = params.get("nr_r")
        ly, top = _pcell_layout(params)
        clip = None
    else:
        if cell is None or region_um is None or nr_r is None:
            raise KpexCapError("cut_copy from a GDS needs cell, region_um and nr_r")
        ly, top = _read_cell(Path(gds), cell)
        x0, y0, x1, y1 = (pdk.to_dbu(v) for v in region_um)
        if not (x1 > x0 and y1 > y0):
            raise KpexCapError(f"region {region_um} um is empty")
        clip = kdb.Box(x0, y0, x1, y1)
    if isinstance(nr_r, bool) or not isinstance(nr_r, int) or nr_r < 1:
        raise KpexCapError(f"nr_r={nr_r!r}: a whole number of turns >= 1")

    leads = _lead_texts(ly, top, clip)
    regions = {}
    for name in CONDUCTORS:
        r = _region(ly, top, pdk.layer(name))
        regions[name] = (r & kdb.Region(clip)) if clip is not None else r
    tm2, tm1, via = regions["TopMetal2"], regions["TopMetal1"], regions["TopVia2"]
    if tm2.is_empty():
        raise KpexCapError("no TopMetal2 in the spiral")

    axis = (leads["LA"].x + leads["LB"].x) // 2
    centre_y = tm2.bbox().center().y
    bottom = min(tm2.bbox().bottom, tm1.bbox().bottom if not tm1.is_empty() else tm2.bbox().bottom)
    half = pdk.to_dbu(cut_um) // 2
    cuts: list[kdb.Box] = []
    if nr_r > 1 and cut:
        cuts.append(kdb.Box(axis - half, bottom - pdk.to_dbu(1.0), axis + half, centre_y))
    strips = kdb.Region(cuts)
    if not via.interacting(strips).is_empty():
        raise KpexCapError("a cut strip meets a TopVia2: the crossing is not where the cut "
                           "rule expects it")
    tm2_cut, tm1_cut = tm2 - strips, tm1 - strips

    nets = trace_nets(tm2_cut, tm1_cut, via)
    expected = nr_r if cut else 1
    if len(nets) != expected:
        raise KpexCapError(f"the {'cut ' if cut else ''}spiral has {len(nets)} separate "
                           f"conductor(s), not {expected} (nr_r={nr_r}): an open or a short in "
                           f"the copy{', or the cut is not once per turn' if cut else ''}")
    faces = _faces(nets, strips)
    order = _chain(nets, leads, faces)

    out_dir = Path(out_dir)
    out, cell_out = _copy_layout(out_dir)
    for name, reg in (("TopMetal2", tm2_cut), ("TopMetal1", tm1_cut), ("TopVia2", via)):
        cell_out.shapes(out.layer(*pdk.layer(name))).insert(reg)
    label_li = out.layer(*LABEL_LAYER)
    pieces = []
    for k, net in enumerate(order, start=1):
        name = f"{PIECE_PREFIX}{k}"
        pt = _label_point(net.tm2, net.tm1)
        li = label_li if not net.tm2.is_empty() else out.layer(pdk.layer("TopMetal1")[0],
                                                               pdk.TEXT_DATATYPE)
        cell_out.shapes(li).insert(kdb.Text(name, kdb.Trans(pt.x, pt.y)))
        held = [t for t, p in leads.items() if _holds(net, p)]
        b = (net.tm2 + net.tm1).bbox()
        pieces.append(Piece(name=name, lead="+".join(held), label_um=(_um(pt.x), _um(pt.y)),
                            tm2_area_um2=net.tm2.area() * pdk.DBU_UM ** 2,
                            tm1_area_um2=net.tm1.area() * pdk.DBU_UM ** 2,
                            vias=net.via.count(),
                            bbox_um=(_um(b.left), _um(b.bottom), _um(b.right), _um(b.top))))
    gds_out = out_dir / f"{TOP_CELL}.gds"
    out.write(str(gds_out))
    return CutCopy(gds=gds_out, cell=TOP_CELL, pieces=tuple(pieces),
                   cuts_um=tuple((_um(c.left), _um(c.bottom), _um(c.right), _um(c.top))
                                 for c in cuts),
                   cut_width_um=_um(2 * half), nr_r=nr_r,
                   params=dict(params) if params is not None else None,
                   tm2_area_um2=tm2_cut.area() * pdk.DBU_UM ** 2,
                   tm1_area_um2=tm1_cut.area() * pdk.DBU_UM ** 2,
                   tm2_over_tm1_um2=(tm2_cut & tm1_cut).area() * pdk.DBU_UM ** 2,
                   removed_tm2_um2=(tm2 & strips).area() * pdk.DBU_UM ** 2,
                   removed_tm1_um2=(tm1 & strips).area() * pdk.DBU_UM ** 2,
                   removed_overlap_um2=(tm2 & tm1 & strips).area() * pdk.DBU_UM ** 2,
                   cut_faces_um=_face_pairs(faces))


def _holds(net: Conductor, p: kdb.Point) -> bool:
    """Whether the lead end at text point ``p`` is on this net's metal (within 1 nm)."""
    probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    return not (net.tm2.interacting(probe).is_empty() and net.tm1.interacting(probe).is_empty())


Face = tuple[str, int, int, int, int]
"""(layer 'TopMetal2'/'TopMetal1', x, y low, y high, net index): a vertical edge of a piece on
the boundary of a cut strip, database units."""


def _faces(nets: list[Conductor], strips: kdb.Region) -> list[Face]:
    """The ends the strips cut: the vertical edges of the nets' metal on a strip's boundary."""
    faces: list[Face] = []
    boxes = [b.bbox() for b in strips.each()]
    for i, n in enumerate(nets):
        for layer, reg in (("TopMetal2", n.tm2), ("TopMetal1", n.tm1)):
            for e in reg.edges().each():
                for b in boxes:
                    if e.p1.x == e.p2.x and e.p1.x in (b.left, b.right) and \
                            b.bottom <= min(e.p1.y, e.p2.y) and max(e.p1.y, e.p2.y) <= b.top:
                        faces.append((layer, e.p1.x, min(e.p1.y, e.p2.y), max(e.p1.y, e.p2.y), i))
    return faces


def _across(faces: list[Face]):
    """Pairs of faces on one layer on the two sides of a strip that overlap in y: the two ends
    of one crossing the strip took out. Yields (face a, face b, overlap in dbu)."""
    for k, a in enumerate(faces):
        for b in faces[k + 1:]:
            if a[0] == b[0] and a[1] != b[1] and a[4] != b[4]:
                overlap = min(a[3], b[3]) - max(a[2], b[2])
                if overlap > 0:
                    yield a, b, overlap


def _face_pairs(faces: list[Face]) -> tuple[tuple[str, float], ...]:
    return tuple(sorted((a[0], _um(ov)) for a, b, ov in _across(faces)))


def _chain(nets: list[Conductor], leads: dict[str, kdb.Point],
           faces: list[Face]) -> list[Conductor]:
    """The nets in path order: LA's first, then each next one across one cut, LB's last.
    Two nets are neighbours when each has a face on an opposite edge of a strip, on one layer,
    the two faces overlapping in y (the two ends of one crossing the strip took out)."""
    holders = {t: [i for i, n in enumerate(nets) if _holds(n, p)] for t, p in leads.items()}
    for t, idx in holders.items():
        if len(idx) != 1:
            raise KpexCapError(f"lead {t}: on {len(idx)} pieces of the cut spiral, not one")
    if len(nets) == 1:
        return nets
    links = [{a[4], b[4]} for a, b, _ in _across(faces)]
    adj: dict[int, set[int]] = {i: set() for i in range(len(nets))}
    for link in links:
        a, b = sorted(link)
        adj[a].add(b)
        adj[b].add(a)
    order = [holders["LA"][0]]
    while len(order) < len(nets):
        nxt = adj[order[-1]] - set(order)
        if len(nxt) != 1:
            raise KpexCapError(f"the cut pieces do not form one chain from LA to LB "
                               f"(piece {len(order)} has {len(nxt)} unvisited neighbour(s))")
        order.append(nxt.pop())
    if order[-1] != holders["LB"][0]:
        raise KpexCapError("the chain of cut pieces from LA does not end at LB")
    return [nets[i] for i in order]


# ---------------------------------------------------------------- drawn facing length


def copy_regions(cut: CutCopy) -> dict[str, dict[str, kdb.Region]]:
    """Per piece name, its TopMetal2, TopMetal1 and TopVia2 regions (database units) read back
    from the cut copy's GDS and traced again; KpexCapError if the labels do not name the
    traced conductors one to one."""
    ly = kdb.Layout()
    ly.read(str(cut.gds))
    top = ly.cell(cut.cell)
    if top is None:
        raise KpexCapError(f"cell {cut.cell} not in {cut.gds}")
    regs = {n: _region(ly, top, pdk.layer(n)) for n in CONDUCTORS}
    nets = trace_nets(regs["TopMetal2"], regs["TopMetal1"], regs["TopVia2"])
    out: dict[str, dict[str, kdb.Region]] = {}
    for key in (LABEL_LAYER, (pdk.layer("TopMetal1")[0], pdk.TEXT_DATATYPE)):
        li = ly.find_layer(*key)
        if li is None:
            continue
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            d = s.text.trans.disp
            probe = kdb.Region(kdb.Box(d.x - 1, d.y - 1, d.x + 1, d.y + 1))
            hit = [n for n in nets if not (n.tm2.interacting(probe).is_empty()
                                           and n.tm1.interacting(probe).is_empty())]
            if len(hit) != 1 or s.text_string in out:
                raise KpexCapError(f"label {s.text_string} in {cut.gds} is on {len(hit)} "
                                   f"conductors or repeated")
            out[s.text_string] = {"TopMetal2": hit[0].tm2, "TopMetal1": hit[0].tm1,
                                  "TopVia2": hit[0].via}
    if sorted(out) != sorted(cut.names) or len(nets) != len(out):
        raise KpexCapError(f"{cut.gds}: labels {sorted(out)} on {len(nets)} conductors, "
                           f"expected {list(cut.names)}")
    return out


def facing_lengths_um(cut: CutCopy, gap_um: float, layer: str = "TopMetal2"
                      ) -> dict[tuple[str, str], float]:
    """Per pair of pieces (sorted names), the length (um) of their ``layer`` edges that face
    each other closer than ``gap_um`` (KLayout separation check, projection metric; the length
    on the first piece's side), leaving out the faces the cut strips made. A pair facing along
    a spiral's straight or 45-degree sides at the drawn spacing s + 0.01 um is counted with
    ``gap_um`` a little above that spacing."""
    regs = copy_regions(cut)
    strip_x = {pdk.to_dbu(x) for c in cut.cuts_um for x in (c[0], c[2])}
    d = pdk.to_dbu(gap_um)
    out: dict[tuple[str, str], float] = {}
    names = sorted(regs)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            pairs = regs[a][layer].separation_check(regs[b][layer], d, False,
                                                    kdb.Metrics.Projection)
            total = 0
            for ep in pairs.each():
                e1, e2 = ep.first, ep.second
                if e1.dx() == 0 and e2.dx() == 0 and e1.p1.x in strip_x and e2.p1.x in strip_x:
                    continue  # the two faces of one cut
                total += e1.length()
            if total:
                out[(a, b)] = total * pdk.DBU_UM
    return out


# ---------------------------------------------------------------- kpex's coefficients


def kpex_tech_json(venv: Path | None = None) -> Path:
    """kpex's technology file for ihp-sg13g2 (klayout_pex_protobuf/ihp-sg13g2_tech.pb.json in
    the kpex venv): the coefficients its 2.5D engine uses."""
    root = pex._checked_venv(venv) if venv is not None else pex.find_kpex_venv()
    found = sorted(root.glob("lib/python3*/site-packages/klayout_pex_protobuf/"
                             f"{pdk.PDK_NAME}_tech.pb.json"))
    if len(found) != 1:
        raise KpexCapError(f"kpex tech file for {pdk.PDK_NAME}: {len(found)} found under {root}")
    return found[0]


def kpex_coefficients(venv: Path | None = None) -> dict[str, float]:
    """The coefficients kpex's 2.5D engine applies to TopMetal1/TopMetal2 (read from its tech
    file): area (aF/um^2) and perimeter fringe (aF/um) to the substrate of each, TopMetal2
    over TopMetal1 area (aF/um^2), sidewall coefficient (aF/um) and offset (um) of each,
    side-overlap fringe TopMetal2 edge to TopMetal1 and TopMetal1 edge to TopMetal2 (aF/um),
    and the side halo (um). KpexCapError if one is missing."""
    tech = json.loads(kpex_tech_json(venv).read_text())
    try:
        cap = tech["process_parasitics"]["capacitance"]
        halo = float(tech["process_parasitics"]["side_halo"])
        sub = {c["layer_name"]: c for c in cap["substrates"]}
        side = {c["layer_name"]: c for c in cap["sidewalls"]}
        ovl = {(c["top_layer_name"], c["bottom_layer_name"]): c for c in cap["overlaps"]}
        sov = {(c["in_layer_name"], c["out_layer_name"]): c for c in cap["sideoverlaps"]}
        return {
            "tm2_area": float(sub["TopMetal2"]["area_capacitance"]),
            "tm2_fringe": float(sub["TopMetal2"]["perimeter_capacitance"]),
            "tm1_area": float(sub["TopMetal1"]["area_capacitance"]),
            "tm1_fringe": float(sub["TopMetal1"]["perimeter_capacitance"]),
            "tm2_over_tm1": float(ovl[("TopMetal2", "TopMetal1")]["capacitance"]),
            "tm2_sidewall": float(side["TopMetal2"]["capacitance"]),
            "tm2_sidewall_offset": float(side["TopMetal2"]["offset"]),
            "tm1_sidewall": float(side["TopMetal1"]["capacitance"]),
            "tm1_sidewall_offset": float(side["TopMetal1"]["offset"]),
            "tm2_edge_to_tm1": float(sov[("TopMetal2", "TopMetal1")]["capacitance"]),
            "tm1_edge_to_tm2": float(sov[("TopMetal1", "TopMetal2")]["capacitance"]),
            "side_halo": halo,
        }
    except (KeyError, TypeError, ValueError) as exc:
        raise KpexCapError(f"kpex tech file lacks a TopMetal coefficient: {exc!r}") from None


KPEX_SIDEWALL_DIVISOR = 4.0
"""kpex 0.6.12 divides the tech file's sidewall coefficient by 2 twice per edge
(rcx25/c/sidewall_and_fringe_extractor.py, emit_sidewall), and both facing edges contribute: a
pair of parallel wires gets half the coefficient's value (measured in tests/test_kpexcap.py)."""


def kpex_sidewall_af_per_um(s_um: float, coeff: dict[str, float], layer: str = "tm2") -> float:
    """Coupling per um of facing length (aF/um) kpex gives two parallel wires ``s_um`` apart on
    TopMetal2 ('tm2') or TopMetal1 ('tm1'): 2 edges x C / (s + offset) / 4."""
    c, off = coeff[f"{layer}_sidewall"], coeff[f"{layer}_sidewall_offset"]
    return 2.0 * c / (s_um + off) / KPEX_SIDEWALL_DIVISOR


def cut_face_coupling_f(cut: CutCopy, coeff: dict[str, float]) -> float:
    """An estimate (F) of the coupling kpex sees between the two ends of each cut crossing,
    which the uncut spiral does not have: kpex's sidewall formula (:func:`kpex_sidewall_af_per_um`)
    at the strip width over the length the two ends face each other."""
    layer_key = {"TopMetal2": "tm2", "TopMetal1": "tm1"}
    return sum(length * kpex_sidewall_af_per_um(cut.cut_width_um, coeff, layer_key[layer])
               for layer, length in cut.cut_faces_um) * 1e-18


def plate_to_substrate_f(cut: CutCopy, coeff: dict[str, float]) -> float:
    """The parallel-plate part of the capacitance to substrate of the cut copy (F): TopMetal2
    not over TopMetal1 times kpex's TopMetal2 area coefficient plus TopMetal1 times its own
    (kpex shields the TopMetal2 plate where TopMetal1 lies under it)."""
    a2 = cut.tm2_area_um2 - cut.tm2_over_tm1_um2
    return (a2 * coeff["tm2_area"] + cut.tm1_area_um2 * coeff["tm1_area"]) * 1e-18


# ---------------------------------------------------------------- extraction


def read_caps(netlist: Path, names: tuple[str, ...] | list[str]) -> tuple[
        dict[str, float], dict[tuple[str, str], float]]:
    """Read a kpex CC netlist of a cut copy strictly (dalnac.signoff.pex.parse_extracted) and
    return (per net its capacitance to 'sub!', per sorted pair of nets their coupling), F.
    KpexCapError when a labelled net is missing, a net that is not a label or 'sub!' appears,
    the netlist holds a device or a resistor, or no capacitor reaches the substrate; PexError
    (from the reader) on any line it cannot read."""
    parsed = pex.parse_extracted(Path(netlist), mode="CC")
    names = tuple(names)
    if parsed.devices or parsed.resistors:
        raise KpexCapError(f"{netlist}: {len(parsed.devices)} device(s) and "
                           f"{len(parsed.resistors)} resistor(s); a cut spiral has only capacitors")
    known = set(names) | {pex.SUBSTRATE_NET}
    nets = parsed.nets()
    stray = sorted(nets - known)
    if stray:
        raise KpexCapError(f"{netlist}: nets {stray} are neither pieces {list(names)} nor "
                           f"{pex.SUBSTRATE_NET}")
    between = parsed.cap_between_f
    to_sub = {n: between.get(tuple(sorted((n, pex.SUBSTRATE_NET))), 0.0) for n in names}
    missing = [n for n in names if n not in nets or to_sub[n] <= 0.0]
    if missing:
        raise KpexCapError(f"{netlist}: piece net(s) {missing} missing or without capacitance "
                           f"to {pex.SUBSTRATE_NET} (kpex can drop a net silently)")
    coupling = {pair: v for pair, v in between.items() if pex.SUBSTRATE_NET not in pair}
    return to_sub, coupling


def extract(cut: CutCopy, run_dir: Path, *, threads: int = 2, venv: Path | None = None,
            timeout_s: float | None = None) -> SpiralCaps:
    """Run kpex --mode CC (dalnac.signoff.pex.run_pex, ``threads`` worker threads) on the cut
    copy in ``run_dir`` (a fresh, missing or empty folder) and return its capacitances (F) and
    wall time (s). Raises PexError/KpexCapError as run_pex and read_caps do."""
    if isinstance(threads, bool) or not isinstance(threads, int) or not 1 <= threads <= 2:
        raise KpexCapError(f"threads={threads!r}: 1 or 2 (kpex shares the machine)")
    result = pex.run_pex(cut.gds, cut.cell, Path(run_dir), mode="CC", threads=threads,
                         venv=venv, timeout_s=timeout_s)
    to_sub, coupling = read_caps(result.netlist, cut.names)
    return SpiralCaps(to_substrate_f=to_sub, coupling_f=coupling,
                      coupling_total_f=sum(coupling.values()),
                      substrate_total_f=sum(to_sub.values()), seconds=result.seconds,
                      run_dir=Path(run_dir).resolve(), netlist=result.netlist, cut=cut)


# ---------------------------------------------------------------- a calibration structure


def line_pair_copy(out_dir: Path, w_um: float, s_um: float, length_um: float) -> CutCopy:
    """Two parallel TopMetal2 lines ``w_um`` wide, ``length_um`` long, ``s_um`` apart, labelled
    T1 and T2, written as a copy :func:`extract` reads (a check of kpex's sidewall and fringe
    arithmetic on a shape whose answer is a formula)."""
    out_dir = Path(out_dir)
    ly, top = _copy_layout(out_dir)
    w, s, length = pdk.to_dbu(w_um), pdk.to_dbu(s_um), pdk.to_dbu(length_um)
    li, lt = ly.layer(*pdk.layer("TopMetal2")), ly.layer(*LABEL_LAYER)
    pieces = []
    for k, x0 in enumerate((0, w + s), start=1):
        box = kdb.Box(x0, 0, x0 + w, length)
        top.shapes(li).insert(box)
        c = box.center()
        top.shapes(lt).insert(kdb.Text(f"{PIECE_PREFIX}{k}", kdb.Trans(c.x, c.y)))
        pieces.append(Piece(name=f"{PIECE_PREFIX}{k}", lead="", label_um=(_um(c.x), _um(c.y)),
                            tm2_area_um2=box.area() * pdk.DBU_UM ** 2, tm1_area_um2=0.0, vias=0,
                            bbox_um=(_um(box.left), _um(box.bottom), _um(box.right), _um(box.top))))
    gds = out_dir / f"{TOP_CELL}.gds"
    ly.write(str(gds))
    area = sum(p.tm2_area_um2 for p in pieces)
    return CutCopy(gds=gds, cell=TOP_CELL, pieces=tuple(pieces), cuts_um=(), cut_width_um=0.0,
                   nr_r=2, params=None, tm2_area_um2=area, tm1_area_um2=0.0,
                   tm2_over_tm1_um2=0.0, removed_tm2_um2=0.0, removed_tm1_um2=0.0,
                   removed_overlap_um2=0.0)
