"""Partial-element (PEEC) filament solve of one drawn spiral: the method of FastHenry, in numpy.

An independent cross-check of the lumped spiral model. It reads the drawn polygons of one
spiral from a GDS file with klayout.db and shares no code, formula or geometry reader with
:mod:`dalnac.inductor.model`, ``path``, ``geometry``, ``partial``, ``squares`` or ``sizing``.
Kit facts come from :mod:`dalnac.pdk` only: layer numbers, ITF heights and thicknesses
(``conductor_height``), sheet resistances (``sheet_ohm``), the TopVia2 cut resistance
(``cut_ohm``) and the substrate resistivity (``SUBSTRATE_OHM_CM``). Lengths are in um,
resistances in ohm, inductances in H, frequencies in Hz, unless a name says otherwise.

Method
------
1. Drawing. TopMetal2, TopMetal1 and TopVia2 are read inside an optional region (a
   ``kdb.DBox`` in um, shapes clipped to it) through the cell hierarchy, and each metal is
   merged. Every merged polygon must be one trace: a polygon with no hole, exactly two ends
   (an edge whose two corners turn by +90 degrees, its neighbours antiparallel), and two side
   rails between the ends with pairwise antiparallel edges. Piece k is the quadrilateral
   between rail edges k of both rails, cut at each bend along the mitre line that joins the
   outer and inner corner of the bend (a rectangle's ends are its shorter edges; a square is
   taken as running along y, the direction of inductor2's leads). Each piece carries current
   along its rail direction only.
2. Nodes and graph. Nodes lie at the ends of pieces (ends and mitre lines), at the terminals
   and at each TopVia2 array: cuts closer than 1.5 x the cut space form one array; the piece
   of each metal holding the array's centroid is cut across its axis there (the cut moved
   inside the piece where it would cross a mitre line), and the two nodes are joined by
   cut_ohm / (number of cuts). The terminals cut the piece holding them the same way (at a
   piece end they use that end). The conduction graph must give one path from LA to LB:
   after removing the two terminal nodes exactly one part must touch both; parts touching only
   one terminal are the metal beyond it (a lead stub below the pin) and are dropped; a part
   touching neither is an error (``allow_floating`` drops it); a dead end is allowed only as
   the landing of a via array (the piece end lies within 2 um beyond the array's outermost
   cut); every node then has two neighbours. Otherwise :class:`FilamentError` is raised
   (an open, a short, a junction, a floating or dangling piece, a via array with no metal on
   one side, a missing layer or terminal, an unreadable file): a damaged drawing never gives
   a number.
3. Filaments. Each piece is split into ``nw`` x ``nt`` filaments across its width and
   thickness. Cells are graded symmetrically from both edges and both faces in a geometric
   series whose edge cell is ``skin_fraction`` x the skin depth delta = sqrt(rho / (pi f
   mu0)) at the highest frequency asked (uniform for two cells or fewer, or where the
   uniform cell is already that fine). A
   filament runs between the piece's two end lines at its offset across the width, so
   filaments at the outer edge of a bend are longer; its resistance is rho l / (cell width x
   cell thickness), rho = sheet resistance x ITF thickness, at the ITF height.
4. Partial inductances (mu0 / 4 pi = 1e-7 H/m, thin-filament Neumann integral mu0 / 4 pi
   u_i . u_j int int ds dt / r with the geometry of rectangular cells):
   * perpendicular filaments: 0;
   * parallel or antiparallel filaments: the double axial integral in closed form,
     sum of +/- H(x) with H(x) = x asinh(x / g) - sqrt(x^2 + g^2) at the four end-to-end
     offsets x, where g is the geometric mean distance (GMD) of the two rectangular sections,
     exact (the fourfold integral of ln r over two rectangles in closed form,
     -Re[z^4 (log z - 25/12)] / 24 summed over the 16 corner offsets) for centre distances
     below 8 times the larger cell side, and its second-order expansion beyond (at most
     3e-6 in ln g at the switch, over 3000 random cell pairs);
   * self terms: 2 [l asinh(l / g) - sqrt(l^2 + g^2) + a] with g the section's own GMD and
     a its arithmetic mean distance (closed form), the long-bar limit of the exact six-fold
     integral, correct to O((section / l)^2);
   * filaments at any other angle: Gauss-Legendre quadrature along the shorter filament, the
     inner integral in closed form ln((R1 + R2 + l) / (R1 + R2 - l)): 4 points when the two
     are further apart than the shorter one's length, else 2 x 8 points graded
     (s = s* +/- L x^2, x^3 when closer than 1 % of its length) toward the point s* closest
     to the other filament; against adaptive quadrature the relative error was at most
     2.1e-4 (at filaments meeting at a bend) over 400 random 45/135-degree pairs, median
     4e-9.
   The matrix is checked to be positive definite.
5. Solve. Filaments of a piece are in parallel between its two nodes; pieces and via arrays
   are in series from LA to LB. With Z = R + j omega Lp (R diagonal), a unit current from LA
   to LB and one voltage drop per piece: B^T Z^-1 B V = 1, Z_LA-LB = sum V + sum R_via. Z^-1
   comes from one eigendecomposition of R^-1/2 Lp R^-1/2, so each frequency costs O(F P^2).
   R(f) = Re Z, L(f) = Im Z / omega. DC: the resistance-only solve; L_dc = I^T Lp I with the
   DC filament currents (the first-order term of Z at low frequency). The DC split: the two
   lead pieces (the piece holding each terminal, from the terminal to its first bend or via)
   give L_lead (both selves and their mutual, currents in their actual directions), the
   rest L_spiral, and their mutual M, L_dc = L_lead + L_spiral + 2 M.
6. Substrate eddy loss, a separate figure: with the solved currents, the quasi-static vector
   potential A of the horizontal currents in the silicon (z < 0, conductivity
   1 / (SUBSTRATE_OHM_CM 1e-2) S/m, depth ``substrate_depth_um``), R_eddy = omega^2 sigma
   int |A|^2 dV / |I|^2. The filaments of each width column are taken as one line at the
   layer's mid-plane (against one line per filament at its own height: R_eddy within 0.13 %
   on the kit's spirals, the most on the smallest); at each node every column is joined to
   the node's centre (a point current element per node and piece) and the
   loop is closed by a straight line from LB back to LA at the leads' mid-plane, so that the
   current is continuous and A decays as a dipole's. The integral is done in the plane's
   Fourier space: A(k, z) = S(k) exp(|k| z) below the sources, with S(k) = mu0 / (2|k|) sum_m
   I_m e_m exp(-|k| h_m) int exp(-i k . r) ds over each line in closed form, so
   int |A|^2 dV = int d2k / (4 pi^2) |S|^2 (1 - exp(-2|k| D)) / (2|k|) (depth integral
   exact, no lateral truncation); polar grid: 6-point Gauss-Legendre panels in |k| up to
   8 / h_min (h_min the lowest line's height), two periods of exp(i 2 k r_max) wide (r_max
   the reach of the lines from their centre), with panels halving toward k = 0 down to
   1 / (16 D) where the depth factor turns over; trapezoidal rule in angle with
   2 |k| r_max + 24 points. ``eddy_refine`` scales all resolutions: from 0.5 to 4 it changed
   R_eddy by less than 1e-8 relative on three kit spirals (w 2, 8, 20 um); a direct
   real-space quadrature of |A|^2 over a 10 mm slab agrees within 1 % (tests).

Limits
------
No capacitance (turn-to-turn, to the substrate) and no substrate current driven by the
electric field; quasi-static (no retardation: the spiral is far smaller than a wavelength;
the silicon's displacement current, larger than its conduction current above about 3 GHz at
50 ohm cm, dissipates nothing and is left out);
the substrate's eddy currents do not act back on the spiral's currents (R_eddy is valid while
the skin depth in the silicon, about 3.6 mm at 10 GHz for 50 ohm cm, is far larger than the
spiral, and its reaction on L is not included); the silicon is uniform and unbounded
laterally, with no PWell block, no backside metal and no substrate contacts; vias have
resistance but no inductance and the vertical via currents are left out of A; a via array or
a terminal is one node at its centroid (current spreading over the array is not resolved, a
fraction of a square of metal); the node lines (mitres, cuts) are equipotentials, as in
FastHenry; only TopMetal1, TopMetal2 and TopVia2 are read, and one spiral (one two-terminal
path) per region.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.linalg

from dalnac import pdk

MU0 = 4e-7 * math.pi
"""Permeability of free space, H/m."""

METALS = ("TopMetal1", "TopMetal2")
"""The metals read, bottom up."""
CUT = "TopVia2"
"""The cut joining them."""

NW_DEFAULT = 10
"""Filaments across the width of each piece (default)."""
NT_DEFAULT = 5
"""Filaments across the thickness of each piece (default)."""
SKIN_FRACTION_DEFAULT = 0.5
"""Edge cell as a fraction of the skin depth at the highest frequency asked (default)."""
SUBSTRATE_DEPTH_UM = 280.0
"""Depth of silicon counted in the eddy loss, um (default)."""

_TOL = 2e-3          # geometric tolerance, um (two database units)
_ANG = 1e-6          # direction tolerance, rad
_GMD_NEAR = 8.0      # exact GMD below this many cell sides
_LANDING_UM = 2.0    # a via landing may reach this far beyond the array's cuts, um


class FilamentError(pdk.KitError):
    """The drawing cannot be solved: it is not one two-terminal path of TopMetal1/TopMetal2
    joined by TopVia2 arrays, or the file, a layer or a terminal is missing.

    ``kind`` names the failure: 'read', 'layer', 'shape', 'via', 'terminal', 'open',
    'parallel', 'floating', 'dangling', 'junction', 'matrix' or 'argument'."""

    def __init__(self, kind: str, message: str):
        super().__init__(f"filament [{kind}]: {message}")
        self.kind = kind


# ---------------------------------------------------------------------------------------
# drawing: pieces, via arrays, terminals
# ---------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Piece:
    """A straight piece of one metal: a quadrilateral between two parallel rails.

    Local frame: origin ``o`` (x, y), unit axis ``u``, unit normal ``n`` (left of u);
    v in [0, width] across, s along. The piece starts on the line s = s0 + k0 v and ends on
    s = s1 + k1 v (a mitre line or a cut across, k = 0). Units um."""

    layer: str
    o: tuple[float, float]
    u: tuple[float, float]
    n: tuple[float, float]
    width: float
    s0: float
    k0: float
    s1: float
    k1: float

    def local(self, x: float, y: float) -> tuple[float, float]:
        dx, dy = x - self.o[0], y - self.o[1]
        return dx * self.u[0] + dy * self.u[1], dx * self.n[0] + dy * self.n[1]

    def xy(self, s: float, v: float) -> tuple[float, float]:
        return (self.o[0] + s * self.u[0] + v * self.n[0],
                self.o[1] + s * self.u[1] + v * self.n[1])

    def contains(self, x: float, y: float, tol: float = _TOL) -> bool:
        s, v = self.local(x, y)
        return (-tol <= v <= self.width + tol and self.s0 + self.k0 * v - tol <= s
                <= self.s1 + self.k1 * v + tol)

    def length_at(self, v: float) -> float:
        """Length along the axis at offset v across, um."""
        return (self.s1 - self.s0) + (self.k1 - self.k0) * v

    def cut_range(self) -> tuple[float, float]:
        """The range of s where a cut straight across stays inside the piece."""
        return (max(self.s0, self.s0 + self.k0 * self.width),
                min(self.s1, self.s1 + self.k1 * self.width))

    def sub(self, start: float | None, end: float | None) -> Piece:
        """The part between cuts across at s = start and s = end (None: keep that end)."""
        s0, k0, s1, k1 = self.s0, self.k0, self.s1, self.k1
        if start is not None:
            s0, k0 = start, 0.0
        if end is not None:
            s1, k1 = end, 0.0
        return Piece(self.layer, self.o, self.u, self.n, self.width, s0, k0, s1, k1)

    @property
    def mid_length(self) -> float:
        return self.length_at(self.width / 2)

    @property
    def centre(self) -> tuple[float, float]:
        v = self.width / 2
        return self.xy((self.s0 + self.k0 * v + self.s1 + self.k1 * v) / 2, v)


@dataclass(frozen=True)
class ViaArray:
    """A cluster of TopVia2 cuts: centroid (um), number of cuts, bounding box (um)."""

    centre: tuple[float, float]
    cuts: int
    box: tuple[float, float, float, float]

    @property
    def ohm(self) -> float:
        return pdk.cut_ohm(CUT) / self.cuts


@dataclass(frozen=True)
class Element:
    """One element of the path from LA to LB: a piece (traversed start -> end when
    ``forward``) or a via array."""

    piece: Piece | None = None
    forward: bool = True
    via: ViaArray | None = None
    node_in: tuple[float, float] = (0.0, 0.0)
    node_out: tuple[float, float] = (0.0, 0.0)


@dataclass(frozen=True)
class Conductor:
    """The spiral as read: the elements from LA to LB in order, terminals (um) and what was
    left out (pieces beyond a terminal, via landings)."""

    elements: tuple[Element, ...]
    terminals: tuple[tuple[float, float, str], tuple[float, float, str]]
    dropped_beyond_terminals: int
    dropped_landings: int
    dropped_floating: int

    @property
    def pieces(self) -> tuple[Piece, ...]:
        return tuple(e.piece for e in self.elements if e.piece is not None)

    @property
    def vias(self) -> tuple[ViaArray, ...]:
        return tuple(e.via for e in self.elements if e.via is not None)


def _ccw(points: np.ndarray) -> np.ndarray:
    x, y = points[:, 0], points[:, 1]
    area = 0.5 * np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y)
    return points if area > 0 else points[::-1].copy()


def _compress(points: np.ndarray) -> np.ndarray:
    """Drop repeated and collinear vertices."""
    pts = [tuple(p) for p in points]
    changed = True
    while changed and len(pts) > 3:
        changed = False
        for i in range(len(pts)):
            a, b, c = np.array(pts[i - 1]), np.array(pts[i]), np.array(pts[(i + 1) % len(pts)])
            e1, e2 = b - a, c - b
            if np.hypot(*e1) < 1e-9 or abs(e1[0] * e2[1] - e1[1] * e2[0]) < 1e-9 * max(
                    1.0, np.hypot(*e1) * np.hypot(*e2)) and e1 @ e2 > 0:
                del pts[i]
                changed = True
                break
    return np.array(pts)


def _where(points: np.ndarray) -> str:
    lo, hi = points.min(axis=0), points.max(axis=0)
    return f"({lo[0]:.3f}, {lo[1]:.3f})..({hi[0]:.3f}, {hi[1]:.3f}) um"


def decompose(points, layer: str) -> list[Piece]:
    """Straight pieces of one merged polygon (vertices in um), in order from one end to the
    other. FilamentError('shape') unless the polygon is one trace with two ends."""
    pts = _compress(_ccw(np.asarray(points, dtype=float)))
    n = len(pts)
    where = f"{layer} polygon {_where(pts)}"
    if n < 4:
        raise FilamentError("shape", f"{where}: {n} vertices, not a trace")
    edges = np.roll(pts, -1, axis=0) - pts
    lens = np.hypot(edges[:, 0], edges[:, 1])
    unit = edges / lens[:, None]
    prev = np.roll(unit, 1, axis=0)
    turn = prev[:, 0] * unit[:, 1] - prev[:, 1] * unit[:, 0]     # at vertex i
    square_turn = (np.abs(np.einsum("ij,ij->i", prev, unit)) < 1e-6) & (turn > 0)
    caps = [i for i in range(n) if square_turn[i] and square_turn[(i + 1) % n]
            and unit[i - 1] @ unit[(i + 1) % n] < -1 + 1e-6]
    if n == 4 and len(caps) == 4 and abs(lens[0] - lens[1]) <= _TOL:
        caps = [i for i in range(4) if abs(unit[i][1]) < 1e-6]   # a square: runs along y
    # an end is as long as the trace is wide; the outer edge of a U-turn of two square bends
    # looks like an end too but is longer: the two shortest candidates are the ends
    caps = sorted(caps, key=lambda i: lens[i])
    if len(caps) < 2 or len(caps) > 2 and lens[caps[2]] <= lens[caps[1]] + _TOL:
        raise FilamentError("shape", f"{where}: {len(caps)} ends, not one trace with two "
                            "ends (a short, a junction or a shape that is not a trace)")
    c1, c2 = sorted(caps[:2])
    rail_a = [(c1 + 1 + k) % n for k in range((c2 - c1 - 1) % n)]
    rail_b = [(c2 + 1 + k) % n for k in range((c1 - c2 - 1) % n)]
    if len(rail_a) != len(rail_b) or not rail_a:
        raise FilamentError("shape", f"{where}: its sides have {len(rail_a)} and "
                            f"{len(rail_b)} edges: not a trace of straight pieces")
    pieces = []
    for j, ia in enumerate(rail_a):
        ib = rail_b[len(rail_b) - 1 - j]
        a0 = pts[ia]
        b0, b1 = pts[ib], pts[(ib + 1) % n]                       # b1 faces a0
        u = unit[ia]
        nrm = np.array([-u[1], u[0]])
        if abs(u[0] * unit[ib][1] - u[1] * unit[ib][0]) > 1e-6 or u @ unit[ib] > 0:
            raise FilamentError("shape", f"{where}: side edges {ia} and {ib} are not "
                                "antiparallel: not a trace of constant width")
        w = (b0 - a0) @ nrm
        if w <= _TOL or abs((b1 - a0) @ nrm - w) > _TOL:
            raise FilamentError("shape", f"{where}: piece {j} has width {w:.4f} um")
        sb1, sb0 = (b1 - a0) @ u, (b0 - a0) @ u
        if lens[ia] < -_TOL or sb0 - sb1 < -_TOL or lens[ia] + sb0 - sb1 < _TOL:
            raise FilamentError("shape", f"{where}: piece {j} has no length")
        pieces.append(Piece(layer, (float(a0[0]), float(a0[1])), (float(u[0]), float(u[1])),
                            (float(nrm[0]), float(nrm[1])), float(w), 0.0, float(sb1 / w),
                            float(lens[ia]), float((sb0 - lens[ia]) / w)))
    return pieces


def _open_layout(gds: str | Path, cell: str | None) -> tuple[kdb.Layout, kdb.Cell]:
    path = Path(gds)
    if not path.is_file():
        raise FilamentError("read", f"no GDS file {path}")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise FilamentError("read", f"{path}: {exc}") from None
    if cell is not None:
        top = ly.cell(cell)
        if top is None:
            raise FilamentError("read", f"{path}: no cell {cell!r}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise FilamentError("read", f"{path}: {len(tops)} top cells "
                                f"({[c.name for c in tops]}); name the cell")
        top = tops[0]
    return ly, top


def _region(ly: kdb.Layout, top: kdb.Cell, lay: tuple[int, int],
            clip: kdb.Box | None) -> kdb.Region:
    li = ly.find_layer(*lay)
    if li is None:
        return kdb.Region()
    reg = kdb.Region(top.begin_shapes_rec(li))
    if clip is not None:
        reg = reg & kdb.Region(clip)
    return reg.merged()


def _texts(ly: kdb.Layout, top: kdb.Cell, clip: kdb.Box | None,
           names: tuple[str, ...]) -> dict[str, list[tuple[float, float]]]:
    found: dict[str, list[tuple[float, float]]] = {nm: [] for nm in names}
    for li in ly.layer_indexes():
        for t in kdb.Texts(top.begin_shapes_rec(li)).each():
            if t.string in found:
                p = kdb.Point(t.x, t.y)
                if clip is None or clip.contains(p):
                    found[t.string].append((t.x * ly.dbu, t.y * ly.dbu))
    return found


def _dedupe(points: list) -> list:
    out: list = []
    for p in points:
        if not any(abs(p[0] - q[0]) <= _TOL and abs(p[1] - q[1]) <= _TOL and p[2:] == q[2:]
                   for q in out):
            out.append(p)
    return out


def _via_arrays(cuts: kdb.Region, dbu: float) -> list[ViaArray]:
    if cuts.is_empty():
        return []
    space = pdk.topvia2_rules()["space"]
    grow = int(round(0.75 * space / dbu))
    arrays = []
    singles = list(cuts.each())
    clusters = cuts.sized(grow).merged()
    for cl in clusters.each():
        members = [c for c in singles if cl.bbox().contains(c.bbox().center())
                   and cl.inside(c.bbox().center())]
        if not members:
            continue
        cx = sum(c.bbox().center().x for c in members) / len(members) * dbu
        cy = sum(c.bbox().center().y for c in members) / len(members) * dbu
        bb = kdb.Box()
        for c in members:
            bb += c.bbox()
        arrays.append(ViaArray((cx, cy), len(members),
                               (bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu)))
    if sum(a.cuts for a in arrays) != cuts.count():
        raise FilamentError("via", "TopVia2 cuts could not be grouped into arrays")
    return arrays


def read_spiral(gds: str | Path, region: kdb.DBox | None = None,
                terminals: dict | None = None, cell: str | None = None,
                allow_floating: bool = False) -> Conductor:
    """Read one spiral from ``gds`` and return its conduction path from LA to LB.

    region: a kdb.DBox (um); only shapes inside it are read (clipped). terminals: None (the
    texts LA and LB, each over a pin box on TopMetal1 or TopMetal2 pin datatype), or
    {'LA': (x, y) or (x, y, metal), 'LB': ...} in um. cell: the cell to read (default the
    only top cell). FilamentError on any drawing that is not one path (see the module
    docstring)."""
    ly, top = _open_layout(gds, cell)
    dbu = ly.dbu
    clip = region.to_itype(dbu) if region is not None else None
    metal = {m: _region(ly, top, pdk.layer(m), clip) for m in METALS}
    if metal["TopMetal2"].is_empty():
        raise FilamentError("layer", f"{gds}: no TopMetal2 {pdk.layer('TopMetal2')} "
                            "in the region")
    li_cut = ly.find_layer(*pdk.layer(CUT))
    cuts_raw = kdb.Region(top.begin_shapes_rec(li_cut)) if li_cut is not None else kdb.Region()
    if clip is not None:
        cuts_raw = cuts_raw & kdb.Region(clip)

    # pieces per polygon (chains)
    chains: list[list[Piece]] = []
    for m in METALS:
        for poly in metal[m].each():
            pts = np.array([(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()])
            if poly.holes():
                raise FilamentError("shape", f"{m} polygon {_where(pts)} has a hole: a closed "
                                    "ring of metal (a short between turns?)")
            chains.append(decompose(pts, m))

    def locate(x: float, y: float, m: str) -> tuple[int, int] | None:
        for ci, ch in enumerate(chains):
            for pi, pc in enumerate(ch):
                if pc.layer == m and pc.contains(x, y):
                    return ci, pi
        return None

    # cut positions: (chain, piece) -> list of (s, key); keys name nodes
    cutpos: dict[tuple[int, int], list[tuple[float, object]]] = {}
    node_xy: dict[object, tuple[float, float]] = {}

    def add_cut(where: tuple[int, int], x: float, y: float, key: object) -> None:
        pc = chains[where[0]][where[1]]
        s, _v = pc.local(x, y)
        lo, hi = pc.cut_range()
        if lo > hi + _TOL:
            raise FilamentError("shape", f"{pc.layer} piece near ({x:.3f}, {y:.3f}) um is too "
                                "short to hold a node straight across")
        s = min(max(s, lo), hi)
        cutpos.setdefault(where, []).append((s, key))
        node_xy[key] = (x, y)

    # via arrays
    vias = _via_arrays(cuts_raw, dbu)
    for k, va in enumerate(vias):
        for m in METALS:
            at = locate(*va.centre, m)
            if at is None:
                raise FilamentError("via", f"TopVia2 array of {va.cuts} cuts at "
                                    f"({va.centre[0]:.3f}, {va.centre[1]:.3f}) um has no {m} "
                                    "piece under its centre")
            b = va.box
            for x, y in ((b[0], b[1]), (b[2], b[1]), (b[0], b[3]), (b[2], b[3])):
                if not any(pc.contains(x, y) for pc in chains[at[0]]):
                    raise FilamentError("via", f"TopVia2 array at ({va.centre[0]:.3f}, "
                                        f"{va.centre[1]:.3f}) um is not covered by one {m} "
                                        "polygon")
            add_cut(at, *va.centre, ("via", k, m))

    # terminals
    names = pdk.INDUCTOR_TERMINALS
    term: list[tuple[float, float, str]] = []
    if terminals is None:
        texts = _texts(ly, top, clip, names)
        pins = {m: _region(ly, top, (pdk.layer(m)[0], pdk.PIN_DATATYPE), clip) for m in METALS}
        for nm in names:
            if not texts[nm]:
                raise FilamentError("terminal", f"{gds}: no text {nm!r} in the region")
            cands = []
            for x, y in texts[nm]:
                p = kdb.Point(int(round(x / dbu)), int(round(y / dbu)))
                for m in METALS:
                    if any(poly.inside(p) for poly in pins[m].each()):
                        cands.append((x, y, m))
            cands = _dedupe(cands)
            if len(cands) != 1:
                raise FilamentError("terminal", f"{gds}: text {nm!r} is over {len(cands)} "
                                    "pin boxes on TopMetal1/TopMetal2 pin datatype, not one")
            term.append(cands[0])
    else:
        for nm in names:
            if nm not in terminals:
                raise FilamentError("terminal", f"terminals: no {nm!r}")
            t = tuple(terminals[nm])
            if len(t) == 3:
                term.append((float(t[0]), float(t[1]), str(t[2])))
                continue
            ms = [m for m in METALS if locate(float(t[0]), float(t[1]), m) is not None]
            if len(ms) != 1:
                raise FilamentError("terminal", f"terminal {nm} at {t} lies on {ms}: name its "
                                    "metal as (x, y, metal)")
            term.append((float(t[0]), float(t[1]), ms[0]))
    for nm, (x, y, m) in zip(names, term):
        if m not in METALS:
            raise FilamentError("terminal", f"terminal {nm}: metal {m!r} is not one of {METALS}")
        at = locate(x, y, m)
        if at is None:
            raise FilamentError("terminal", f"terminal {nm} at ({x:.3f}, {y:.3f}) um is on no "
                                f"{m} piece")
        add_cut(at, x, y, ("term", nm))

    # graph: nodes are keys; edges (a, b, kind, payload)
    edges: list[tuple[object, object, str, object]] = []
    caps: set = set()
    for ci, ch in enumerate(chains):
        start_key: object = ("end", ci, 0)
        caps.add(start_key)
        node_xy[start_key] = ch[0].xy(ch[0].s0 + ch[0].k0 * ch[0].width / 2, ch[0].width / 2)
        for pi, pc in enumerate(ch):
            last = pi == len(ch) - 1
            end_key: object = ("end", ci, 1) if last else ("mitre", ci, pi)
            v = pc.width / 2
            node_xy[end_key] = pc.xy(pc.s1 + pc.k1 * v, v)
            if last:
                caps.add(end_key)
            cur_s: float | None = None
            cur_key = start_key
            for s, key in sorted(cutpos.get((ci, pi), []), key=lambda t: t[0]):
                lo, hi = pc.s0 + pc.k0 * v, pc.s1 + pc.k1 * v
                if (pc.k0 == 0 and abs(s - lo) <= _TOL and cur_s is None) or \
                        (cur_s is not None and abs(s - cur_s) <= _TOL):
                    edges.append((cur_key, key, "join", None))       # on the last node line
                elif pc.k1 == 0 and abs(s - hi) <= _TOL:
                    edges.append((key, end_key, "join", None))       # at the end line
                    continue
                else:
                    edges.append((cur_key, key, "piece", pc.sub(cur_s, s)))
                cur_s, cur_key = s, key
            edges.append((cur_key, end_key, "piece", pc.sub(cur_s, None)))
            start_key = end_key
    for k, va in enumerate(vias):
        edges.append((("via", k, "TopMetal1"), ("via", k, "TopMetal2"), "via", va))
    # contract zero-length joins
    alias: dict = {}

    def root(a):
        while a in alias:
            a = alias[a]
        return a
    for a, b, kind, _ in edges:
        if kind == "join":
            ra, rb = root(a), root(b)
            if ra != rb:
                if isinstance(rb, tuple) and rb[0] == "term":
                    alias[ra] = rb
                else:
                    alias[rb] = ra
    edges = [(root(a), root(b), kind, p) for a, b, kind, p in edges if kind != "join"]
    ta, tb = root(("term", names[0])), root(("term", names[1]))
    if ta == tb:
        raise FilamentError("terminal", "LA and LB are on one node")
    caps = {root(c) for c in caps}
    return _path(edges, ta, tb, caps, vias, node_xy, term, allow_floating, root)


def _path(edges, ta, tb, caps, vias, node_xy, term, allow_floating, root) -> Conductor:
    adj: dict = {}
    for idx, (a, b, _k, _p) in enumerate(edges):
        if a == b:
            raise FilamentError("shape", "an element begins and ends on one node at "
                                f"{node_xy.get(a)}")
        adj.setdefault(a, []).append(idx)
        adj.setdefault(b, []).append(idx)
    for t in (ta, tb):
        if t not in adj:
            raise FilamentError("terminal", f"terminal at {node_xy.get(t)} touches no metal")

    def xy(key):
        if key in node_xy:
            return node_xy[key]
        for k, v in node_xy.items():
            if root(k) == key:
                return v
        return (float("nan"), float("nan"))

    # parts of the graph without the two terminal nodes
    seen: dict = {}
    parts = []
    for start in adj:
        if start in (ta, tb) or start in seen:
            continue
        part, touch, stack = [], set(), [start]
        seen[start] = len(parts)
        while stack:
            a = stack.pop()
            part.append(a)
            for idx in adj[a]:
                e = edges[idx]
                b = e[1] if e[0] == a else e[0]
                if b in (ta, tb):
                    touch.add(b)
                elif b not in seen:
                    seen[b] = len(parts)
                    stack.append(b)
        parts.append((part, touch))
    direct = [i for i, e in enumerate(edges) if {e[0], e[1]} == {ta, tb}]
    both = [p for p in parts if len(p[1]) == 2]
    if len(both) + len(direct) == 0:
        ends = [xy(p[0][0]) for p in parts if p[1]]
        raise FilamentError("open", f"no path from LA at ({term[0][0]:.3f}, {term[0][1]:.3f}) to "
                            f"LB at ({term[1][0]:.3f}, {term[1][1]:.3f}) um: the drawing is "
                            f"open (parts reached from one terminal start near {ends})")
    if len(both) + len(direct) > 1:
        raise FilamentError("parallel", f"{len(both) + len(direct)} separate paths join LA and "
                            "LB (a short across the spiral?)")
    floating = [p for p in parts if not p[1]]
    if floating and not allow_floating:
        raise FilamentError("floating", f"{len(floating)} piece group(s) touch no terminal, e.g. "
                            f"near {xy(floating[0][0][0])} um: a piece the current cannot use")
    beyond = sum(len(p[0]) for p in parts if len(p[1]) == 1)
    keep_nodes = set(both[0][0]) if both else set()
    keep_nodes |= {ta, tb}
    keep = [i for i, e in enumerate(edges) if e[0] in keep_nodes and e[1] in keep_nodes]
    # prune via landings
    deg: dict = {}
    for i in keep:
        for a in edges[i][:2]:
            deg[a] = deg.get(a, 0) + 1
    landings = 0
    changed = True
    alive = set(keep)
    while changed:
        changed = False
        for i in list(alive):
            a, b, kind, p = edges[i]
            for end, other in ((a, b), (b, a)):
                if end in (ta, tb) or deg.get(end, 0) != 1:
                    continue
                if kind == "piece" and end in caps and isinstance(other, tuple) \
                        and other[0] == "via":
                    va = vias[other[1]]
                    half = 0.5 * (abs((va.box[2] - va.box[0]) * p.u[0])
                                  + abs((va.box[3] - va.box[1]) * p.u[1]))
                    if max(p.length_at(0.0), p.length_at(p.width)) <= half + _LANDING_UM:
                        alive.discard(i)
                        deg[a] -= 1
                        deg[b] -= 1
                        landings += 1
                        changed = True
                        break
                raise FilamentError("dangling", f"a {kind} element ending near {xy(end)} um "
                                    "leads nowhere: a piece the current cannot use")
            if changed:
                break
    for a, d in deg.items():
        if d == 0:
            continue
        want = 1 if a in (ta, tb) else 2
        if d != want:
            raise FilamentError("junction", f"{d} elements meet at {xy(a)} um: the path from LA "
                                "to LB branches (a short between turns?)")
    # walk
    out = []
    at, prev_i = ta, None
    visited = set()
    while at != tb:
        nxt = [i for i in alive if at in edges[i][:2] and i != prev_i]
        if len(nxt) != 1 or nxt[0] in visited:
            raise FilamentError("junction", f"the path branches or loops at {xy(at)} um")
        i = nxt[0]
        visited.add(i)
        a, b, kind, p = edges[i]
        forward = a == at
        other = b if forward else a
        if kind == "piece":
            out.append(Element(piece=p, forward=forward, node_in=xy(at), node_out=xy(other)))
        else:
            out.append(Element(via=p, node_in=xy(at), node_out=xy(other)))
        at, prev_i = other, i
    if len(visited) != len(alive):
        raise FilamentError("junction", "the path from LA to LB leaves elements out (a loop)")
    return Conductor(tuple(out), (term[0], term[1]), beyond, landings,
                     sum(len(p[0]) for p in floating))


# ---------------------------------------------------------------------------------------
# filaments
# ---------------------------------------------------------------------------------------

def skin_depth_um(rho_ohm_m: float, f_hz: float) -> float:
    """Skin depth sqrt(rho / (pi f mu0)) of a non-magnetic conductor, um."""
    return math.sqrt(rho_ohm_m / (math.pi * f_hz * MU0)) * 1e6


def graded_cells(size: float, n: int, edge: float) -> np.ndarray:
    """Boundaries (n + 1, from 0 to ``size``) of n cells graded geometrically from both
    sides, the outermost cells ``edge`` wide; uniform for n <= 2 or if ``edge`` is no finer
    than size / n."""
    if n < 1:
        raise FilamentError("argument", f"{n} cells")
    if n <= 2 or edge >= size / n:
        return np.linspace(0.0, size, n + 1)
    pw = np.minimum(np.arange(n), n - 1 - np.arange(n))
    lo, hi = 1.0, 2.0
    while np.sum(edge * hi ** pw) < size:
        hi *= 2.0
    for _ in range(200):
        q = 0.5 * (lo + hi)
        if np.sum(edge * q ** pw) < size:
            lo = q
        else:
            hi = q
    h = edge * (0.5 * (lo + hi)) ** pw
    h *= size / h.sum()
    return np.concatenate([[0.0], np.cumsum(h)])


@dataclass(frozen=True, eq=False)
class Filaments:
    """Filaments of a conductor, F of them, in path order. Arrays: p0, p1 (F, 3) start and
    end in the direction of the current from LA to LB, um; width (in-plane, across) and
    thick (F,) um; ohm (F,) resistance; piece (F,) index of the path piece; column (F,)
    index of the (piece, width cell) column; lead (F,) bool, in a lead piece."""

    p0: np.ndarray
    p1: np.ndarray
    width: np.ndarray
    thick: np.ndarray
    ohm: np.ndarray
    piece: np.ndarray
    column: np.ndarray
    lead: np.ndarray
    n_pieces: int

    @property
    def count(self) -> int:
        return len(self.ohm)


def layer_facts(metal: str) -> tuple[float, float, float]:
    """(bottom z um, thickness um, resistivity ohm m) of a metal from the kit's ITF."""
    z, t = pdk.conductor_height(metal)
    return z, t, pdk.sheet_ohm(metal) * t * 1e-6


