# dalnac

A device-array compiler for IHP SG13G2 in Python 3.11, and the UWB receive front end built
with it. From a Python description it tiles the kit's SG13_dev PCells (sg13_lv_nmos unit
fingers, rppd, cap_cmim) into cells with shared diffusion, dummies, guard rings and routes
from its own router; one `Cell` object writes both the GDS and the SPICE netlist.

The specification is `../shared/specification/uwb-lna.toml`; the project's own copy of its
limits is `src/dalnac/limits.toml`, and a test keeps the two equal.

## Two commands on a fresh machine

```sh
make setup lna      # install; the stand-in core through the flow; the LNA schematic (sizing, benches); the spirals
make test           # the tests (pytest); .ci/run calls this after `make setup lna`
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2`
itself: this machine's default `PDK` names another kit, and the kit's `.spiceinit`, which
the benches copy beside each deck, reads `$PDK`. Nothing else of the environment is needed:
`make setup` runs on a bare machine (`env -i PATH=$PATH PDK_ROOT=$PDK_ROOT HOME=<empty dir>`).
It finds Python 3.11 for the project and a Python >= 3.12 for klayout-pex on PATH, under a
pyenv root found by path (`$PYENV_ROOT`, the root above a `pyenv` on PATH, `~/.pyenv`; no
pyenv environment needed), or in `/usr/bin` and `/usr/local/bin`, and stops with a message
naming the Python it could not find. `bash scripts/setup.sh --pythons` only prints what it
finds.

## What `make lna` runs

`python -m dalnac.flow lna_core_small --corners ci`, one gate per step; a step that fails or
cannot run makes the flow exit non-zero. Its record is `build/lna_core_small/flow.json`, its
report `build/lna_core_small/report.md` (`make report` copies it to `reports/`); both name the
command and the commit that made them.

