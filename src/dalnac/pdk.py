"""PDK facts for IHP SG13G2: paths, layers, grid, rule values, device names.

Every other module asks this one for kit facts; none hard-codes a kit path or a layer
number of its own. Lengths are in micrometres unless a name says otherwise.
"""
from __future__ import annotations

import atexit
import functools
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
"""The only kit dalnac knows. A description naming another kit is refused."""

GRID_UM = 0.005
"""Manufacturing grid, um. Every coordinate is rounded (not truncated) onto it."""

DBU_UM = 0.001
"""Database unit of every layout dalnac writes, um."""

TECH_NAME = "sg13g2"
PCELL_LIB = "SG13_dev"

# (layer, datatype) of the drawing layers dalnac draws on. Pins: datatype 2 for the pin
# shape, datatype 25 for the text the LVS deck reads net names from.
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "PolyRes": (128, 0),
    "SalBlock": (28, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
"""Routing metals, bottom up."""

# The cut between each pair of neighbouring metals, bottom up.
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
        ("Metal5", "TopMetal1"): "TopVia1"}


def itf_path() -> Path:
    """The kit's interconnect technology file for typical parasitics (libs.tech/parasitics/itf)."""
    return tech_dir() / "parasitics" / "itf" / "sg13g2_typ.itf"


_ITF_LINE = re.compile(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}")


@functools.cache
def itf() -> dict[str, dict[str, dict[str, str]]]:
    """The ITF's CONDUCTOR and VIA entries: {'CONDUCTOR': {name: fields}, 'VIA': {...}}.

    KitError if the file is missing or holds no conductor or via."""
    path = itf_path()
    if not path.is_file():
        raise KitError(f"kit ITF file not found: {path}")
    out: dict[str, dict[str, dict[str, str]]] = {"CONDUCTOR": {}, "VIA": {}}
    for line in path.read_text().splitlines():
        m = _ITF_LINE.match(line)
        if m:
            out[m.group(1)][m.group(2)] = dict(re.findall(r"(\w+)=([\w.]+)", m.group(3)))
    if not out["CONDUCTOR"] or not out["VIA"]:
        raise KitError(f"{path}: no CONDUCTOR or VIA entry read")
    return out


def sheet_ohm(layer_name: str) -> float:
    """Sheet resistance of a conductor at typical parasitics, ohm/square (ITF RPSQ)."""
    fields = itf()["CONDUCTOR"].get(layer_name)
    if fields is None or "RPSQ" not in fields:
        raise KitError(f"pdk: the ITF gives no sheet resistance for {layer_name!r}")
    return _positive(fields["RPSQ"], f"RPSQ of {layer_name}")


# ITF names of the cuts whose names differ from the drawing layers': a Cont on Activ and on
# GatPoly have separate entries.
_ITF_CUT = {"Cont": "ContIntActiv", "ContPoly": "Cont"}


def cut_ohm(cut: str) -> float:
    """Resistance of one cut at typical parasitics, ohm (ITF RPV). ``cut`` is a drawing cut
    layer (Via1..Via4, TopVia1, TopVia2), 'Cont' (to Activ) or 'ContPoly' (to GatPoly)."""
    fields = itf()["VIA"].get(_ITF_CUT.get(cut, cut))
    if fields is None or "RPV" not in fields:
        raise KitError(f"pdk: the ITF gives no resistance for the cut {cut!r}")
    return _positive(fields["RPV"], f"RPV of {cut}")