def mesh(cond: Conductor, nw: int = NW_DEFAULT, nt: int = NT_DEFAULT,
         f_max_hz: float = 0.0, skin_fraction: float = SKIN_FRACTION_DEFAULT) -> Filaments:
    """Split each piece of ``cond`` into nw x nt filaments graded toward the edges and faces
    (edge cell = skin_fraction x skin depth at f_max_hz; uniform for f_max_hz = 0)."""
    if nw < 1 or nt < 1 or skin_fraction <= 0:
        raise FilamentError("argument", f"nw={nw}, nt={nt}, skin_fraction={skin_fraction}")
    p0s, p1s, ws, ts, rs, pcs, cols, leads = [], [], [], [], [], [], [], []
    pieces = [e for e in cond.elements if e.piece is not None]
    col = 0
    for k, el in enumerate(pieces):
        pc = el.piece
        z0, t, rho = layer_facts(pc.layer)
        delta = skin_depth_um(rho, f_max_hz) if f_max_hz > 0 else float("inf")
        vb = graded_cells(pc.width, nw, skin_fraction * delta)
        zb = graded_cells(t, nt, skin_fraction * delta)
        is_lead = k == 0 or k == len(pieces) - 1
        for i in range(nw):
            v, dv = 0.5 * (vb[i] + vb[i + 1]), vb[i + 1] - vb[i]
            sa, sb = pc.s0 + pc.k0 * v, pc.s1 + pc.k1 * v
            if sb - sa <= 0:
                raise FilamentError("shape", f"{pc.layer} piece near {pc.centre} um: a filament "
                                    "of no length")
            a, b = pc.xy(sa, v), pc.xy(sb, v)
            if not el.forward:
                a, b = b, a
            for j in range(nt):
                zc, dz = z0 + 0.5 * (zb[j] + zb[j + 1]), zb[j + 1] - zb[j]
                p0s.append((a[0], a[1], zc))
                p1s.append((b[0], b[1], zc))
                ws.append(dv)
                ts.append(dz)
                rs.append(rho * 1e6 * (sb - sa) / (dv * dz))
                pcs.append(k)
                cols.append(col)
                leads.append(is_lead)
            col += 1
    return Filaments(np.array(p0s), np.array(p1s), np.array(ws), np.array(ts), np.array(rs),
                     np.array(pcs), np.array(cols), np.array(leads, dtype=bool), len(pieces))