| step | what | verdict from |
|---|---|---|
| gen | `dalnac.designs.lna_core_small.build()` sizes the core (`designs/sizing.py`, hand equations), tiles and routes it, writes `<cell>.gds` and `<cell>.spice`. Wires, bars and via stacks that carry DC current are sized for the current their branch carries in the schematic's operating point (`designs/op_currents.py`: `.op` of the core's own netlist at all 17 corner combinations, the largest), within the router's budget `DC_DROP_BUDGET_V` = 1 mV per element, from the kit's sheet and cut resistances (its ITF file); signal paths within `SIGNAL_R_BUDGET_OHM` = 0.5 ohm per element | a bad description raises, naming the field and value; nothing is written; the netlist with sized routes must equal the draft's |
| drc | the kit's `run_drc.py`: every table, the extra rules and the antenna rules, no density (density is judged on a finished tile only) | the marker count parsed from the report database, which must be 0 |
| lvs | the kit's `run_lvs.py --run_mode=deep`, the cell wrapped in a parent `<cell>_lvs` that instantiates it by position, so a reordered `.subckt` port line shows | the `.lvsdb` cross-reference (the script exits 0 on a mismatch) |
| guard | dalnac's guard-ring rule (`signoff/guardring.py`): each MOS array in a closed ring of its own substrate tie, with Metal1 and contacts | each array reported |
| pex | klayout-pex (`kpex`, 2.5D engine, `--mode RC`, `--blackbox True` so cap_cmim stays a kit device): wire, via, contact and gate-poly resistance and all capacitance. The reader takes every card: a capacitor between two nodes of a net tied to the substrate stays in the netlist and counts as that net's capacitance to substrate; any other same-net capacitor is counted and named | the netlist read in full (an unread line, a device terminal with no resistive path to its net, raise); per net: C to substrate, coupling C, the effective resistance from its pin to its farthest device terminal |
| drift | post-layout DC drift (`benches/drift.py`): at each simulated corner, the RC netlist's operating point against the schematic's: supply current within `SUPPLY_CURRENT_REL` = 3 %, every transistor's (every finger's) Vgs within `VGS_TOL_V` = 10 mV and Vds within `VDS_TOL_V` = 20 mV | every corner's table; a device the schematic cannot match, or a missing node voltage, raises |
| sim | ngspice benches on the RC netlist at the typical corner and two extremes: `.sp` 0.1-20 GHz (S21, S11, K, \|Delta\|, Touchstone read with scikit-rf), `.noise` (NF), `.op` (PDC), and the two-tone `.tran` at 4 GHz (IIP3) on the reduced RC netlist (below) | a crash or a run with no data raises; the cross-checks (NF `.noise` against `.sp`, S21 `.sp` against `.ac`, ground current against the sources') and the reduced netlist's S21, S11 and NF against the full one's (0.05 dB) must hold |
| judge | `python -m dalnac.judge`: worst value, corner, frequency, limit, margin per row, then the list of unmet figures. The specification is about the LNA; `lna_core_small`'s table is printed under a STAND-IN heading and none of its rows leaves the list | a row that a record of this cell in `reports/met.toml` holds met, now missed, fails; an earlier run's `judge.txt` is removed as the flow starts |

`make lna` then runs `make schematic`: the LNA's circuit before layout (below), and `make spirals`:
every spiral the project draws through every check of the spiral model (below).

Other targets: `make drc`, `make lvs`, `make guard`, `make pex`, `make drift` (generation plus
those steps), `make corners` (all 17 corner combinations of the specification, for the stand-in's
flow and the LNA schematic), `make schematic-corners`, `make judge`,
`make bench` and `make shortcuts` (below), `make inductors` (the spiral cells' reports).

### The two-tone bench on the RC netlist

On the RC netlist every finger is an instance with nodes of its own, and one two-tone transient
of the full netlist runs for hours (`make bench` measures a short one). The transient therefore
runs on a reduction of the full netlist (`benches/reduce.py`), from that netlist's own solution:

1. one ngspice run gives every node voltage at the operating point and at f1 = 4 GHz;
2. parallel fingers merge where shorting their terminals keeps every set of joined nodes
   within `REDUCE_DC_V` = 0.5 mV at DC and within `REDUCE_AC_REL` = 1 % of the largest node
   voltage at 4 GHz; each finger's own wiring stays, in parallel;
3. kpex's own reducer (`netlist reduce`, TICER at 0.1 ps, exact at DC) reduces the wiring.

At every corner the reduced netlist's S21, S11 and NF must agree with the full netlist's within
0.05 dB over the band, or the flow fails. The transient starts with 20 ns of settling (it was
80 ns); the bench's own check (windows A and B within 0.05 dB, else the settling doubles) guards
it. Its convergence check (reltol / 10 and step / 2 at all three levels) is unchanged.
`make shortcuts` (hours) compares each shortcut with the full RC netlist at the typical
corner: `reports/lna_core_small_shortcuts.md`. `make bench` records the cost of each bench on
the RC netlist against the CC netlist's, in one run: `reports/lna_core_small_bench.md`.

### Runs bounded by counts

Every ngspice deck sets its count limits from named constants in `benches/runner.py`: Newton
iterations per operating-point attempt, per ladder step and per transient point (`ITL1`,
`ITL2`, `ITL4` = 100), a fixed gmin ladder (`GMIN_STEPS` = 10) and source ladder
(`SRC_STEPS` = 100), no operating point taken from a transient (`optran` off), and at most
`TRAN_POINTS_PER_STEP` = 2 time points per print step of a transient (ngspice's `stop after`,
and the run's own point count read back from its log). A run that reaches a limit fails with
ngspice's message. The wall clock is only a guard against a hang (`HANG_GUARD_S` = 24 h per
ngspice run, `FLOW_HANG_GUARD_S` = 24 h per flow copy in the tests); the guard firing is a
failure, and no test's verdict depends on how long a run takes.

## Spiral inductors

The kit's `inductor2` (SG13_dev) is a device of the compiler (`layout/inductor.py`): placed as
the kit's PCell, written in the kit's LVS form `L<name> la lb sub inductor w= s= d= nr_r=`, its
two leads brought out below the IND marker to TopMetal1 for the router, a p+ tie for its
substrate terminal. A size the PCell would draw otherwise (a d under its least d for w, s and
nr_r, which the PCell raises silently while its text keeps the asked d; w, s or d off the
PCell's steps) is refused naming the field; `pdk.inductor_min_d_um` holds the PCell's rule and
a test reads the drawn geometry back.

### The model

`dalnac.inductor.model` is the project's own lumped model of a drawn spiral, from closed forms
and the kit's interconnect technology file for typical parasitics; **it is a model, not a
measurement**, and its limits are written in each module:

- L (`inductance.py`): each turn the ring of its octagon's area (Grover's ring and
  coaxial-circle expressions), the innermost turn open over the gap where the leads join it
  (a one-turn spiral was about 6 % high when the gap was counted in the ring and again in
  the leads), the leads as bars with the strips' geometric mean distance, and the leads'
  mutual with the turns (a Neumann integral with circles).
- R at frequency (`crowding.py`, `eddy.py`, `series.py`): DC resistance from the ITF's sheet and
  cut resistances; current crowding (skin effect across width and thickness and the proximity
  of the other turns) from a two-dimensional solve of the turns' cross-section as coaxial
  rings, the TopMetal1 pieces as a lone strip; the eddy loss in the 50 ohm cm silicon from the
  rings' vector potential (small: 3 mohm at 4 GHz on the 2.5 nH cell). Into SPICE through a
  Foster R-L ladder fitted to those figures (within 1 % up to 100 GHz). R/R_dc at 4 GHz is
  now 1.4-1.5 on the multi-turn spirals (it was 1.08-1.14 with the slab skin effect alone).
- C (`capacitance.py`): the coupling of neighbouring turns along their facing length, the
  underpass crossings, and each piece's capacitance to the silicon (area, free edges, edges
  beside a neighbour), from closed forms fitted to the project's two-dimensional field solve
  of the ITF stack's cross-section (`field2d.py`, `python -m dalnac.inductor.field2d --fit`;
  every fit within 2 % of the solve, `tests/test_inductor_capacitance.py`).