def _positive(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{itf_path()}: {what} is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{itf_path()}: {what} is {text!r}, not a resistance > 0")
    return value


def cut_rules(cut: str) -> dict[str, float]:
    """Size, space and metal enclosures (lower, upper) of a cut layer, um; for Via1-Via4 also
    the larger space of a big array (``space_array``, needed in one direction once an array has
    more than ``array_nr`` rows and columns; 0 where the kit has no such rule).

    Enclosures are the kit's larger (end-cap) values on every side, so one square pad
    satisfies every direction.
    """
    if cut == "Via1":
        return {"size": rule("V1_a"), "space": rule("V1_b"),
                "enc_lo": rule("V1_c1"), "enc_up": rule("Vn_c1"),
                "space_array": rule("V1_b1"), "array_nr": rule("V1_b1_nr")}
    if cut in ("Via2", "Via3", "Via4"):
        return {"size": rule("Vn_a"), "space": rule("Vn_b"),
                "enc_lo": rule("Vn_c1"), "enc_up": rule("Vn_c1"),
                "space_array": rule("Vn_b1"), "array_nr": rule("Vn_b1_nr")}
    if cut == "TopVia1":
        return {"size": rule("TV1_a"), "space": rule("TV1_b"),
                "enc_lo": rule("TV1_c"), "enc_up": rule("TV1_d"),
                "space_array": 0.0, "array_nr": 0.0}
    raise KitError(f"pdk: no cut named {cut!r}")


def metal_rules(metal: str) -> dict[str, float]:
    """Least width and space (um) and least area (um^2) of a routing metal."""
    if metal == "Metal1":
        return {"width": rule("M1_a"), "space": rule("M1_b"), "area": rule("M1_d")}
    if metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return {"width": rule("Mn_a"), "space": rule("Mn_b"), "area": rule("Mn_d")}
    if metal == "TopMetal1":
        return {"width": rule("TM1_a"), "space": rule("TM1_b"), "area": 0.0}
    raise KitError(f"pdk: no metal named {metal!r}")

# Device names as the kit's LVS deck and ngspice models spell them.
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"
CMIM = "cap_cmim"
DEVICES = (NMOS, PMOS, RPPD, CMIM)
PCELL_OF = {NMOS: "nmos", PMOS: "pmos", RPPD: "rppd", CMIM: "cmim"}

RPPD_SHEET_OHM = 260.0
"""rppd sheet resistance at res_typ, ohm/square (cornerRES.lib, rsh_rppd)."""
CMIM_F_PER_UM2 = 1.5e-15
"""cap_cmim area capacitance, F/um^2 (the PCell's Cspec of 1.5 fF/um^2)."""
RPPD_DW_UM = 0.012
"""Width the kit's rppd model adds to the drawn width in the body term, um (resistors_mod.lib:
weff = w + 0.006 um in the subckt, xw = 0.006 um in the res_rppd model)."""
CMIM_F_PER_UM_EDGE = 40e-18
"""cap_cmim perimeter capacitance, F/um (cmim_core's CJSW, capacitors_mod.lib)."""

VDD_V = 1.2
"""Nominal supply of the low-voltage devices, V."""


# ---- inductor2 ---------------------------------------------------------------------------
# The kit's spiral inductor. Read in the kit's PCell (sg13g2_pycell_lib/ihp/inductors_code.py)
# and LVS deck (lvs/rule_decks/ind_*.lvs, custom_devices.lvs, custom_reader.lvs), and measured
# by placing the PCell and reading its shapes back (tests/test_inductor_cells.py).
# Drawn: the spiral on TopMetal2; for nr_r >= 2 the underpass and both leads on TopMetal1
# (through TopVia2), for nr_r = 1 the leads on TopMetal2. The two leads end at the PCell's
# bottom edge, y = -1..1 um around x = -/+ x1 (pin shapes on the lead's metal and on IND pin,
# texts LA left, LB right on IND text); an IND octagon from y = 0 up, 30 um beyond the spiral
# on each side, drawn also on PWell block, NoRCX and the no-fill datatype of every layer; a
# TEXT 'inductor2' the LVS deck needs to recognise the device.

INDUCTOR = "inductor"
"""Model name of the spiral in the LVS netlist: the device class the kit's LVS deck extracts
(GeneralNTerminalExtractor 'inductor'); a netlist line naming 'inductor2' does not match."""
INDUCTOR_PCELL = "inductor2"
PCELL_OF[INDUCTOR] = INDUCTOR_PCELL

INDUCTOR_LAYERS: dict[str, tuple[int, int]] = {
    "IND": (27, 0),          # device marker (octagon)
    "IND.pin": (27, 2),      # terminal boxes
    "IND.text": (27, 25),    # texts LA, LB naming the terminals
    "TEXT": (63, 0),         # text 'inductor2'
    "PWell.block": (46, 21),
    "NoRCX": (148, 0),
}
"""(layer, datatype) of the layers the inductor2 PCell draws besides its metals and cuts."""

INDUCTOR_W_MIN_UM = 2.0
"""Least spiral width, um (the PCell's declared Wmin '2u'; TopMetal2 rule TM2_a is 2.0)."""
INDUCTOR_S_MIN_UM = 2.1
"""Least turn spacing, um (the PCell's declared Smin '2.1u')."""
INDUCTOR_WD_STEP_UM = 0.01
"""The PCell truncates w and d down onto this step (GridFix(x/2)*2 on the 5 nm grid), um."""
INDUCTOR_S_STEP_UM = 0.005
"""The PCell truncates s down onto this step, um."""
INDUCTOR_S_DRAWN_EXTRA_UM = 0.01
"""Neighbouring turns are drawn s + 0.01 um apart on the straight sides (each turn's d grows
by 2 (s + w + 0.01)), um."""
INDUCTOR_LVS_REL_TOL = 0.05
"""The kit's LVS compares w, s and d with a relative tolerance of 5 % (EqualDeviceParameters
in custom_devices.lvs; 4 % off matches, 6 % does not); nr_r must be equal."""


def topvia2_rules() -> dict[str, float]:
    """Size, space and enclosures (TopMetal1 below, TopMetal2 above) of TopVia2, um: the cut
    that joins a one-turn spiral's TopMetal2 leads to TopMetal1 (not a router cut)."""
    return {"size": rule("TV2_a"), "space": rule("TV2_b"), "enc_lo": rule("TV2_c"),
            "enc_up": rule("TV2_d")}


def _ind_gridfix(x: float) -> float:
    """The PCell library's GridFix: down onto the 5 nm grid, after adding 0.001 grid steps."""
    return math.floor(x / GRID_UM + 0.001) * GRID_UM


def inductor_min_d_um(w_um: float, s_um: float, nr_r: int) -> float:
    """The least inner diameter d (um) the inductor2 PCell draws for width ``w_um``, spacing
    ``s_um`` (um) and ``nr_r`` turns. The PCell silently draws any smaller d at this value
    while its text keeps the asked d (and LVS then fails).

    The rule of the kit's utility_functions.inductor_minD as the PCell calls it (grid 0.01 um):
    nr_r = 1: 2 GridFix((s + 2 w)(1 + sqrt 2)/2 + 0.02); nr_r = 2: GridFix((GridFix(w/sqrt 2 +
    s/2) + GridFix(0.4143 s) + 0.02 + w) 2 (1 + sqrt 2) + 0.01); nr_r >= 3 (same for every
    nr_r): GridFix(((GridFix(w/sqrt 2 + s/2) + GridFix(0.4143 s)) 2 + 2 s + 4 w)(1 + sqrt 2)).
    Compared with the d the PCell draws in tests/test_inductor_cells.py."""
    if isinstance(nr_r, bool) or not isinstance(nr_r, int) or nr_r < 1:
        raise KitError(f"inductor2: nr_r={nr_r!r}: a whole number of turns >= 1")
    gf, r2, k = _ind_gridfix, math.sqrt(2.0), 1.0 + math.sqrt(2.0)
    w, s = w_um, s_um
    if nr_r == 1:
        d = gf((s + 2 * w) * k / 2 + 0.02) * 2
    elif nr_r == 2:
        d = gf((gf(w / r2 + s / 2) + gf(s * 0.4143) + 0.02 + w) * 2 * k + 0.01)
    else:
        d = gf(((gf(w / r2 + s / 2) + gf(s * 0.4143)) * 2 + 2 * s + 4 * w) * k)
    return round(d, 6)


class KitError(ValueError):
    """A request names a kit, a file or a fact of the kit that is not there."""


def check_kit(name: str) -> str:
    """Return ``name`` if it is the kit dalnac supports, else raise KitError naming it."""
    if name != PDK_NAME:
        raise KitError(f"pdk: unknown kit {name!r}; dalnac supports only {PDK_NAME!r}")
    return name


def pdk_root() -> Path:
    """$PDK_ROOT, the folder holding the kit (not the kit itself)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir() -> Path:
    """The kit folder, $PDK_ROOT/ihp-sg13g2 (never $PDK: this machine's PDK names another kit)."""
    path = pdk_root() / PDK_NAME
    if not path.is_dir():
        raise KitError(f"kit folder not found: {path}")
    return path


def tech_dir() -> Path:
    return kit_dir() / "libs.tech"


def klayout_tech_dir() -> Path:
    return tech_dir() / "klayout" / "tech"


def drc_script() -> Path:
    return klayout_tech_dir() / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return klayout_tech_dir() / "lvs" / "run_lvs.py"


def ngspice_models_dir() -> Path:
    return tech_dir() / "ngspice" / "models"


def spiceinit() -> Path:
    return tech_dir() / "ngspice" / ".spiceinit"


def corner_lib(kind: str) -> Path:
    """Path of the kit's corner library for ``kind`` in {'mos', 'res', 'cap'}."""
    name = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}[kind]
    return ngspice_models_dir() / name


def tool_env(extra: dict[str, str] | None = None) -> dict[str, str]:
    """Environment for a kit tool: PDK pinned to ihp-sg13g2, one thread per process."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root())
    env["KLAYOUT"] = "1"
    env["OMP_NUM_THREADS"] = "1"
    env["OPENBLAS_NUM_THREADS"] = "1"
    if extra:
        env.update(extra)
    return env


def copy_spiceinit(folder: Path) -> Path:
    """Copy the kit's .spiceinit beside a deck in ``folder``; return the copy's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dest = folder / ".spiceinit"
    shutil.copyfile(spiceinit(), dest)
    return dest


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py and run_lvs.py ($PYTHON_EXE: it has klayout)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise KitError("no Python for the kit's scripts: set PYTHON_EXE")
    return exe


@functools.cache
def rules() -> dict[str, float]:
    """The kit DRC deck's rule values (um, or counts), read from its default JSON."""
    path = klayout_tech_dir() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"kit rule table not found: {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(name: str) -> float:
    """One rule value by the kit's name, e.g. rule('M1_b') -> 0.18 (um)."""
    table = rules()
    if name not in table:
        raise KitError(f"pdk: no rule named {name!r} in the kit's table")
    return float(table[name])


def min_w_um(device: str) -> float:
    """Least drawn width the kit allows for ``device``, um."""
    return {NMOS: rule("Act_a"), PMOS: rule("Act_a"), RPPD: rule("Rppd_a"),
            CMIM: rule("Mim_a")}[device]


def min_l_um(device: str) -> float:
    """Least drawn length the kit allows for ``device``, um."""
    return {NMOS: rule("Gat_a"), PMOS: rule("Gat_a"), RPPD: rule("Rppd_e"),
            CMIM: rule("Mim_a")}[device]


def snap(value_um: float) -> float:
    """Round ``value_um`` to the nearest grid point, halves away from zero (never truncate), um."""
    steps = abs(value_um) / GRID_UM
    n = math.floor(steps + 0.5 + 1e-9)
    return round(math.copysign(n * GRID_UM, value_um), 6) if n else 0.0


def to_dbu(value_um: float) -> int:
    """``value_um`` on the grid, in database units (integers)."""
    return int(round(snap(value_um) / DBU_UM))


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of a drawing layer by the kit's name (numbers as in sg13g2.map)."""
    found = LAYERS.get(name)
    if found is None:
        raise KitError(f"pdk: no layer named {name!r}")
    return found


@functools.cache
def pcell_library():
    """Load the kit's SG13_dev PCell library into this process's klayout module."""
    os.environ["KLAYOUT"] = "1"  # before import: some PCells change their parameters otherwise
    os.environ.setdefault("PDK", PDK_NAME)
    base = tech_dir() / "klayout" / "python"
    for sub in (base, base / "pycell4klayout-api" / "source" / "python"):
        if not sub.is_dir():
            raise KitError(f"kit PCell folder not found: {sub}")
        if str(sub) not in sys.path:
            sys.path.insert(0, str(sub))
    import tempfile

    import klayout.db as kdb

    # The kit's library writes preprocessed copies of its PCell modules to
    # <tempdir>/<module>_pre.py and imports them from there: two processes loading it at once
    # with one temporary folder race on those files (seen here: FileNotFoundError on
    # rfpmos_code.py). Each process loads it from a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="dalnac_pcells_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the library)
    finally:
        tempfile.tempdir = shared

    lib = kdb.Library.library_by_name(PCELL_LIB)
    if lib is None:
        raise KitError(f"PCell library {PCELL_LIB} did not register")
    return lib


# ---- inductor model: dielectric stack and substrate ---------------------------------------
# Kit facts the lumped inductor model (dalnac.inductor.model) needs: the dielectric stack of
# the kit's ITF for typical parasitics and the substrate resistivity of its process spec.

_ITF_LAYER = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}")


