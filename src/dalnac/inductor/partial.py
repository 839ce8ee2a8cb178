"""Inductance of a drawn spiral as a sum of partial inductances over its centre-line segments.

A second method for the model's L (:mod:`dalnac.inductor.model`) that shares none of the
model's spiral expression: L = sum_i L_i + sum_(i != j) M_ij over the straight segments of the
path from LA to LB (:func:`dalnac.inductor.path.centre_path`), the partial-inductance method
of H. M. Greenhouse ("Design of planar rectangular microelectronic inductors", IEEE Trans.
PHP, 1974) and A. E. Ruehli (IBM J. Res. Dev., 1972), extended to segments at any angle.
L_i: a straight bar of the segment's width and thickness (Grover's expression, the same as
model.bar_l). M_ij: the Neumann integral of two filaments on the segments' centre lines,
mu0 / (4 pi) u_i.u_j int int ds dt / r, the inner integral in closed form (asinh), the outer
by scipy's quad; collinear pairs in closed form. Filaments stand for the bars' sections, so
mutuals of close parallel bars are off by their geometric-mean-distance correction (about 1 %
for neighbouring turns). Units: um in, H out.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.integrate import quad

from dalnac.inductor.model import MU0, bar_l
from dalnac.inductor.path import Segment


def _collinear_m(l1: float, l2: float, gap: float) -> float:
    """Neumann mutual of two collinear filaments l1, l2 a gap apart (um), both pointing the
    same way, H: mu0/(4 pi) [F(l1+l2+g) - F(l1+g) - F(l2+g) + F(g)], F(x) = x ln x."""
    def f(x: float) -> float:
        return x * math.log(x) if x > 0 else 0.0
    return MU0 / (4 * math.pi) * (f(l1 + l2 + gap) - f(l1 + gap) - f(l2 + gap) + f(gap)) * 1e-6


def mutual(s1: Segment, s2: Segment) -> float:
    """Signed mutual partial inductance of two segments' centre-line filaments, H."""
    a1, b1, a2, b2 = (np.asarray(p, dtype=float) for p in (s1.a, s1.b, s2.a, s2.b))
    l1, l2 = np.linalg.norm(b1 - a1), np.linalg.norm(b2 - a2)
    u1, u2 = (b1 - a1) / l1, (b2 - a2) / l2
    cos = float(u1 @ u2)
    if abs(cos) < 1e-12:
        return 0.0
    if abs(abs(cos) - 1) < 1e-12:
        off = a2 - a1 - ((a2 - a1) @ u1) * u1
        if np.linalg.norm(off) < 1e-9:            # on one line
            t = sorted([(a2 - a1) @ u1, (b2 - a1) @ u1])
            if t[0] >= l1 - 1e-9:
                gap = t[0] - l1
            elif t[1] <= 1e-9:
                gap = -t[1]
            else:
                raise ValueError("collinear segments overlap")
            return math.copysign(_collinear_m(l1, l2, gap), cos)

    def inner(s: float) -> float:
        p = a1 + s * u1 - a2
        a = p @ u2
        b = math.sqrt(max(p @ p - a * a, 0.0))
        if b < 1e-12:
            b = 1e-12
        return math.asinh((l2 - a) / b) + math.asinh(a / b)

    val, _err = quad(inner, 0.0, l1, limit=200, epsabs=1e-10, epsrel=1e-8)
    return MU0 / (4 * math.pi) * cos * val * 1e-6


def self_l(seg: Segment) -> float:
    """Partial self-inductance of one segment as a bar, H."""
    return bar_l(seg.length, seg.width, seg.thick)


def partial_l(path: list[Segment]) -> float:
    """Inductance of the whole path (sum of all self and mutual partial inductances), H."""
    total = sum(self_l(s) for s in path)
    for i in range(len(path)):
        for j in range(i + 1, len(path)):
            total += 2 * mutual(path[i], path[j])
    return total