- Network: the path cut into 2 nr_r + 2 sections (at least 4), each with its share of the
  series branch; the capacitance to the silicon shared among the nodes by position, each node
  with its share of the substrate network (Cox in series with Rsi || Csi, the disk-on-half-space
  spreading resistance); a coupling between two places of the path between their nearest
  nodes. Self-resonance and Q(f) come out of that network. The LNA's hand model takes each
  spiral as the network's pi at each frequency.

`sizing.py` picks w, s, d, nr_r for a target L with the best model Q at 4 GHz within a 200 um
outer diameter.

### Checks that share nothing with the model (`dalnac.inductor.checks`)

| check | method | limit | why that limit |
|---|---|---|---|
| L at DC | `filament.py`: a partial-element solve of the drawn polygons read from a GDS with klayout.db (the method of FastHenry, in numpy) | 3 % | the ring of equal area stands for the octagon within about 1 %; the open ring, the bars and the circles add up to about 2 % |
| the leads' own L | the same solve, the two lead pieces | 15 % | Grover's bar is for bars much longer than wide; a one-turn spiral's leads are 2-3 widths long (12 % high there) |
| R_dc | the same solve at DC | 3 % | the same sheet and cut values; the centre line against the filaments at bends and pins |
| R at 1, 4, 10 GHz | the same solve plus its own eddy loss | 10 % | the issue's limit |
| C between the turns, C to the silicon | kpex CC on a copy cut once per turn into labelled nets, markers removed (`kpexcap.py`) | 20 % | kpex's 2.5D fringe rules differ from the field solve by about 10 % of a spiral's capacitance to the silicon |
| L, Q, self-resonance | ngspice of the model's own subcircuit (`twoport.py`) | 3 %, 5 %, 5 % | the arithmetic and the SPICE form, not the physics |

None of `filament.py`, `kpexcap.py` or `reference.py` imports the model's modules (a test holds
that). Each check fails on its figure doubled or halved in a copy of the model, and just past
its limit on either side (`tests/test_inductor_model.py`); labelled patches of the model's
sources (`tests/cases/patches/inductor_*.patch`, `tests/test_inductor_patches.py`) show the L
check failing on the leads' mutual with the wrong sign, on the spiral part or the lead part
alone doubled and on d read as the outer diameter (on the kit's EM spiral, which the sizing
does not choose), and the R(f) check failing on the resistivity of the crowding solve doubled.
That last one is run on `ind_1n0`; on the LNA's LS2 (2 um wide, little crowding) the same
change moves R at 10 GHz by about 10 % and stays within the limit.