@functools.cache
def itf_stack() -> tuple[tuple[str, str, float, float, float], ...]:
    """The ITF's layers bottom up as (kind, name, z_bottom, thickness, er); um above the
    bottom of the lowest dielectric (the silicon under field oxide); er 0 for a conductor.

    Read as the ITF format (StarRC's) is commonly read, a reading taken from that format's
    usual use and not from a document on this machine: dielectrics are stacked in the file's
    order (top first); a conductor starts at the bottom of the dielectric written just above
    it and adds no height. The file fits that reading: each conductor fits in the dielectrics
    above it (Activ 0.398 um in fox 0.4 um, TopMetal1 2.0 um in oxTopMetal1 4.8 um, TopMetal2
    3.0 um in the two 1.5 um oxTopMetal2 entries), GatPoly (0.16 um, over nitride 0.04 um into
    dummyOx) excepted. Stacking the conductors' thicknesses as well would put TopMetal2 at
    16.57 um instead of 11.63 um. KitError on a missing file, a missing or non-positive
    thickness or permittivity, or a conductor with no dielectric above it."""
    path = itf_path()
    if not path.is_file():
        raise KitError(f"kit ITF file not found: {path}")
    rows = []
    for line in path.read_text().splitlines():
        m = _ITF_LAYER.match(line)
        if m:
            fields = dict(re.findall(r"(\w+)=([\w.]+)", m.group(3)))
            t = _positive_field(fields, "THICKNESS", m.group(2))
            er = _positive_field(fields, "ER", m.group(2)) if m.group(1) == "DIELECTRIC" else 0.0
            rows.append((m.group(1), m.group(2), t, er))
    if not rows:
        raise KitError(f"{path}: no DIELECTRIC or CONDUCTOR entry read")
    out, z, above = [], 0.0, None
    pending: list[tuple[str, float]] = []
    for kind, name, t, er in reversed(rows):       # bottom up
        if kind == "CONDUCTOR":
            pending.append((name, t))
            continue
        for cname, ct in pending:                  # conductors start at this dielectric's bottom
            out.append(("CONDUCTOR", cname, z, ct, 0.0))
        pending = []
        out.append(("DIELECTRIC", name, z, t, er))
        z = round(z + t, 6)
        above = name
    if pending or above is None:
        raise KitError(f"{path}: conductor(s) {[n for n, _ in pending]} with no dielectric above")
    return tuple(sorted(out, key=lambda r: (r[2], r[0])))