# ---------------------------------------------------------------------------------------
# partial inductances
# ---------------------------------------------------------------------------------------

def _g4(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """A function whose d^2/dx^2 d^2/dy^2 is ln sqrt(x^2 + y^2): -Re[z^4 (log z - 25/12)]/24
    with the angle terms written even in x and in y."""
    r2 = x * x + y * y
    lnr = 0.5 * np.log(np.where(r2 > 0, r2, 1.0))
    ax = np.arctan(y / np.where(x != 0, x, 1.0))
    ay = np.arctan(x / np.where(y != 0, y, 1.0))
    ax = np.where(x != 0, ax, 0.0)
    ay = np.where(y != 0, ay, 0.0)
    p = x ** 4 - 6 * x * x * y * y + y ** 4
    return -(p * lnr - 4 * x ** 3 * y * ax - 4 * x * y ** 3 * ay - 25.0 / 12.0 * p) / 24.0


def ln_gmd(dv, dz, a1, b1, a2, b2) -> np.ndarray:
    """ln of the geometric mean distance between two rectangles a1 x b1 and a2 x b2 (sides
    along v and z) whose centres are (dv, dz) apart, exact (16 corner terms)."""
    dv, dz, a1, b1, a2, b2 = np.broadcast_arrays(*(np.asarray(q, float) for q in
                                                    (dv, dz, a1, b1, a2, b2)))
    tot = np.zeros(dv.shape)
    xs = ((dv + (a2 + a1) / 2, 1), (dv + (a2 - a1) / 2, -1), (dv - (a2 - a1) / 2, -1),
          (dv - (a2 + a1) / 2, 1))
    ys = ((dz + (b2 + b1) / 2, 1), (dz + (b2 - b1) / 2, -1), (dz - (b2 - b1) / 2, -1),
          (dz - (b2 + b1) / 2, 1))
    for x, sx in xs:
        for y, sy in ys:
            tot += sx * sy * _g4(x, y)
    return tot / (a1 * b1 * a2 * b2)


def amd_rect(a, b) -> np.ndarray:
    """Arithmetic mean distance between two points of one a x b rectangle (closed form)."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    d = np.hypot(a, b)
    return (a ** 3 / b ** 2 + b ** 3 / a ** 2 + d * (3 - a * a / b ** 2 - b * b / a ** 2)
            + 2.5 * (b * b / a * np.log((a + d) / b) + a * a / b * np.log((b + d) / a))) / 15


def _h2(x, g):
    return x * np.arcsinh(x / g) - np.sqrt(x * x + g * g)


def _parallel_block(t0, t1, v, z, a, b, sign) -> np.ndarray:
    """int int ds dt / r (um) between all pairs of one direction class (with signs)."""
    al, be = np.minimum(t0, t1), np.maximum(t0, t1)
    dv = v[None, :] - v[:, None]
    dz = z[None, :] - z[:, None]
    d2 = dv * dv + dz * dz
    smax = np.maximum.outer(np.maximum(a, b), np.maximum(a, b))
    near = d2 < (_GMD_NEAR * smax) ** 2
    lg = np.empty(d2.shape)
    ii, jj = np.nonzero(near)
    lg[ii, jj] = ln_gmd(dv[ii, jj], dz[ii, jj], a[ii], b[ii], a[jj], b[jj])
    fi, fj = np.nonzero(~near)
    dd2 = d2[fi, fj]
    lg[fi, fj] = 0.5 * np.log(dd2) + ((a[fi] ** 2 + a[fj] ** 2) - (b[fi] ** 2 + b[fj] ** 2)) \
        * (dz[fi, fj] ** 2 - dv[fi, fj] ** 2) / (24 * dd2 * dd2)
    g = np.exp(lg)
    phi = (_h2(be[None, :] - al[:, None], g) - _h2(be[None, :] - be[:, None], g)
           - _h2(al[None, :] - al[:, None], g) + _h2(al[None, :] - be[:, None], g))
    ln_self = ln_gmd(0.0, 0.0, a, b, a, b)
    gs = np.exp(ln_self)
    l = be - al
    np.fill_diagonal(phi, 2 * (l * np.arcsinh(l / gs) - np.sqrt(l * l + gs * gs)
                               + amd_rect(a, b)))
    return phi * np.outer(sign, sign)


_GL4 = np.polynomial.legendre.leggauss(4)
_GL8 = np.polynomial.legendre.leggauss(8)


def _closest(p0, d1, q0, d2):
    """Parameters (0..1) of the closest points of segments p0 + s d1 and q0 + t d2, and
    their distance (segments not parallel)."""
    r = p0 - q0
    a = np.einsum("ij,ij->i", d1, d1)
    e = np.einsum("ij,ij->i", d2, d2)
    f = np.einsum("ij,ij->i", d2, r)
    c = np.einsum("ij,ij->i", d1, r)
    b = np.einsum("ij,ij->i", d1, d2)
    den = a * e - b * b
    s = np.clip((b * f - c * e) / den, 0.0, 1.0)
    t = (b * s + f) / e
    lo, hi = t < 0, t > 1
    t = np.clip(t, 0.0, 1.0)
    s = np.where(lo, np.clip(-c / a, 0.0, 1.0), np.where(hi, np.clip((b - c) / a, 0.0, 1.0), s))
    dist = np.linalg.norm(p0 + s[:, None] * d1 - q0 - t[:, None] * d2, axis=1)
    return s, dist


def _line_integral(x, q0, q1, lq):
    """int ds / |x - r(s)| over the segments q0 -> q1 (length lq), at points x (..., 3)."""
    r1 = np.linalg.norm(x - q0, axis=-1)
    r2 = np.linalg.norm(x - q1, axis=-1)
    # a node of zero weight may sit on the other filament's end: keep the log finite
    return np.log((r1 + r2 + lq) / np.maximum(r1 + r2 - lq, 1e-300))


def _skew_pairs(p0, p1, q0, q1) -> np.ndarray:
    """int int ds dt / r (um) for pairs of non-parallel filaments (rows), quadrature along
    the first of each pair (the shorter one is passed first)."""
    d1, d2 = p1 - p0, q1 - q0
    l1 = np.linalg.norm(d1, axis=1)
    l2 = np.linalg.norm(d2, axis=1)
    s, dist = _closest(p0, d1, q0, d2)
    out = np.empty(len(l1))
    far = dist >= l1
    if far.any():
        x, w = _GL4
        sp = (x + 1) / 2
        pts = p0[far][:, None, :] + sp[None, :, None] * d1[far][:, None, :]
        vals = _line_integral(pts, q0[far][:, None, :], q1[far][:, None, :], l2[far][:, None])
        out[far] = (vals * (w / 2)[None, :]).sum(axis=1) * l1[far]
    near = ~far
    if near.any():
        x, w = _GL8
        x, w = (x + 1) / 2, w / 2
        idx = np.nonzero(near)[0]
        pw = np.where(dist[idx] < 0.01 * l1[idx], 3.0, 2.0)[:, None]
        tot = np.zeros(len(idx))
        for sg in (-1.0, 1.0):
            span = s[idx] if sg < 0 else 1.0 - s[idx]                   # fraction of l1
            frac = s[idx][:, None] + sg * span[:, None] * x[None, :] ** pw
            wt = w[None, :] * pw * x[None, :] ** (pw - 1) * span[:, None]
            pts = p0[idx][:, None, :] + frac[:, :, None] * d1[idx][:, None, :]
            vals = _line_integral(pts, q0[idx][:, None, :], q1[idx][:, None, :],
                                  l2[idx][:, None])
            tot += (vals * wt).sum(axis=1)
        out[idx] = tot * l1[idx]
    return out


def inductance_matrix(fil: Filaments, chunk: int = 200_000) -> np.ndarray:
    """Partial-inductance matrix (F x F, H) of the filaments, signed by their directions."""
    p0, p1 = fil.p0, fil.p1
    d = p1 - p0
    ln = np.linalg.norm(d, axis=1)
    u = d / ln[:, None]
    if np.any(np.abs(u[:, 2]) > 1e-9):
        raise FilamentError("argument", "filaments must be horizontal")
    ang = np.mod(np.arctan2(u[:, 1], u[:, 0]), math.pi)
    ang[ang > math.pi - _ANG] = 0.0
    classes: list[tuple[float, np.ndarray]] = []
    order = np.argsort(ang)
    start = 0
    for k in range(1, len(order) + 1):
        if k == len(order) or ang[order[k]] - ang[order[k - 1]] > _ANG:
            grp = np.sort(order[start:k])
            classes.append((float(np.mean(ang[grp])), grp))
            start = k
    n = len(ln)
    mat = np.zeros((n, n))
    for th, grp in classes:
        c = np.array([math.cos(th), math.sin(th), 0.0])
        nn = np.array([-math.sin(th), math.cos(th), 0.0])
        t0, t1 = p0[grp] @ c, p1[grp] @ c
        sign = np.sign(t1 - t0)
        blk = _parallel_block(t0, t1, p0[grp] @ nn, p0[grp, 2], fil.width[grp],
                              fil.thick[grp], sign)
        mat[np.ix_(grp, grp)] = blk
    for gi in range(len(classes)):
        for gj in range(gi + 1, len(classes)):
            cg = abs(math.cos(classes[gi][0] - classes[gj][0]))
            if cg < 1e-9:
                continue
            ga, gb = classes[gi][1], classes[gj][1]
            ii, jj = np.meshgrid(ga, gb, indexing="ij")
            ii, jj = ii.ravel(), jj.ravel()
            for lo in range(0, len(ii), chunk):
                i, j = ii[lo:lo + chunk], jj[lo:lo + chunk]
                swap = ln[i] > ln[j]
                a_, b_ = np.where(swap, j, i), np.where(swap, i, j)
                val = _skew_pairs(p0[a_], p1[a_], p0[b_], p1[b_])
                val *= np.einsum("ij,ij->i", u[i], u[j])
                mat[i, j] = val
                mat[j, i] = val
    return mat * 1e-7 * 1e-6


# ---------------------------------------------------------------------------------------
# solve
# ---------------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class FilamentResult:
    """Series impedance of a spiral between LA and LB from the filament solve.

    freqs_hz: the frequencies asked, Hz; z_ohm: Z(f) = R + j omega L per frequency, ohm;
    r_ohm, l_h: its real part (ohm) and Im Z / omega (H); r_dc_ohm, l_dc_h: DC resistance
    (ohm) and DC inductance (H); l_lead_h, l_spiral_h, m_lead_spiral_h: the DC partial
    inductance of the two lead pieces (H), of the rest (H) and their mutual (H), with
    l_dc_h = l_lead_h + l_spiral_h + 2 m_lead_spiral_h; lead_um: the two lead pieces'
    lengths on their axes (um); r_eddy_ohm: substrate eddy-current loss resistance per
    frequency, ohm (an extra series resistance, not included in r_ohm); n_pieces,
    n_filaments, n_vias, nw, nt: counts; r_via_ohm: the via arrays in series, ohm;
    solve_s: wall time of the whole solve, s; timings: seconds per stage; currents:
    filament currents (F x (1 + len(freqs)), A for 1 A, DC first) when asked."""

    freqs_hz: tuple[float, ...]
    z_ohm: tuple[complex, ...]
    r_ohm: tuple[float, ...]
    l_h: tuple[float, ...]
    r_dc_ohm: float
    l_dc_h: float
    l_lead_h: float
    l_spiral_h: float
    m_lead_spiral_h: float
    lead_um: tuple[float, float]
    r_eddy_ohm: tuple[float, ...]
    n_pieces: int
    n_filaments: int
    n_vias: int
    nw: int
    nt: int
    r_via_ohm: float
    solve_s: float
    timings: dict = field(default_factory=dict)
    currents: np.ndarray | None = None
    filaments: Filaments | None = None
    conductor: Conductor | None = None


def _bases(fil: Filaments, lmat: np.ndarray):
    r = fil.ohm
    sr = np.sqrt(r)
    scaled = lmat / np.outer(sr, sr)
    lam, q = scipy.linalg.eigh(scaled)
    if lam[0] < -1e-9 * lam[-1]:
        raise FilamentError("matrix", f"partial-inductance matrix not positive definite "
                            f"(least eigenvalue {lam[0]:.3e} of {lam[-1]:.3e} s)")
    bmat = np.zeros((len(r), fil.n_pieces))
    bmat[np.arange(len(r)), fil.piece] = 1.0
    c = q.T @ (bmat / sr[:, None])
    return lam, q, c, sr


def _solve_at(omega: float, lam, q, c, sr):
    dinv = 1.0 / (1.0 + 1j * omega * lam)
    y = c.T @ (c * dinv[:, None])
    v = np.linalg.solve(y, np.ones(c.shape[1], dtype=complex))
    cur = (q @ (dinv * (c @ v))) / sr
    return complex(v.sum()), cur


def solve(gds: str | Path, freqs_hz, *, region: kdb.DBox | None = None,
          terminals: dict | None = None, cell: str | None = None, nw: int = NW_DEFAULT,
          nt: int = NT_DEFAULT, skin_fraction: float = SKIN_FRACTION_DEFAULT,
          substrate_depth_um: float = SUBSTRATE_DEPTH_UM, eddy: bool = True,
          eddy_refine: float = 1.0, allow_floating: bool = False,
          keep_currents: bool = False) -> FilamentResult:
    """Filament solve of the spiral in ``gds`` at ``freqs_hz`` (Hz, each > 0) and at DC.

    region, terminals, cell, allow_floating: see :func:`read_spiral`. nw, nt: filaments
    across the width and thickness of each piece; skin_fraction: edge cell / skin depth at
    the highest frequency. eddy: compute R_eddy (substrate depth ``substrate_depth_um`` um,
    resolution x ``eddy_refine``). keep_currents: keep the filament currents, filaments and
    conductor in the result. FilamentError on a drawing that is not one path."""
    t_start = time.perf_counter()
    freqs = tuple(float(f) for f in np.atleast_1d(np.asarray(freqs_hz, dtype=float)))
    if not freqs or any(not (math.isfinite(f) and f > 0) for f in freqs):
        raise FilamentError("argument", f"frequencies {freqs_hz!r}: each a number > 0 Hz")
    tm = {}
    cond = read_spiral(gds, region=region, terminals=terminals, cell=cell,
                       allow_floating=allow_floating)
    tm["read_s"] = time.perf_counter() - t_start
    t = time.perf_counter()
    fil = mesh(cond, nw, nt, max(freqs), skin_fraction)
    lmat = inductance_matrix(fil)
    tm["matrix_s"] = time.perf_counter() - t
    t = time.perf_counter()
    lam, q, c, sr = _bases(fil, lmat)
    r_via = sum(v.ohm for v in cond.vias)
    # DC
    g = np.bincount(fil.piece, weights=1.0 / fil.ohm, minlength=fil.n_pieces)
    i_dc = 1.0 / (fil.ohm * g[fil.piece])
    r_dc = float(np.sum(1.0 / g)) + r_via
    l_dc = float(i_dc @ lmat @ i_dc)
    lead = fil.lead
    il, isp = np.where(lead, i_dc, 0.0), np.where(lead, 0.0, i_dc)
    l_lead, l_sp, m_ls = float(il @ lmat @ il), float(isp @ lmat @ isp), float(il @ lmat @ isp)
    zs, curs = [], [i_dc.astype(complex)]
    for f in freqs:
        zf, cur = _solve_at(2 * math.pi * f, lam, q, c, sr)
        zs.append(zf + r_via)
        curs.append(cur)
    tm["solve_s"] = time.perf_counter() - t
    t = time.perf_counter()
    cur_mat = np.array(curs).T
    r_eddy = eddy_loss(cond, fil, cur_mat[:, 1:], freqs, substrate_depth_um, eddy_refine) \
        if eddy else tuple(float("nan") for _ in freqs)
    tm["eddy_s"] = time.perf_counter() - t
    pieces = cond.pieces
    leads = (pieces[0].mid_length, pieces[-1].mid_length)
    return FilamentResult(
        freqs_hz=freqs, z_ohm=tuple(zs), r_ohm=tuple(z.real for z in zs),
        l_h=tuple(z.imag / (2 * math.pi * f) for z, f in zip(zs, freqs)), r_dc_ohm=r_dc,
        l_dc_h=l_dc, l_lead_h=l_lead, l_spiral_h=l_sp, m_lead_spiral_h=m_ls, lead_um=leads,
        r_eddy_ohm=tuple(r_eddy), n_pieces=len(pieces), n_filaments=fil.count,
        n_vias=len(cond.vias), nw=nw, nt=nt, r_via_ohm=r_via,
        solve_s=time.perf_counter() - t_start, timings=tm,
        currents=cur_mat if keep_currents else None,
        filaments=fil if keep_currents else None, conductor=cond if keep_currents else None)


# ---------------------------------------------------------------------------------------
# substrate eddy loss
# ---------------------------------------------------------------------------------------

def _current_lines(cond: Conductor, fil: Filaments, cur: np.ndarray):
    """The path's horizontal currents for the eddy loss (um, A for 1 A), closed from LB to
    LA. Lines: one per width column at the layer mid-plane (start, direction, length, z,
    current per frequency). Node moments: at each end of each piece, the sum over its columns
    of current x (column end - node centre), the short links that join the columns to the
    node (so that the current is continuous); position, z, moment (2, per frequency)."""
    ncol = int(fil.column.max()) + 1
    csum = np.zeros((ncol, cur.shape[1]), dtype=complex)
    np.add.at(csum, fil.column, cur)
    first = np.zeros(ncol, dtype=int)
    first[fil.column[::-1]] = np.arange(fil.count)[::-1]
    col_piece = fil.piece[first]
    pieces = [e for e in cond.elements if e.piece is not None]
    zmid = {m: layer_facts(m)[0] + layer_facts(m)[1] / 2 for m in METALS}
    la, lz, lamp, pp, pz, pm = [], [], [], [], [], []
    lb = []
    for k, el in enumerate(pieces):
        z = zmid[el.piece.layer]
        cols = np.nonzero(col_piece == k)[0]
        a = fil.p0[first[cols], :2]
        b = fil.p1[first[cols], :2]
        amp = csum[cols]                                              # (ncols, nf)
        la.append(a)
        lb.append(b)
        lz.append(np.full(len(cols), z))
        lamp.append(amp)
        n_in, n_out = np.array(el.node_in), np.array(el.node_out)
        m_in = np.einsum("cf,cd->df", amp, a - n_in)                  # node -> column starts
        m_out = np.einsum("cf,cd->df", amp, n_out - b)                # column ends -> node
        pp += [n_in, n_out]
        pz += [z, z]
        pm += [m_in, m_out]
    ta = np.array(cond.terminals[0][:2])
    tb = np.array(cond.terminals[1][:2])
    la.append(tb[None, :])
    lb.append(ta[None, :])
    lz.append(np.array([0.5 * (zmid[cond.terminals[0][2]] + zmid[cond.terminals[1][2]])]))
    lamp.append(np.ones((1, cur.shape[1]), dtype=complex))
    a_pts, b_pts = np.concatenate(la), np.concatenate(lb)
    seg = b_pts - a_pts
    ln = np.hypot(seg[:, 0], seg[:, 1])
    keep = ln > 1e-9
    e = seg[keep] / ln[keep][:, None]
    return (a_pts[keep], e, ln[keep], np.concatenate(lz)[keep], np.concatenate(lamp)[keep],
            np.array(pp), np.array(pz), np.array(pm))


def eddy_loss(cond: Conductor, fil: Filaments, cur: np.ndarray, freqs, depth_um: float,
              refine: float = 1.0) -> tuple[float, ...]:
    """Substrate eddy-current loss resistance per frequency (ohm) for the filament currents
    ``cur`` (F x len(freqs), A for 1 A from LA to LB); see the module docstring."""
    if depth_um <= 0 or refine <= 0:
        raise FilamentError("argument", f"depth {depth_um} um, refine {refine}")
    sigma = 1.0 / (pdk.SUBSTRATE_OHM_CM * 1e-2)
    a_pts, e, ln, zs, amps, pp, pz, pm = _current_lines(cond, fil, cur)
    centre = 0.5 * (np.min(a_pts, axis=0) + np.max(a_pts, axis=0))
    a_rel, p_rel = a_pts - centre, pp - centre
    r_max = float(np.max(np.hypot(*(a_rel.T))) + np.max(ln))
    h_min = float(min(np.min(zs), np.min(pz)))
    k_max = 8.0 / h_min
    # radial Gauss-Legendre panels (6 points) two periods of exp(i k 2 r_max) wide
    n_pan = max(8, int(math.ceil(k_max * r_max / (2 * math.pi) * refine)))
    xg, wg = np.polynomial.legendre.leggauss(6)
    edges = np.linspace(0.0, k_max, n_pan + 1)
    # the depth factor (1 - exp(-2 k D)) turns over at k ~ 1 / 2D: panels halving toward 0
    k_lo = 1.0 / (16.0 * depth_um * refine)
    if k_lo < edges[1]:
        inner = edges[1] / 2.0 ** np.arange(1, int(math.log2(edges[1] / k_lo)) + 2)
        edges = np.unique(np.concatenate([[0.0], inner, edges[1:]]))
    kr = np.concatenate([lo + (hi - lo) * (xg + 1) / 2 for lo, hi in zip(edges[:-1], edges[1:])])
    wr = np.concatenate([(hi - lo) * wg / 2 for lo, hi in zip(edges[:-1], edges[1:])])
    ax, ay = amps * e[:, 0:1], amps * e[:, 1:2]
    total = np.zeros(cur.shape[1])
    for k, wk in zip(kr, wr):
        nth = int(math.ceil((2 * k * r_max + 24) * refine))
        th = 2 * math.pi * np.arange(nth) / nth
        kx, ky = k * np.cos(th), k * np.sin(th)
        half = 0.5 * (kx[:, None] * e[None, :, 0] + ky[:, None] * e[None, :, 1]) * ln[None, :]
        ph = kx[:, None] * a_rel[None, :, 0] + ky[:, None] * a_rel[None, :, 1]
        safe = np.where(np.abs(half) > 1e-12, half, 1.0)
        sinc = np.where(np.abs(half) > 1e-12, np.sin(half) / safe, 1.0)
        form = (ln * np.exp(-k * zs))[None, :] * sinc * np.exp(-1j * (ph + half))
        formp = np.exp(-k * pz)[None, :] * np.exp(
            -1j * (kx[:, None] * p_rel[None, :, 0] + ky[:, None] * p_rel[None, :, 1]))
        sx = form @ ax + formp @ pm[:, 0, :]
        sy = form @ ay + formp @ pm[:, 1, :]
        s2 = (np.abs(sx) ** 2 + np.abs(sy) ** 2).sum(axis=0) * (2 * math.pi / nth)
        # polar measure k dk dth; |S|^2 = (mu0 / 2k)^2 |sum|^2; depth factor (1 - e^-2kD) / 2k
        total += wk * k * s2 / (4 * k * k) * (1 - math.exp(-2 * k * depth_um)) / (2 * k)
    # um -> m: k dk dth (1e12) x |sum|^2 (1e-12 A^2 m^2) x 1/k^2 (1e-12) x 1/k (1e-6)
    w_int = MU0 ** 2 / (4 * math.pi ** 2) * total * 1e-18           # int |A|^2 dV, T^2 m^5
    return tuple(float((2 * math.pi * f) ** 2 * sigma * wi) for f, wi in zip(freqs, w_int))