Listed misses (in the list of unmet figures, `src/dalnac/built.toml`):
- **C between the turns against kpex**: the model's is more than twice kpex's on every spiral of
  two turns or more. kpex 0.6.12 halves the kit's TopMetal2 sidewall coefficient twice (its
  `sidewall_and_fringe_extractor`), so its coupling of two turns 2.1 um apart (28 aF/um) is
  below the sidewall's parallel plate alone (52 aF/um); the field solve gives 89 aF/um.
- **Self-resonance of the kit's EM spiral**: see below.

### The published reference

The open kit's repository publishes openEMS results of its example `SG13_Octagon_L2n0` (w 12 um,
s 3 um, d 200 um, two turns; four meshes): `tests/fixtures/ihp_openems_octagon_l2n0/` holds the
four Touchstone files, unchanged, with `SOURCE.md` (where they come from, the set-up; EM
simulation results, not measurements). `dalnac.inductor.reference` holds the model of that
spiral (the one-port between the leads, substrate open) against the finest run, with limits
written down before the comparison (their commit holds no comparison): R_dc 8 %, L at 1 GHz
5 %, Q 10 % at 1 GHz, 15 % at 4 GHz, 20 % at 10 GHz, self-resonance 15 %. Every report sets
these beside its own figures.

### Reports and CI

`make spirals` (part of `make lna`, so of CI) runs `python -m dalnac.inductor.report --all`:
every spiral the project draws (`ind_0n3`, `ind_1n0`, `ind_2n5`, the LNA's `ind_lna_LG`,
`ind_lna_LD`, `ind_lna_LS1`, `ind_lna_LS2`, and the EM example `ind_ref`) through every check;
it fails when a check that is not a listed miss fails. `make inductors` copies each report to
`reports/<spiral>.md`: L, Q at 1, 4 and 10 GHz and self-resonance from the model beside the
filament solve, kpex and the published reference, and the run that made them.

Cells: `ind_0n3`, `ind_1n0`, `ind_2n5` (about 0.3, 1 and 2.5 nH, `designs/inductors.py`), DRC
and LVS clean (`tests/test_inductor_cells.py`).

Extraction of a cell with spirals (`signoff/stitch.py`): kpex cannot extract a spiral, so the
flow extracts a cut view (each spiral and its markers removed, its leads kept to the cut), then
stitches the model's subcircuit between the two terminal nets, with the lead from the last
extracted node to the cut as a resistor of its own (kpex gives that stub none). It fails when a
spiral's terminals come out shorted or floating, or when a net or device that the schematic
holds is missing from the extraction. `ind_nmos` (`designs/ind_nmos.py`, an nmos stage with a
1 nH spiral from its drain to VDD) runs through the whole flow (`python -m dalnac.flow ind_nmos
--steps gen,drc,lvs,guard,pex,sim`): its stitched netlist's S-parameters are set beside the
schematic's with the same model (|S21| at 4 GHz within `S21_TOL_DB` = 0.3 dB; the drift and
judge steps are recorded as not applicable to it).

## The LNA's circuit (before layout)

`designs/lna.py` describes the UWB LNA as a schematic cell of the compiler (ports with no
shapes: `Cell.add_port`; the GDS writer refuses such a cell): one `Cell` object, one netlist
per view, no hand-written netlist. `lna.spice` is the kit's LVS form; `lna.sim.spice` puts each
spiral's lumped model in place of its `L` line and writes `rfmode=1` on every MOS line (the kit
model's RF form: a fixed 40 ohm gate resistance per instance, non-quasi-static charge, bulk and
junction resistances), which the LVS form does not carry.

