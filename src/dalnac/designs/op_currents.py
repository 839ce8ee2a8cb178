"""DC currents of a design's branches from the schematic's operating point (ngspice .op).

The router sizes wires and cuts for the DC current each branch carries (router.DC_DROP_BUDGET_V);
this module gives those currents: the schematic netlist the compiler writes for a cell is run
through the DC bench (dalnac.benches.dc, 50 ohm terminations, the design's bias) at every corner
combination of the specification, and each MOS array's drain current (the sum of |ids| of its
fingers, dummies included) is taken at the corner where it is largest. Currents in A.
"""
from __future__ import annotations

import concurrent.futures as cf
import functools
import math
import tempfile
from pathlib import Path

from dalnac.benches.dc import run_op
from dalnac.benches.netlist_prep import prepare_text
from dalnac.benches.runner import BenchError
from dalnac.benches.setup import Bench, check_bias
from dalnac.figures import Corner
from dalnac.layout.cell import Cell
from dalnac.netlist import subckt_text
from dalnac.provenance import cores
from dalnac import pdk


def array_of(instance: str) -> str:
    """The array an instance belongs to, as the netlist names it: 'XM1_7' -> 'M1', 'XM2_DL' ->
    'M2' (the tiler's device names '{array}_{k}', behind the bench's 'X' prefix)."""
    name = instance[1:] if instance[:1].upper() == "X" else instance
    base, sep, k = name.rpartition("_")
    if not sep or not base or not k:
        raise BenchError(f"instance {instance!r} is not named '<array>_<k>'")
    return base.upper()


def _corners() -> list[Corner]:
    from dalnac.spec import load_limits

    c = load_limits().corners
    return [c.typical, *c.extremes]


@functools.cache
def _currents(netlist_text: str, cell: str, bias: tuple[tuple[str, float], ...],
              corners: tuple[Corner, ...]) -> dict[str, float]:
    prepared = prepare_text(netlist_text, cell, merge_parallel=False)
    mos = [i for i in prepared.instances if i.model in (pdk.NMOS, pdk.PMOS)]
    if not mos:
        raise BenchError(f"{cell}: no MOS device in the schematic netlist")
    probes = {f"ids{k}": f"@n.xdut.{i.inst.lower()}.n{i.model}[ids]" for k, i in enumerate(mos)}
    best: dict[str, float] = {}
    with tempfile.TemporaryDirectory(prefix="dalnac_op_") as tmp:
        def one(k: int, corner: Corner) -> dict[str, float]:
            bench = Bench(prepared=prepared, corner=corner, bias=check_bias(dict(bias)))
            dc = run_op(bench, Path(tmp) / f"c{k}", probes)
            out: dict[str, float] = {}
            for j, inst in enumerate(mos):
                name = array_of(inst.inst)
                if not math.isfinite(dc.probes[f"ids{j}"]):
                    raise BenchError(f"{cell}: ids of {inst.inst} at {corner.name} is "
                                     f"{dc.probes[f'ids{j}']}")
                out[name] = out.get(name, 0.0) + abs(dc.probes[f"ids{j}"]) * inst.values.get("m", 1.0)
            return out
        with cf.ThreadPoolExecutor(max_workers=max(1, min(len(corners), cores()))) as pool:
            for res in pool.map(lambda kc: one(*kc), enumerate(corners)):
                for name, i in res.items():
                    best[name] = max(best.get(name, 0.0), i)
    return best


def array_currents(cell: Cell, bias: dict[str, float],
                   corners: list[Corner] | None = None) -> dict[str, float]:
    """Largest DC drain current (A) of each MOS array of ``cell`` over ``corners`` (default:
    the typical and all 16 extreme combinations of the specification), from the .op of the
    cell's schematic netlist with ``bias`` ({'VB': V, 'VCAS': V}). Raises BenchError when a run
    fails or a current cannot be read."""
    text = subckt_text(cell) + ".end\n"
    key = tuple(sorted((k, float(v)) for k, v in bias.items()))
    return dict(_currents(text, cell.name, key, tuple(corners or _corners())))
