# dalnac

A device-array compiler for IHP SG13G2 in Python 3.11, and the UWB receive front end built
with it. From a Python description it tiles the kit's SG13_dev PCells (sg13_lv_nmos unit
fingers, rppd, cap_cmim) into cells with shared diffusion, dummies, guard rings and routes
from its own router; one `Cell` object writes both the GDS and the SPICE netlist.

The specification is `../shared/specification/uwb-lna.toml`; the project's own copy of its
limits is `src/dalnac/limits.toml`, and a test keeps the two equal.

## Two commands on a fresh machine

```sh
make setup lna      # install, then generate, sign off, extract, simulate and judge the LNA core
make test           # the tests (pytest); .ci/run calls this after `make setup lna`
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2`
itself: this machine's default `PDK` names another kit, and the kit's `.spiceinit`, which
the benches copy beside each deck, reads `$PDK`.

## What `make lna` runs

`python -m dalnac.flow lna_core_small --corners ci`, one gate per step; a step that fails or
cannot run makes the flow exit non-zero. Its record is `build/lna_core_small/flow.json`, its
report `build/lna_core_small/report.md` (`make report` copies it to `reports/`).

| step | what | verdict from |
|---|---|---|
| gen | `dalnac.designs.lna_core_small.build()` sizes the core (`designs/sizing.py`, hand equations), tiles and routes it, writes `<cell>.gds` and `<cell>.spice` | a bad description raises, naming the field and value; nothing is written |
| drc | the kit's `run_drc.py`: every table, the extra rules and the antenna rules, no density (density is judged on a finished tile only) | the marker count parsed from the report database, which must be 0 |
| lvs | the kit's `run_lvs.py --run_mode=deep`, the cell wrapped in a parent `<cell>_lvs` that instantiates it by position, so a reordered `.subckt` port line shows | the `.lvsdb` cross-reference (the script exits 0 on a mismatch) |
| guard | dalnac's guard-ring rule (`signoff/guardring.py`): each MOS array in a closed ring of its own substrate tie, with Metal1 and contacts | each array reported |
| pex | klayout-pex (`kpex`, 2.5D engine, `--blackbox True` so cap_cmim stays a kit device) | its netlist, read strictly; extracted C on IN and OUT reported |
| sim | ngspice benches on the extracted netlist at the typical corner and two extremes: `.sp` 0.1-20 GHz (S21, S11, K, \|Delta\|, Touchstone read with scikit-rf), `.noise` (NF), two-tone `.tran` at 4 GHz (IIP3), `.op` (PDC) | a crash or a run with no data raises |
| judge | `python -m dalnac.judge`: worst value, corner, frequency, limit, margin per row, then the list of unmet figures | a row of `reports/met.toml` missed fails |

Other targets: `make drc`, `make lvs`, `make guard`, `make pex` (generation plus that step),
`make corners` (all 17 corner combinations of the specification), `make judge`.

## Layout of the house

- `src/dalnac/pdk.py`: every kit fact (paths, layers, grid, rule values read from the kit's
  DRC table, device names).
- `src/dalnac/layout/`: `cell.py` (the Cell), `gds.py` (GDS writer), `tiler.py` (nmos unit-finger
  arrays with dummies and guard ring), `router.py` (wires, via stacks, short check), `pcells.py`.
- `src/dalnac/netlist.py`: the netlister (kit LVS form).
- `src/dalnac/designs/`: hand models, sizing, and the designs (`lna_core_small.py`).
- `src/dalnac/signoff/`: DRC, LVS, guard-ring rule and extraction wrappers; each parses the
  tool's own report and raises when it cannot.
- `src/dalnac/benches/`: ngspice control scripts rendered from jinja2 templates, runners and
  readers.
- `src/dalnac/judge.py`, `spec.py`, `limits.toml`, `built.toml`: the specification judge.
- `tests/`: pytest; `tests/faults/` holds the planted faults as patches, `tests/cases/` test
  inputs the project writes, `tests/fixtures/` files taken from elsewhere.

## Tools and where they come from

| tool | from |
|---|---|
| ngspice 45, KLayout 0.30 (the kit's DRC and LVS decks run under `$PYTHON_EXE` or `python3` with the klayout module) | the machine image; `scripts/setup.sh` installs Debian's packages if they are missing |
| IHP SG13G2 kit (PCells, decks, ngspice models) | `$PDK_ROOT/ihp-sg13g2` |
| numpy, scipy, scikit-rf, jinja2, pytest, klayout (Python module) | PyPI, into `.venv` (Python 3.11) |
| klayout-pex (`kpex`) | PyPI, into `.venv-kpex` (Python 3.12, which kpex needs) |

All the named Python packages are served by PyPI here; none was replaced.

## Status

The spine cell `lna_core_small` has no inductors yet. Its figures, from the run recorded in
`reports/lna_core_small.md` (`python -m dalnac.flow lna_core_small --corners ci`, extracted
netlist, typical corner and the two CI extremes), worst over band and corners:

| row | worst | limit | verdict |
|---|---|---|---|
| S21 | -4.14 dB (ss/wcs/wcs, 4.8 GHz) | >= 10 dB | missed |
| S11 | -11.06 dB (ss/wcs/wcs, 4.8 GHz) | <= -10 dB | met |
| NF | 8.78 dB (ss/wcs/wcs, 4.8 GHz) | <= 4 dB | missed |
| IIP3 | +1.84 dBm (ff/bcs/bcs) | >= -8 dBm | met |
| PDC | 9.71 mW (ff/bcs/bcs) | <= 12 mW | met |
| K, \|Delta\| | 1.51 (tt, 0.17 GHz); 0.34 | > 1, < 1 | met |

The full set of 17 corner combinations (`make corners`, run recorded in
`reports/lna_core_small_corners.md`) meets the same four rows; its worst S11 is -10.56 dB
(ff/wcs/bcs, 4.8 GHz), its worst IIP3 +0.73 dBm (ff/wcs/wcs), its least K 1.44 (fs/wcs/wcs).

S21 and NF fall short: a resistively loaded cascode driving 50 ohm has too little gain at
this current, and the inductively degenerated LNA of later issues is what is meant to meet
them. Met rows are recorded in `reports/met.toml`; CI fails if one is missed again. Every
unmet row, and every cell and fault of the specification not built yet, is printed at the
end of each CI run.

Built so far of the specification's cells: ARRAY_NMOS (three sizes, `tests/test_arrays.py`).
Planted faults (patches in `tests/faults/`, caught in `tests/test_faults.py` on
`lna_core_small`): MAIN_FINGER_WIDE, GUARD_RING_DROPPED, CMIM_SPACING, RF_OPEN,
DEVICE_SIZE_PAST_TOLERANCE, PORTS_SWAPPED.
