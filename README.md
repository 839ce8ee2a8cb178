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

The spine cell `lna_core_small` has no inductors yet, so its figures fall short of the
specification; the shortfalls are printed in the list of unmet figures on every run and in
`reports/lna_core_small.md`, with the run that measured them.
