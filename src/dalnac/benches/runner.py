"""Render a bench deck from its jinja2 template and run ngspice on it, one folder per run.

Every run folder holds the deck, the DUT's simulation netlist, a copy of the kit's .spiceinit
and the log. ngspice runs in batch mode, single-threaded (``set num_threads=1`` in the deck,
OMP_NUM_THREADS=1 in its environment), with PDK=ihp-sg13g2.

Every run is bounded by counts, set in each deck from the constants below: Newton iterations
per operating-point attempt (ITL1), per gmin or source step (ITL2) and per transient time point
(ITL4); a fixed gmin ladder of GMIN_STEPS and a fixed source ladder of SRC_STEPS steps when the
plain Newton iteration of an operating point fails; no operating point from a transient
(ngspice's ``optran`` off); a transient's time points (:func:`tran_point_limit`): ngspice stops
a run at that many kept points ('stop after'), and the two-tone bench reads the points of the
whole run, settling included, back from its log (:func:`transient_points`) against the same
limit. A run that needs more fails with ngspice's own message. The wall clock is only a guard
against a hang (HANG_GUARD_S, far above any run's length), never a verdict on a run that ends.

A run that crashes, exits non-zero, prints an analysis failure, reaches a count limit, fires
the hang guard or leaves an expected output missing or empty raises :class:`BenchError`, which
names the run and ngspice's message; nothing is read from such a run.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import pdk


class BenchError(RuntimeError):
    """A bench could not produce its figure (failed run, missing data, undecided result)."""


BIAS_PINS = ("VB", "VCAS", "VAUX")
"""Bias pins a DUT may have, in the order the benches write their sources: VB (input device's
gate bias), VCAS (cascode gate), VAUX (auxiliary device's gate bias)."""
BENCH_NODES = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "vss", "VB": "vb", "VCAS": "vcas",
               "VAUX": "vaux"}
"""Bench node each DUT port connects to (a DUT has IN, OUT, VDD, VSS and some of BIAS_PINS)."""


def bias_pins(ports) -> tuple[str, ...]:
    """The bias pins among a DUT's ``ports`` (any case), in BIAS_PINS order. A port named
    twice, a port the benches do not know (not in BENCH_NODES) or one of IN, OUT, VDD, VSS
    missing raises BenchError."""
    upper = [str(p).upper() for p in ports]
    if len(set(upper)) != len(upper):
        raise BenchError(f"DUT ports {upper} name a port twice")
    unknown = [p for p in upper if p not in BENCH_NODES]
    if unknown:
        raise BenchError(f"DUT ports {unknown} are not ports the benches connect "
                         f"({list(BENCH_NODES)})")
    missing = [p for p in ("IN", "OUT", "VDD", "VSS") if p not in upper]
    if missing:
        raise BenchError(f"DUT ports {upper} lack {missing}")
    return tuple(p for p in BIAS_PINS if p in upper)

Z0_OHM = 50.0
DC_BLOCK_F = 10e-9
"""Ideal output DC-block of every bench, F (0.16 ohm at 0.1 GHz). A 1 uF block stalls the
transient at its first steps (timestep too small), so all benches use this one value."""

ITL1 = 100
"""Newton iterations of one operating-point attempt (ngspice's itl1). ngspice raises any
iteration limit below 100 to 100 (a deck with itl1=3 converged in 6 iterations in ngspice 45
here), so 100 is also what its defaults (itl1 100, itl2 50, itl4 10) amount to: the benches'
numbers are those of the default limits (lna_core_small's schematic netlist at the typical
corner gave the same .op, .sp, .noise, .ac and two-tone results to the last printed digit)."""
ITL2 = 100
"""Newton iterations of one step of the gmin or source ladder (itl2)."""
ITL4 = 100
"""Newton iterations of one transient time point (itl4); a point that needs more is retried
with a smaller step, down to ngspice's least step (then 'timestep too small')."""
GMIN_STEPS = 10
"""Steps of the fixed gmin ladder (1e-2 S down to gmin, one decade a step) an operating point
tries when its plain Newton iteration fails (no ngspice log under build/ here shows a gmin or
source ladder in use)."""
SRC_STEPS = 100
"""Steps of the fixed source ladder (sources at 0, 1, ... 100 %) tried after the gmin ladder."""
TRAN_POINTS_PER_STEP = 2.0
"""Most time points a transient may take per print step (which is also its largest step). The
two-tone runs of lna_core_small's reduced RC netlist at the typical corner took 220008 points
over 220 ns at 1 ps, 240008 over 120 ns at 0.5 ps and 120008 over 120 ns at 1 ps with reltol
1e-6, none rejected: 1.0001 per step at most."""
HANG_GUARD_S = 24 * 3600.0
"""Wall-clock guard against a hung ngspice, s: an outer bound only (the longest run measured
here, the full RC netlist's two-tone run, took about 2.4 h: reports/lna_core_small_shortcuts.md).
Every run is bounded by the counts above; the guard firing is a failure, never a verdict."""


