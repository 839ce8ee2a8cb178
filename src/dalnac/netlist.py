"""Write a :class:`~dalnac.layout.cell.Cell` as a SPICE netlist in the kit's LVS form.

One ``.subckt`` per cell with the pins in the cell's order, then one line per device:
``M.. d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=1``, ``R.. a b sub rppd w= l=``,
``C.. plus minus cap_cmim w= l=``, ``L.. la lb sub inductor w= s= d= nr_r=`` (the kit's
inductor2; la is the PCell's left lead LA, lb its right lead LB). Sizes are taken from the
same PCell parameters the GDS is drawn from. Lengths in um with the 'u' suffix.

The kit has no simulation model for inductor2, so a cell that holds one also gets a
*simulation netlist* beside its LVS netlist (``<cell>.sim.spice``, :func:`sim_text`): each
spiral's lumped model (:mod:`dalnac.inductor.model`) as a subcircuit, then the cell's subckt
with each ``L..`` line replaced by an instance ``X<name> la lb sub <model>`` of it; every other
line is the LVS netlist's. The stitched netlist (dalnac.signoff.stitch) uses the same model
subcircuits under the same names.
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
    return _write_whole(text + subckt_text(cell) + ".end\n", path)


def has_inductor(cell: Cell) -> bool:
    """Whether ``cell`` holds an inductor2."""
    return any(d.model == pdk.INDUCTOR for d in cell.devices)


def sim_path(build_dir: Path, cell_name: str) -> Path:
    """Where :func:`emit` writes the simulation netlist of a cell that holds an inductor."""
    return Path(build_dir) / f"{cell_name}.sim.spice"


def sim_text(cell: Cell, mos_params: dict[str, str] | None = None) -> str:
    """The simulation netlist of ``cell``: each inductor2's model subcircuit, then the cell's
    subckt with each inductor line an instance of its model (see the module's docstring).
    ``mos_params``: model parameters added to every MOS line (e.g. {'rfmode': '1'}, the kit
    model's RF form), which the LVS netlist does not carry."""
    from dalnac.inductor import model as ind_model

    cell.check()
    extra = "".join(f" {k}={v}" for k, v in (mos_params or {}).items())
    lines = [f"* {cell.name}: simulation netlist written by dalnac from the same Cell object as "
             "its GDS or its schematic; each inductor2 is its lumped model "
             "(dalnac.inductor.model)" + (f"; MOS lines carry{extra}" if extra else "")]
    for dev in cell.devices:
        if dev.model == pdk.INDUCTOR:
            lines += ind_model.from_params(dev.params).subckt(
                ind_model.subckt_name(cell.name, dev.name)).rstrip("\n").splitlines()
    lines.append(f".subckt {cell.name} " + " ".join(p.name for p in cell.pins))
    for dev in cell.devices:
        if dev.model == pdk.INDUCTOR:
            nodes = " ".join(dev.nets[t] for t in TERMINALS[dev.model])
            lines.append(f"X{dev.name} {nodes} {ind_model.subckt_name(cell.name, dev.name)}")
        elif dev.model in (pdk.NMOS, pdk.PMOS):
            lines.append(device_line(dev) + extra)
        else:
            lines.append(device_line(dev))
    lines += [f".ends {cell.name}", ".end"]
    return "\n".join(lines) + "\n"


def _write_whole(text: str, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".spice", dir=path.parent)
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)
    return path


def emit_schematic(cell: Cell, build_dir: Path,
                   mos_params: dict[str, str] | None = None) -> tuple[Path, Path]:
    """Write a schematic cell's (no layout) LVS-form netlist ``<cell>.spice`` and its
    simulation netlist ``<cell>.sim.spice`` (:func:`sim_text` with ``mos_params``) into
    ``build_dir``; nothing if the cell is bad. Returns (LVS netlist, simulation netlist)."""
    cell.check()
    text = (f"* {cell.name}: schematic netlist written by dalnac from its description "
            "(no layout yet)\n" + subckt_text(cell) + ".end\n")
    sim = sim_text(cell, mos_params)
    build_dir = Path(build_dir)
    return (_write_whole(text, build_dir / f"{cell.name}.spice"),
            _write_whole(sim, sim_path(build_dir, cell.name)))


def emit(cell: Cell, build_dir: Path) -> tuple[Path, Path]:
    """Write ``<cell>.gds`` and ``<cell>.spice`` into ``build_dir``, and ``<cell>.sim.spice``
    (:func:`sim_text`) when the cell holds an inductor2; nothing if the cell is bad. Returns the
    GDS and the LVS netlist."""
    from dalnac.layout.gds import to_layout, write_gds

    cell.check()
    to_layout(cell)  # a bad PCell parameter raises here, before either file is written
    subckt_text(cell)
    sim = sim_text(cell) if has_inductor(cell) else None
    build_dir = Path(build_dir)
    out = write_gds(cell, build_dir / f"{cell.name}.gds"), write_spice(cell, build_dir / f"{cell.name}.spice")
    if sim is not None:
        _write_whole(sim, sim_path(build_dir, cell.name))
    return out