Topology ("An Ultra-wideband Low-power Low-noise Amplifier Linearized by Adjusted Derivative
Superposition and Feedback Techniques", section II, Fig. 1): IN - CIN - LG - G1; main device M1
(8 cells of 30 um, 15 fingers each) from X to S1, LS1 from S1 to the tap T, LS2 from T to VSS;
cascode M2 (as M1) from D to X, gate VCAS (decoupled by CCAS); auxiliary device MA (4 cells of
28 um) from X to T, its gate GA AC-coupled to G1 through CA and biased from VAUX through RBA;
RF + CF from D to G1; LD from VDD to D; COUT from D to OUT; RB from VB to G1. Spirals are
inductor2 with the project's model, resistors rppd, capacitors cap_cmim. No damping resistor:
K holds without one. Bias comes from the pins VB, VCAS, VAUX (the bias cell is a later issue):
VB at each MOS corner is the Vgs that carries J1 = 34 uA/um (what a current mirror would set),
VAUX the g3 cancellation point at that corner, VCAS 1.0 V.

Sizing (`designs/lna_sizing.py`, each step citing the paper's section) from device physics:
`benches/device.py` runs the kit's cells in ngspice at each MOS corner: DC sweeps of Id(Vgs)
give g1, g2, g3 per um (Taylor coefficients, Savitzky-Golay derivatives; the paper's eqs.
(41)-(42)), `.ac` gives each device's 3x3 Y (gate, drain, bulk against the source) at the bias,
and a low-frequency two-tone run of a device checks sqrt(4/3 |g1/g3|) and the sign of g3. The
main width comes from the input match's Q (eq. (5)); the auxiliary width from the in-phase g3
it must cancel, capped at half the main width (the uncapped rule asks about 250 um: reported);
Ls, Lg and Rf from Z_in = 50 ohm (eqs. (1), (4), (6)) and the output match's drain load from
the greatest hand |S21| (section II.B) under a hand |S11| target of -14 dB, solved first with
ideal spirals, then with the drawn spirals' pis (each spiral's network as a pi at each
frequency); spirals drawn by the inductor sizing. LS2 is the 40 pH the sizing asks for, which
the least spiral the kit's PCell draws (w 2 um, one turn) reaches, so it stays a spiral.

Hand models (`designs/lna_hand.py`): Z_in, S11 and S21 from the node equations of the devices'
own Y with their degeneration, the cascode loaded by the drain network, the Miller branch of Rf
and each spiral's pi; IIP3 of the main device alone, of the derivative-superposition pair
(eq. (39)) and of the pair under the degeneration with its second-order term (eq. (40)), referred
to the input through the gate's voltage gain. Their limits are written in the module.

`make schematic` (`python -m dalnac.lna_schematic --corners ci`, part of `make lna` and so of
CI) sizes the LNA, writes both netlists, runs the device cross-checks, every bench of the corner
runner on the schematic netlist at the CI corners, and the cross-checks below; `make
schematic-corners` does the same at all 17 combinations (also part of `make corners`) and copies
its report to `reports/lna_schematic.md` and its summary to `reports/lna_schematic.json`.

| cross-check | limit | recorded (typical corner, 17-corner run) |
|---|---|---|
| device two-tone against sqrt(4/3 \|g1/g3\|) of the DC sweep, main and auxiliary device | 0.25 dB, g1 2 %, g3 5 %, sign of g3 | -0.0005 dB and -0.0026 dB |
| input impedance, hand against `.sp`, at 3.1, 4.0, 4.8 GHz | 25 % of \|Z\| | worst 15.9 % (4.8 GHz) |
| IIP3, hand (pair under feedback) against the two-tone bench | 1.8 dB (typical corner; every corner reported) | +0.25 dB (hand 4.03, two-tone 3.78 dBm); ss/wcs/bcs +2.31 dB, ff/bcs/wcs -1.40 dB |
| what the auxiliary device adds to IIP3, hand against two-tone (VAUX at the cancellation point against 0 V) | same sign | +0.97 dB and +0.72 dB |

`tests/test_lna_schematic.py` shows each check failing on its hand figure doubled or halved,
and the DS check failing with the auxiliary device's g3 negated in the hand model (its hand gain
turns negative at every corner); the committed record's hand figures must equal what the
sizing computes now.

Pre-layout figures of the schematic, worst over band and all 17 corner combinations
(`python -m dalnac.lna_schematic --build build --corners full --before
reports/lna_schematic.json` at commit 892d125, `reports/lna_schematic.md`, with the spirals'
model with current crowding, eddy loss, turn-to-turn and fringe capacitance): S21 10.71 dB
(ss/bcs/wcs, 4.8 GHz), S11 -10.76 dB (ff/wcs/wcs, 4.8 GHz), NF 3.14 dB (ss/bcs/wcs, 4.8 GHz),
IIP3 +2.09 dBm (ss/wcs/bcs), PDC 9.75 mW (ff, no bias cell), K 1.53 and \|Delta\| 0.968. Every
binding row holds there; they are pre-layout figures and the judge's rows, which are about the
extracted LNA, stay in the list of unmet figures. The hand S21 sits 0.2-2.2 dB above `.sp`.