def tran_point_limit(span_s: float, tstep_s: float) -> int:
    """Most time points of a transient over ``span_s`` at print step ``tstep_s`` (s):
    TRAN_POINTS_PER_STEP per step, rounded up (the step count rounded to 1e-9 first, so that
    floating-point rounding of a whole number of steps does not add a point)."""
    if not (span_s > 0 and tstep_s > 0):
        raise BenchError(f"transient span {span_s} s and step {tstep_s} s must be positive")
    return math.ceil(TRAN_POINTS_PER_STEP * round(span_s / tstep_s, 9))


DECK_LIMITS = {"ITL1": ITL1, "ITL2": ITL2, "ITL4": ITL4, "GMIN_STEPS": GMIN_STEPS,
               "SRC_STEPS": SRC_STEPS, "tran_point_limit": tran_point_limit}
"""The count limits as the templates name them (jinja2 globals)."""

# Lines of an ngspice log that mean the analysis did not do what was asked, even where
# ngspice still exits 0. An operating point found by a transient ('Transient op') is not a
# DC solution; 'condition met' is a count limit ('stop after') that fired.
_FAILURE = re.compile(
    r"timestep too small|singular matrix|gmin stepping failed|source stepping failed|"
    r"transient op|condition met|"
    r"no convergence|iteration limit reached|simulation interrupted|aborted|"
    r"^\s*error\b|\berror:|fatal|unknown (?:subckt|model|parameter)|could not find|"
    r"can't find|cannot open|not found|\bno such\b|not a valid|undefined",
    re.IGNORECASE | re.MULTILINE)

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("dalnac.benches", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
    lstrip_blocks=True)
_ENV.filters["num"] = lambda v: f"{float(v):.12g}"
_ENV.globals.update(DECK_LIMITS)


def render(template: str, **context) -> str:
    """Render ``templates/<template>`` with ``context``; a missing variable raises."""
    try:
        return _ENV.get_template(template).render(**context)
    except jinja2.UndefinedError as exc:
        raise BenchError(f"template {template}: {exc}") from exc


def ngspice_exe() -> str:
    """Path of the ngspice executable; raises if there is none."""
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice not found on PATH")
    return exe


@dataclass
class RunResult:
    """One finished ngspice run: its folder, log text and wall time (s)."""

    run_dir: Path
    log: str
    seconds: float


def run_deck(deck: str, run_dir: Path, outputs: list[str], *, dut_text: str | None = None,
             timeout_s: float | None = None, name: str = "bench") -> RunResult:
    """Write ``deck`` (and the DUT netlist) into ``run_dir``, run ngspice, check ``outputs``.

    ``outputs`` are files (relative to ``run_dir``) the deck must write; each must exist and be
    non-empty afterwards. ``timeout_s`` is the hang guard (s; None: HANG_GUARD_S), not a limit
    on a run: the decks bound every run by counts. Raises BenchError on any failure, naming the
    run and ngspice's message. Wall time in seconds.
    """
    run_dir = Path(run_dir)
    guard_s = HANG_GUARD_S if timeout_s is None else float(timeout_s)
    run_dir.mkdir(parents=True, exist_ok=True)
    for out in outputs:  # stale data from an earlier run must not pass as this run's
        (run_dir / out).unlink(missing_ok=True)
    if dut_text is not None:
        (run_dir / "dut.spice").write_text(dut_text)
    pdk.copy_spiceinit(run_dir)
    deck_path = run_dir / f"{name}.cir"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        proc = subprocess.Popen([ngspice_exe(), "-b", deck_path.name], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT, env=pdk.tool_env(),
                                start_new_session=True)
        try:
            rc = proc.wait(timeout=guard_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise BenchError(f"{deck_path}: the hang guard fired: ngspice still ran after "
                             f"{guard_s:g} s (an outer bound against a hang; the deck bounds "
                             f"the run by counts) and was killed; log {log_path}") from None
    seconds = time.monotonic() - start
    text = log_path.read_text(errors="replace")
    reasons = failure_lines(text)
    if rc != 0 or reasons:
        tail = "\n".join(text.splitlines()[-15:])
        why = "; ".join(repr(r) for r in reasons) if reasons else f"(no failure line)\n{tail}"
        if any("condition met" in r.lower() for r in reasons):
            head = "ngspice stopped the transient at its time-point limit"
        elif rc != 0:
            head = f"ngspice exited with {rc}"
        else:
            head = "ngspice reported a failure"
        raise BenchError(f"{deck_path}: {head}: {why}; log {log_path}")
    for out in outputs:
        path = run_dir / out
        if not path.is_file() or path.stat().st_size == 0:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"{deck_path}: ngspice wrote no {out}; log {log_path}:\n{tail}")
    return RunResult(run_dir=run_dir, log=text, seconds=seconds)