def _positive_field(fields: dict[str, str], key: str, name: str) -> float:
    if key not in fields:
        raise KitError(f"{itf_path()}: {name} has no {key}")
    return _positive(fields[key], f"{key} of {name}")


def conductor_height(name: str) -> tuple[float, float]:
    """(bottom height, thickness) of a conductor in the ITF stack, um (see itf_stack)."""
    for kind, lname, z, t, _er in itf_stack():
        if kind == "CONDUCTOR" and lname == name:
            return z, t
    raise KitError(f"pdk: the ITF stack has no conductor {name!r}")


def dielectric_t_over_er(z0: float, z1: float) -> float:
    """Sum of thickness / er of the ITF dielectrics between heights z0 < z1 (um): the
    insulator of a plate capacitor between those heights is eps0 / this (per um^2, um)."""
    if not 0.0 <= z0 < z1:
        raise KitError(f"pdk: heights {z0}, {z1} um are not 0 <= z0 < z1")
    total, top = 0.0, 0.0
    for kind, _name, z, t, er in itf_stack():
        if kind != "DIELECTRIC":
            continue
        top = max(top, z + t)
        lo, hi = max(z, z0), min(z + t, z1)
        if hi > lo:
            total += (hi - lo) / er
    if z1 > top + 1e-9:
        raise KitError(f"pdk: height {z1} um is above the ITF stack ({top} um)")
    return total


SUBSTRATE_OHM_CM = 50.0
"""Substrate resistivity, ohm cm: the target of RSBLK ('Substrate Resistivity', min 37.5,
max 62.5) in the kit's process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, read
as text extracted from the PDF here; the unit is garbled in that text and taken as ohm cm)."""
INDUCTOR_TERMINALS = ("LA", "LB")
"""The inductor2 PCell's terminal texts, left and right lead (its IND texts)."""