Margins before and after the spiral model changed (the same run at both commits,
the table in `reports/lna_schematic.md`; 892d125 against 814b3ae): S21 +1.01 -> +0.71 dB (the
spirals' loss at frequency: LG's and LD's Q at 4 GHz fell from 15-17 to 12), S11 +0.64 ->
+0.76 dB, NF +1.06 -> +0.86 dB, IIP3 +10.0 -> +10.1 dB, PDC unchanged, K 1.45 -> 1.53. The
sizing drew LG and LD at 2.52 nH (w 8 um, three turns, Q 11.9 at 4 GHz), LS1 0.280 nH (w 20 um,
one turn, Q 13.7) and LS2 40 pH (w 2 um, the least spiral, Q 1.5); each goes through every spiral check in CI
(`reports/ind_lna_*.md`).

AUX_STRONG_INVERSION: the study at the typical corner (`make schematic-corners`; CI runs only
its VAUX = 0 V point, for the DS check) moves VAUX from the cancellation point
(0.49 V, IIP3 +3.78 dBm) to 0.6, 0.7, 0.8 and 0.9 V: IIP3 falls to +0.26 dBm at 0.8 V, far
above the row's -8 dBm; with the auxiliary device off (VAUX 0 V) it is +3.06 dBm, so over the
whole study the auxiliary device moves IIP3 by less than 4 dB.
The fault is therefore not planted and stays on the list with that figure (`built.toml`); the
design is not made weaker to catch it.

## Layout of the house

- `src/dalnac/pdk.py`: every kit fact (paths, layers, grid, rule values read from the kit's
  DRC table, device names).
- `src/dalnac/layout/`: `cell.py` (the Cell), `gds.py` (GDS writer), `tiler.py` (nmos unit-finger
  arrays with dummies and guard ring, bars and straps sized for the array's current),
  `router.py` (wires, via stacks sized to the DC and signal budgets, short check), `pcells.py`,
  `inductor.py` (inductor2 placed, its leads brought out).
- `src/dalnac/netlist.py`: the netlister (kit LVS form; for a cell with spirals also a
  simulation netlist with the spiral's model in place of each inductor line).
- `src/dalnac/designs/`: hand models, sizing, branch currents from the schematic's operating
  point (`op_currents.py`), and the designs (`lna_core_small.py`, the spiral cells
  `inductors.py`, `ind_nmos.py`; the LNA's schematic `lna.py`, its sizing `lna_sizing.py` and
  hand models `lna_hand.py`).
- `src/dalnac/signoff/`: DRC, LVS, guard-ring rule and extraction wrappers (`stitch.py`: the
  cut view of a cell with spirals and the model stitched back); each parses the tool's own
  report and raises when it cannot.
- `src/dalnac/inductor/`: the spiral's drawn geometry and centre line, its lumped model
  (`inductance.py`, `crowding.py`, `eddy.py`, `series.py`, `capacitance.py` with the field
  solve `field2d.py` it is fitted to, `model.py`), sizing; the independent checks
  (`filament.py`, `kpexcap.py`, `reference.py`, `twoport.py`), their limits (`checks.py`) and
  the per-spiral report (`report.py`).
- `src/dalnac/benches/`: ngspice control scripts rendered from jinja2 templates, runners and
  readers; the DC drift gate (`drift.py`), the transient's netlist reduction (`reduce.py`) and
  the device runs behind the sizing (`device.py`: DC sweeps, Y matrices, device two-tone). A
  DUT's bias pins are any of VB, VCAS, VAUX.
- `src/dalnac/lna_schematic.py` (`make schematic`), `src/dalnac/lna_report.py`: the LNA's
  pre-layout run and its report.
- `src/dalnac/benchmark.py` (`make bench`), `src/dalnac/shortcuts.py` (`make shortcuts`),
  `src/dalnac/provenance.py` (command and commit of every record).
- `src/dalnac/judge.py`, `spec.py`, `limits.toml`, `built.toml`: the specification judge;
  `records.py`: the met records (`reports/met.toml`) and their freshness against git.
- `tests/`: pytest (run by `make test` in up to four processes with pytest-xdist; tests that
  share an expensive fixture stay in one process, `tests/conftest.py`); `tests/faults/` holds
  the planted faults of the specification as patches,
  `tests/cases/` test inputs the project writes (`tests/cases/patches/` a DRC case and the
  spiral model's cases applied as patches, `tests/cases/garbled/` damaged ngspice outputs),
  `tests/fixtures/` files taken from elsewhere (the kit's published EM results of its octagonal
  spiral, with their source). `tests/conftest.py` runs one clean copy of the project through
  gen, DRC, LVS, guard and RC extraction per session, for the fault tests' baseline and the S11
  hand-model test, and makes each spiral's independent figures once (taken from the flow's own
  `make spirals` records when they were made from the same commit).

## Tools and where they come from

| tool | from |
|---|---|
| ngspice 45, KLayout 0.30 (the kit's DRC and LVS decks run under `$PYTHON_EXE` or `python3` with the klayout module) | the machine image; `scripts/setup.sh` installs Debian's packages if they are missing |
| IHP SG13G2 kit (PCells, decks, ngspice models) | `$PDK_ROOT/ihp-sg13g2` |
| numpy, scipy, scikit-rf, jinja2, pytest, pytest-xdist, klayout (Python module) | PyPI, into `.venv` (Python 3.11) |
| klayout-pex (`kpex` and its `netlist reduce`) | PyPI, into `.venv-kpex` (Python 3.12 where found, else 3.13 or 3.14: kpex needs >= 3.12) |

All the named Python packages are served by PyPI here; none was replaced.

## Status

The specification's rows are about the extracted LNA; the LNA exists as a schematic only (no
layout, no extraction; its pre-layout figures are above), so every binding row, AREA and Monte
Carlo are on the list of unmet figures that CI prints. The spine cell
`lna_core_small` (no inductors, no auxiliary device, bench sources for VB and VCAS) is a
stand-in; its figures are printed as the stand-in's and never count as met. From the run
recorded in `reports/lna_core_small.md` (`python -m dalnac.flow lna_core_small --build build
--corners ci` at commit 94a164f, RC-extracted netlist, typical corner and the two CI extremes),
worst over band and corners:

| row | stand-in's worst | limit | stand-in's verdict |
|---|---|---|---|
| S21 | -3.96 dB (ss/wcs/wcs, 4.8 GHz) | >= 10 dB | missed |
| S11 | -10.86 dB (ss/wcs/wcs, 4.8 GHz) | <= -10 dB | met |
| NF | 9.04 dB (ss/wcs/wcs, 4.8 GHz) | <= 4 dB | missed |
| IIP3 | +1.58 dBm (ff/bcs/bcs) | >= -8 dBm | met |
| PDC | 9.53 mW (ff/bcs/bcs), no bias cell | <= 12 mW | met |
| K, \|Delta\| | 1.50 (tt, 0.16 GHz); 0.32 | > 1, < 1 | met |

The full set of 17 corner combinations (`make corners`, recorded in
`reports/lna_core_small_corners.md`) meets the same four rows on the stand-in: its worst S11
is -10.51 dB (ss/wcs/bcs, 4.8 GHz), its worst IIP3 +0.67 dBm (ff/wcs/wcs), its least K 1.44
(fs/wcs/wcs); the DC drift gate holds at all 17 (worst: supply -1.87 %, Vgs -2.92 mV, Vds
-4.11 mV).

`reports/met.toml` holds one record per cell and corner set: the cell, its role (`subject`
only for the LNA's design, `stand-in` otherwise), the rows met, the command and the full commit
it ran on, and its report. The stand-in's records gate its own regressions (the flow's judge
exits 1 if S11, IIP3, PDC or K is missed again); `tests/test_records.py` refuses a record whose
commit is older than the last change to its cell's source (every dalnac module that importing
the design loads, and the bench templates) and one whose report names another run.

On the RC netlist S11 first missed its limit (-9.15 dB at ss/wcs/wcs): single cuts in the
feedback path added about 55 ohm to Rf. The router now sizes signal paths to
`SIGNAL_R_BUDGET_OHM`, the gate bus and the feedback run on TopMetal1, and the core was
re-placed along its DC path (RL above the cascode, VSS below the main device), which also
took the supply current from -36 % (3.59 mA against 5.65 mA) to within 2 % of the
schematic's. S21 and NF fall short: a resistively loaded cascode driving 50 ohm has too little
gain at this current, and the inductively degenerated LNA of later issues is what is meant to
meet them.

The stand-in's S11 is compared with the hand model of its input network
(`designs/sizing.py: input_impedance`, with the extraction's net capacitances and wiring
resistances) at 3.1, 4.0 and 4.8 GHz on the RC netlist at the typical corner, within 2 % of
|Zin|; each of Cin, Rb, Rf, Cf, RL and the gate capacitance doubled or halved in the hand
model falls outside (`tests/test_s11_hand.py`, which gives the measured table).

Built so far of the specification's cells: ARRAY_NMOS (three sizes, `tests/test_arrays.py`).
Planted faults (patches in `tests/faults/`, applied to copies of the project in
`tests/test_faults.py`), each with the cause its test asserts:

| fault | caught by | cause asserted |
|---|---|---|
| MAIN_FINGER_WIDE | LVS | finger M1_7 drawn one 5 nm grid step wider: the combined M1 device's W differs, on M1's own nets only |
| GUARD_RING_DROPPED | guard-ring rule | M1's array fails, M2's passes |
| RF_OPEN | LVS, S11 | Rf's G1 terminal on an unnamed layout net; S11 of the extracted copy misses its limit at the CI corners |
| DEVICE_SIZE_PAST_TOLERANCE | LVS only | RL's w, 1.5 times past the LVS setup's relative tolerance; the layout and the other gates unchanged |
| PORTS_SWAPPED | LVS only | the IN and OUT ports, nothing else; the layout unchanged |

CMIM_SPACING ("a spacing cut in one cap_cmim array") is not planted: no cap_cmim array exists
yet to cut, so it stays on the list. The patch that moves the lone cap CF 0.1 um from a Metal5
pad is kept as a DRC case under its own name (`tests/cases/patches/cf_metal5_space.patch`,
`tests/test_drc_patches.py`): M5.b and TM1.b fire, only beside the moved plate.
LS_TAP_SHORT (caught by LVS) waits for the LNA's layout; AUX_STRONG_INVERSION is not caught by
the IIP3 row on the LNA schematic (above) and stays on the list with its measured figure.

### CI time

`bash .ci/run` on a clean clone with an empty HOME (`env -i PATH=$PATH PDK_ROOT=$PDK_ROOT
HOME=<empty dir>`), each run pinned with `taskset`:

| commit | cores | whole run | flow (of it the benches) | tests | beside |
|---|---|---|---|---|---|
| 7530dea | 2 | 2436 s | about 23 min (1230 s) | 1015 s | another job on other cores |
| 80881bb | 4 | 2062 s | about 17 min (803 s) | 1024 s | a 4-core `make corners` and other test runs |
| 9c83117 | 8 | 1975 s | 765 s: the stand-in's flow (benches 380 s), then the LNA schematic at the CI corners (270 s) | 1164 s | nothing |

The commit after 80881bb added tests (each fault test's cause, the S11 hand model on the RC
netlist, count-bounded ngspice cases, garbled inputs): the whole suite took 1222 s on 4 cores
beside other jobs, and the CI-corner flow 29 min on 2 cores beside a 6-core `make corners`.
With the spiral inductors' tests (at 049e23e) the whole suite took 1128 s on 2 cores, and the
CI-corner flow 29 min on one core beside a 5-core `make corners`.
Before the LNA schematic, a 2-core whole run was estimated at 45-50 minutes. The schematic's
CI run adds three corners' benches and one more two-tone measurement (270 s on 8 cores, about
1000 s of ngspice time), which on 2 cores is estimated at 15 more minutes: a 2-core run would
then take about 60-65 minutes, past CI's 60; with 4 cores or more it fits (not run on 2 or 4
cores at this commit). The flow's benches (three corners, one worker each) and the fault
tests' flow copies (two cores each) are what the time goes to.