def failure_lines(log: str, most: int = 5) -> list[str]:
    """The first ``most`` distinct lines of an ngspice log that report a failure."""
    out: list[str] = []
    for line in log.splitlines():
        if _FAILURE.search(line) and line.strip() not in out:
            out.append(line.strip())
            if len(out) == most:
                break
    return out


_POINTS = re.compile(r"^(Accepted|Rejected) timepoints = (\d+)\s*$", re.MULTILINE)


def transient_points(log: str, where: str = "ngspice log") -> int:
    """Time points (accepted plus rejected) of the one transient in an ngspice log, from its
    ``rusage tranpoints accept rejected`` lines; BenchError when they are not there once each."""
    found: dict[str, int] = {}
    for kind, count in _POINTS.findall(log):
        if kind in found:
            raise BenchError(f"{where}: '{kind} timepoints' given twice")
        found[kind] = int(count)
    if set(found) != {"Accepted", "Rejected"}:
        raise BenchError(f"{where}: no count of accepted and rejected time points")
    return found["Accepted"] + found["Rejected"]


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a ``wrdata`` file written with wr_singlescale and wr_vecnames.

    Returns the scale column under its header name and each of ``names`` (case-insensitive);
    a missing column, a ragged row, a non-number, a non-finite value (nan, inf) or a file cut
    in the middle of a line (ngspice ends every row with a newline) raises BenchError.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    if not text.endswith("\n"):
        raise BenchError(f"{path}: the last row is cut off (no newline at the end)")
    header = lines[0].split()
    lower = [h.lower() for h in header]
    body = [(num, ln) for num, ln in enumerate(lines[1:], start=2) if ln.strip()]
    rows = []
    for num, ln in body:
        try:
            row = [float(x) for x in ln.split()]
        except ValueError:
            raise BenchError(f"{path}:{num}: unreadable number in {ln!r}") from None
        if len(row) != len(header):
            raise BenchError(f"{path}:{num}: {len(row)} values, {len(header)} columns named")
        if not all(math.isfinite(x) for x in row):
            raise BenchError(f"{path}:{num}: non-finite value in {ln!r}")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no data rows")
    data = np.array(rows)
    out = {lower[0]: data[:, 0]}
    for n in names:
        if n.lower() not in lower[1:]:
            raise BenchError(f"{path}: no column {n!r} (has {header})")
        out[n.lower()] = data[:, lower.index(n.lower(), 1)]
    return out


def read_print(path: Path, names: list[str]) -> dict[str, float]:
    """The ``name = value`` lines of ngspice's ``print`` (one real value each); each of
    ``names`` must be there. As :func:`read_print_all`: any other non-blank line, an unreadable
    or non-finite value, a name given twice, an empty or missing file raises BenchError."""
    values = read_print_all(path)
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise BenchError(f"{path}: no value for {missing}")
    return {n: values[n.lower()].real for n in names}


_PRINT_ALL_LINE = re.compile(r"^(\S+) = (\S+)$")


def read_print_all(path: Path, complex_values: bool = False,
                   error: type[BenchError] = BenchError) -> dict[str, complex]:
    """Every ``name = value`` (``complex_values``: ``name = re,im``) line of ngspice's ``print
    all``, names lower case, values as complex numbers. Any other non-blank line, an unreadable
    or non-finite value, a name given twice, an empty or missing file or one cut in the middle
    of a line (ngspice ends every line with a newline) raises ``error``."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise error(f"{path}: the last line is cut off (no newline at the end)")
    out: dict[str, complex] = {}
    for num, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        m = _PRINT_ALL_LINE.match(line.strip())
        if not m:
            raise error(f"{path}:{num}: unparsed line {line!r}")
        parts = m.group(2).split(",")
        try:
            if len(parts) != (2 if complex_values else 1):
                raise ValueError
            value = complex(float(parts[0]), float(parts[1]) if complex_values else 0.0)
        except ValueError:
            raise error(f"{path}:{num}: unreadable value in {line!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise error(f"{path}:{num}: non-finite value in {line!r}")
        name = m.group(1).lower()
        if name in out:
            raise error(f"{path}:{num}: {name} given twice")
        out[name] = value
    if not out:
        raise error(f"{path}: no values")
    return out
