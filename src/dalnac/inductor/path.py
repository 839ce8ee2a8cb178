"""Centre line of a drawn inductor2 from LA to LB, as straight segments in 3-D. Lengths in um.

Each merged TopMetal2 or TopMetal1 polygon of the spiral is a strip of constant width w with
two end caps. Its boundary edges are paired with the antiparallel edge a width w away across
the metal; each pair gives a straight piece of centre line, and neighbouring pieces meet where
their lines cross (exact for the octagon's 135-degree bends). A TopVia2 array joins the end of
a TopMetal1 strip to the end of a TopMetal2 strip: both centre lines are cut back to the
array's centre and a vertical segment joins the two metals there. Heights are the metals'
mid-planes in the kit's dielectric stack (:func:`dalnac.pdk.itf_stack`).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from dalnac import pdk
from dalnac.inductor.geometry import Drawn, GeometryError, via_arrays

PAIR_TOL = 0.3
"""Two antiparallel edges pair when their distance is within this fraction of w of w; an
unpaired edge is an end cap when its length is."""


@dataclass(frozen=True)
class Segment:
    """A straight piece of the current path: from a to b (x, y, z in um), on ``layer``
    ('TopMetal2', 'TopMetal1' or 'TopVia2'), ``width`` x ``thick`` cross-section (um);
    ``cuts``: TopVia2 cuts in parallel (vertical segments only)."""

    a: tuple[float, float, float]
    b: tuple[float, float, float]
    layer: str
    width: float
    thick: float
    cuts: int = 0

    @property
    def length(self) -> float:
        return float(np.linalg.norm(np.subtract(self.b, self.a)))


def _strip_line(poly: kdb.Polygon, w: float, where: str) -> np.ndarray:
    """Centre line of one strip polygon (um), from one end cap's middle to the other's."""
    if poly.holes():
        raise GeometryError(f"{where}: a strip with a hole (a closed ring)")
    pts = np.array([(p.x, p.y) for p in poly.each_point_hull()], dtype=float) * pdk.DBU_UM
    n = len(pts)
    a, b = pts, np.roll(pts, -1, axis=0)
    vec = b - a
    length = np.linalg.norm(vec, axis=1)
    unit = vec / length[:, None]
    pairs: list[tuple[int, int, float, float, float]] = []
    paired = np.zeros(n, dtype=bool)
    for i in range(n):
        for j in range(n):
            if i == j or unit[i] @ unit[j] > -0.999:
                continue
            normal = np.array([-unit[i][1], unit[i][0]])
            dist = (a[j] - a[i]) @ normal
            if abs(abs(dist) - w) > PAIR_TOL * w:
                continue
            t = sorted(((a[j] - a[i]) @ unit[i], (b[j] - a[i]) @ unit[i]))
            t0, t1 = max(0.0, t[0]), min(length[i], t[1])
            if t1 - t0 < 1e-3:
                continue
            mid = a[i] + unit[i] * (t0 + t1) / 2 + normal * dist / 2
            if not poly.inside(kdb.Point(round(mid[0] / pdk.DBU_UM), round(mid[1] / pdk.DBU_UM))):
                continue
            pairs.append((i, j, t0, t1, dist))
            paired[i] = paired[j] = True
    # end caps: unpaired edges about w long (shorter unpaired edges are the PCell's jogs)
    caps = [i for i in range(n) if not paired[i] and abs(length[i] - w) <= PAIR_TOL * w]
    if len(caps) != 2:
        raise GeometryError(f"{where}: {len(caps)} end caps on a strip, expected 2")
    c0, c1 = caps
    side = [(k - c0) % n for k in range(n)]          # position along the boundary from cap 0
    first = [p for p in pairs if 0 < side[p[0]] < side[c1]]
    first.sort(key=lambda p: (side[p[0]], p[2]))
    if not first:
        raise GeometryError(f"{where}: no paired edges between the end caps")
    lines = []
    for i, _j, t0, t1, dist in first:
        normal = np.array([-unit[i][1], unit[i][0]])
        base = a[i] + normal * dist / 2
        lines.append((base + unit[i] * t0, base + unit[i] * t1, unit[i]))
    out = [(a[c0] + b[c0]) / 2]
    for (p0, p1, u0), (q0, q1, u1) in zip(lines, lines[1:]):
        cross = u0[0] * u1[1] - u0[1] * u1[0]
        if abs(cross) < 0.03:                        # (nearly) in line: no bend here
            out += [p1, q0]
            continue
        s = ((q0 - p0)[0] * u1[1] - (q0 - p0)[1] * u1[0]) / cross
        out.append(p0 + u0 * s)
    out.append((a[c1] + b[c1]) / 2)
    line = [out[0]]
    for p in out[1:]:
        if np.linalg.norm(p - line[-1]) > 1e-6:
            line.append(p)
    return np.array(line)


def _heights() -> dict[str, tuple[float, float]]:
    """(mid-plane height above the substrate, thickness) of TopMetal1 and TopMetal2, um."""
    out = {}
    for name in ("TopMetal1", "TopMetal2"):
        z0, t = pdk.conductor_height(name)
        out[name] = (z0 + t / 2, t)
    return out


def centre_path(drawn: Drawn) -> list[Segment]:
    """The current path from LA to LB: metal strips and vertical via segments, in order."""
    w = drawn.w
    h = _heights()
    strips: list[tuple[str, np.ndarray]] = []
    for layer, reg in (("TopMetal2", drawn.tm2), ("TopMetal1", drawn.tm1)):
        for k, poly in enumerate(reg.each()):
            strips.append((layer, _strip_line(poly, w, f"{layer} polygon {k}")))
    vias = [(np.array(c), n) for c, n in via_arrays(drawn)]
    # each via array joins the nearest TopMetal1 strip end and the nearest TopMetal2 strip end
    joins: dict[tuple[int, int], int] = {}
    for v, (centre, _cuts) in enumerate(vias):
        for layer in ("TopMetal1", "TopMetal2"):
            best = min(((np.linalg.norm(line[e] - centre), k, e)
                        for k, (lay, line) in enumerate(strips) if lay == layer
                        for e in (0, -1)), default=None)
            if best is None or best[0] > w:
                raise GeometryError(f"TopVia2 array at {centre} reaches no {layer} strip end")
            key = (best[1], best[2])
            if key in joins:
                raise GeometryError(f"two TopVia2 arrays on one strip end at {centre}")
            joins[key] = v
    # cut each joined end back to the via centre, on the strip's last straight piece
    lines = [line.copy() for _lay, line in strips]
    for (k, e), v in joins.items():
        line, centre = lines[k], vias[v][0]
        inner = line[1] if e == 0 else line[-2]
        u = (line[e] - inner) / np.linalg.norm(line[e] - inner)
        line[e] = inner + u * ((centre - inner) @ u)
    # walk from LA's strip end to LB's
    def pin_end(term: str) -> tuple[int, int]:
        box = drawn.pins[term]
        c = np.array([box.center().x, box.center().y], dtype=float) * pdk.DBU_UM
        return min(((np.linalg.norm(lines[k][e] - c), k, e) for k, (lay, _l) in
                    enumerate(strips) if lay == drawn.pin_layer for e in (0, -1)))[1:]
    start, stop = pin_end("LA"), pin_end("LB")
    by_via: dict[int, list[tuple[int, int]]] = {}
    for key, v in joins.items():
        by_via.setdefault(v, []).append(key)
    out: list[Segment] = []
    k, e = start
    used = set()
    while True:
        if k in used:
            raise GeometryError("the centre path runs through a strip twice")
        used.add(k)
        layer = strips[k][0]
        z, t = h[layer]
        line = lines[k] if e == 0 else lines[k][::-1]
        for p, q in zip(line, line[1:]):
            out.append(Segment((p[0], p[1], z), (q[0], q[1], z), layer, w, t))
        end = (k, -1 if e == 0 else 0)
        if end == stop:
            break
        v = joins.get(end)
        if v is None:
            raise GeometryError(f"the centre path ends at strip {k} before LB")
        (nk, ne), = [key for key in by_via[v] if key != end]
        nz = h[strips[nk][0]][0]
        xy = line[-1]
        out.append(Segment((xy[0], xy[1], z), (xy[0], xy[1], nz), "TopVia2", w, w,
                           cuts=vias[v][1]))
        k, e = nk, (0 if ne == 0 else -1)
    if len(used) != len(strips):
        raise GeometryError(f"the path from LA to LB uses {len(used)} of {len(strips)} strips")
    return out
