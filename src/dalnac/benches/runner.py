"""Render a bench deck from its jinja2 template and run ngspice on it, one folder per run.

Every run folder holds the deck, the DUT's simulation netlist, a copy of the kit's .spiceinit
and the log. ngspice runs in batch mode, single-threaded (``set num_threads=1`` in the deck,
OMP_NUM_THREADS=1 in its environment), with PDK=ihp-sg13g2. A run that crashes, exits non-zero,
times out, prints an analysis failure or leaves an expected output missing or empty raises
:class:`BenchError`; nothing is read from such a run.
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


BENCH_NODES = {"IN": "in", "OUT": "out", "VDD": "vdd", "VSS": "vss", "VB": "vb", "VCAS": "vcas"}
"""Bench node each DUT port connects to."""

Z0_OHM = 50.0
DC_BLOCK_F = 10e-9
"""Ideal output DC-block of every bench, F (0.16 ohm at 0.1 GHz). A 1 uF block stalls the
transient at its first steps (timestep too small), so all benches use this one value."""

# Lines of an ngspice log that mean the analysis did not do what was asked, even where
# ngspice still exits 0.
_FAILURE = re.compile(
    r"timestep too small|singular matrix|gmin stepping failed|source stepping failed|"
    r"no convergence|iteration limit reached|simulation interrupted|aborted|"
    r"^\s*error\b|\berror:|fatal|unknown (?:subckt|model|parameter)|could not find|"
    r"can't find|cannot open|not found|\bno such\b|not a valid|undefined",
    re.IGNORECASE | re.MULTILINE)

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("dalnac.benches", "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True,
    lstrip_blocks=True)
_ENV.filters["num"] = lambda v: f"{float(v):.12g}"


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
             timeout_s: float = 600.0, name: str = "bench") -> RunResult:
    """Write ``deck`` (and the DUT netlist) into ``run_dir``, run ngspice, check ``outputs``.

    ``outputs`` are files (relative to ``run_dir``) the deck must write; each must exist and be
    non-empty afterwards. Raises BenchError on any failure. Wall time in seconds.
    """
    run_dir = Path(run_dir)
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
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise BenchError(f"{deck_path}: ngspice timed out after {timeout_s:.0f} s")
    seconds = time.monotonic() - start
    text = log_path.read_text(errors="replace")
    tail = "\n".join(text.splitlines()[-15:])
    if rc != 0:
        raise BenchError(f"{deck_path}: ngspice exited with {rc}; log {log_path}:\n{tail}")
    bad = _FAILURE.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())]
        raise BenchError(f"{deck_path}: ngspice reported {line.strip()!r}; log {log_path}")
    for out in outputs:
        path = run_dir / out
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"{deck_path}: ngspice wrote no {out}; log {log_path}:\n{tail}")
    return RunResult(run_dir=run_dir, log=text, seconds=seconds)


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a ``wrdata`` file written with wr_singlescale and wr_vecnames.

    Returns the scale column under its header name and each of ``names`` (case-insensitive);
    a missing column, a ragged row or a non-number raises BenchError.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    header = lines[0].split()
    lower = [h.lower() for h in header]
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable number: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {len(header)} columns named but rows differ")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    out = {lower[0]: data[:, 0]}
    for n in names:
        if n.lower() not in lower[1:]:
            raise BenchError(f"{path}: no column {n!r} (has {header})")
        out[n.lower()] = data[:, lower.index(n.lower(), 1)]
    return out


_PRINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_print(path: Path, names: list[str]) -> dict[str, float]:
    """Read the ``name = value`` lines of ngspice's ``print``; each of ``names`` must be there."""
    values: dict[str, float] = {}
    for line in Path(path).read_text().splitlines():
        m = _PRINT_LINE.match(line)
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2).rstrip(","))
            except ValueError as exc:
                raise BenchError(f"{path}: unreadable value in {line!r}") from exc
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise BenchError(f"{path}: no value for {missing}")
    return {n: values[n.lower()] for n in names}


_PRINT_ALL_LINE = re.compile(r"^(\S+) = (\S+)$")


def read_print_all(path: Path, complex_values: bool = False,
                   error: type[BenchError] = BenchError) -> dict[str, complex]:
    """Every ``name = value`` (``complex_values``: ``name = re,im``) line of ngspice's ``print
    all``, names lower case, values as complex numbers. Any other non-blank line, an unreadable
    or non-finite value, a name given twice, an empty or missing file raises ``error``."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    out: dict[str, complex] = {}
    for num, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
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
