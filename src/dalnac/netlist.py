"""Write a :class:`~dalnac.layout.cell.Cell` as a SPICE netlist in the kit's LVS form.

One ``.subckt`` per cell with the pins in the cell's order, then one line per device:
``M.. d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1``, ``R.. a b sub rppd w= l=``,
``C.. plus minus cap_cmim w= l=``, ``L.. la lb sub inductor w= s= d= nr_r=`` (the kit's
inductor2; la is the PCell's left lead LA, lb its right lead LB). Sizes are taken from the
same PCell parameters the GDS is drawn from. Lengths in um with the 'u' suffix.
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from dalnac import pdk
from dalnac.layout.cell import PREFIX, TERMINALS, Cell, Device


def device_line(dev: Device) -> str:
    """One netlist line for ``dev``."""
    name = dev.name if dev.name[:1].upper() == PREFIX[dev.model] else PREFIX[dev.model] + dev.name
    nodes = " ".join(dev.nets[t] for t in TERMINALS[dev.model])
    p = dev.params
    if dev.model in (pdk.NMOS, pdk.PMOS):
        size = f"w={p['w']} l={p['l']} ng={p.get('ng', '1')} m={p.get('m', '1')}"
    elif dev.model == pdk.INDUCTOR:
        size = f"w={p['w']} s={p['s']} d={p['d']} nr_r={p['nr_r']}"
    else:
        size = f"w={p['w']} l={p['l']}"
    return f"{name} {nodes} {dev.model} {size}"


def subckt_text(cell: Cell) -> str:
    """The ``.subckt`` block of ``cell``."""
    cell.check()
    lines = [f".subckt {cell.name} " + " ".join(p.name for p in cell.pins)]
    lines += [device_line(d) for d in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write_spice(cell: Cell, path: Path) -> Path:
    """Write the netlist of ``cell`` to ``path`` (whole, through a temporary file)."""
    text = f"* {cell.name}: written by dalnac from the same Cell object as its GDS\n"
    text += subckt_text(cell) + ".end\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".spice", dir=path.parent)
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)
    return path


def emit(cell: Cell, build_dir: Path) -> tuple[Path, Path]:
    """Write ``<cell>.gds`` and ``<cell>.spice`` into ``build_dir``; nothing if the cell is bad."""
    from dalnac.layout.gds import to_layout, write_gds

    cell.check()
    to_layout(cell)  # a bad PCell parameter raises here, before either file is written
    subckt_text(cell)
    build_dir = Path(build_dir)
    return write_gds(cell, build_dir / f"{cell.name}.gds"), write_spice(cell, build_dir / f"{cell.name}.spice")
