"""dalnac's guard-ring rule, in KLayout Python: every MOS array sits in a closed ring of
its own substrate tie.

Extraction cannot see a missing ring (the substrate is one net either way), so this rule
must. An nmos array is a merged region of n+ Activ carrying gates (Activ outside pSD and
NWell, overlapped by GatPoly); its tie is p+ Activ (Activ inside pSD, outside NWell). A
pmos array is p+ Activ with gates inside NWell; its tie is n+ Activ inside NWell. The rule
holds for an array when one hole of a tie polygon contains the whole array, when the
Metal1 drawn over that tie also closes around the array, and when the tie carries Cont
on each of its four sides. Lengths in um.

    python -m dalnac.signoff.guardring CELL.gds [TOPCELL]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from dalnac import pdk


class GuardRingError(RuntimeError):
    """The rule could not run (no file, no top cell, no arrays)."""


@dataclass
class ArrayVerdict:
    kind: str                       # 'nmos' or 'pmos'
    bbox_um: tuple[float, float, float, float]
    gates: int
    ok: bool
    reason: str


@dataclass
class GuardRingResult:
    arrays: list[ArrayVerdict] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return bool(self.arrays) and all(a.ok for a in self.arrays)

    def report(self) -> str:
        lines = [f"guard-ring rule: {len(self.arrays)} array(s) checked"]
        for a in self.arrays:
            x0, y0, x1, y1 = a.bbox_um
            lines.append(f"  {a.kind} array at ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f}) um, "
                         f"{a.gates} gate(s): {'PASS' if a.ok else 'FAIL'} - {a.reason}")
        lines.append("guard-ring rule: " + ("PASS" if self.ok else "FAIL"))
        return "\n".join(lines)


def _region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    layer, dt = pdk.LAYERS[name]
    li = ly.find_layer(layer, dt)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _closes_around(ring: kdb.Region, target: kdb.Box) -> tuple[kdb.Polygon, kdb.Box] | None:
    """(polygon of ``ring``, bbox of its hole) for a hole that contains ``target``, if any."""
    for poly in ring.each():
        for h in range(poly.holes()):
            hole = kdb.Polygon(list(poly.each_point_hole(h)))
            if (kdb.Region(target) - kdb.Region(hole)).is_empty():
                return poly, hole.bbox()
    return None


def check_layout(ly: kdb.Layout, top: kdb.Cell) -> GuardRingResult:
    """Apply the rule to every MOS array in ``top`` (flattened view)."""
    activ = _region(ly, top, "Activ")
    psd = _region(ly, top, "pSD")
    nwell = _region(ly, top, "NWell")
    poly = _region(ly, top, "GatPoly")
    cont = _region(ly, top, "Cont")
    m1 = _region(ly, top, "Metal1")
    gates = activ & poly
    kinds = {
        "nmos": ((activ - psd - nwell), (activ & psd) - nwell),
        "pmos": (((activ & psd) & nwell), (activ - psd) & nwell),
    }
    result = GuardRingResult()
    for kind, (diff, tie) in kinds.items():
        diff_gated = diff.interacting(gates)
        for arr in diff_gated.each():
            box = arr.bbox()
            n_gates = (kdb.Region(arr) & gates).count()
            bbox_um = tuple(v * ly.dbu for v in (box.left, box.bottom, box.right, box.top))
            found = _closes_around(tie, box)
            if found is None:
                result.arrays.append(ArrayVerdict(kind, bbox_um, n_gates, False,
                                                  "no closed substrate-tie ring around it"))
                continue
            ring, hb = found
            if _closes_around(m1 & kdb.Region(ring), box) is None:
                result.arrays.append(ArrayVerdict(kind, bbox_um, n_gates, False,
                                                  "the ring's Metal1 does not close around it"))
                continue
            rb = ring.bbox()
            sides = {  # the ring's four straight sides, corners excluded
                "bottom": kdb.Box(hb.left, rb.bottom, hb.right, hb.bottom),
                "top": kdb.Box(hb.left, hb.top, hb.right, rb.top),
                "left": kdb.Box(rb.left, hb.bottom, hb.left, hb.top),
                "right": kdb.Box(hb.right, hb.bottom, rb.right, hb.top),
            }
            ring_cont = cont & kdb.Region(ring)
            bare = [s for s, b in sides.items() if (ring_cont & kdb.Region(b)).is_empty()]
            if bare:
                result.arrays.append(ArrayVerdict(kind, bbox_um, n_gates, False,
                                                  f"no Cont on the ring's {', '.join(bare)} side"))
                continue
            result.arrays.append(ArrayVerdict(kind, bbox_um, n_gates, True,
                                              f"closed {'ptap' if kind == 'nmos' else 'ntap'} "
                                              f"ring with Metal1 and {ring_cont.count()} contacts"))
    return result


def check_gds(gds: Path, topcell: str | None = None) -> GuardRingResult:
    """Read ``gds`` and apply the rule; raise GuardRingError if it cannot run or finds no array."""
    gds = Path(gds)
    if not gds.is_file():
        raise GuardRingError(f"guard-ring rule: no GDS at {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise GuardRingError(f"guard-ring rule: cannot read {gds}: {exc}") from None
    if topcell:
        top = ly.cell(topcell)
        if top is None:
            raise GuardRingError(f"guard-ring rule: no cell {topcell!r} in {gds}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise GuardRingError(f"guard-ring rule: {len(tops)} top cells in {gds}; name one")
        top = tops[0]
    result = check_layout(ly, top)
    if not result.arrays:
        raise GuardRingError(f"guard-ring rule: no MOS array found in {gds}; nothing was checked")
    return result


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: python -m dalnac.signoff.guardring CELL.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        res = check_gds(Path(argv[1]), argv[2] if len(argv) > 2 else None)
    except GuardRingError as exc:
        print(exc, file=sys.stderr)
        return 2
    print(res.report())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
