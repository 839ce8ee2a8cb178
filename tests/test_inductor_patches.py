"""Cases of the inductor model's own, planted as patches (tests/cases/patches/inductor_*.patch)
in a copy of the project: each makes one figure of the model wrong, and the per-spiral report
(python -m dalnac.inductor.report), run from the copy's own sources, must fail on the check
named for that figure.

The inductor cells are sized by the model (dalnac.designs.inductors -> dalnac.inductor.sizing),
so in a patched copy the sizing may draw another spiral, one that meets its target with the
wrong model; the filament solve still reads the true drawing, so the check on the planted
figure fails. Each case asserts that check (the cause) and the range of its error; the comment
beside it names the spiral the patched sizing drew for ind_1n0 and every other check that
fails with it, as measured on the copy of the sources the patches were written against.

These are not faults of the specification (those are in tests/faults/, see test_faults.py).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from flowcopy import ROOT, copy_project

PATCHES = ROOT / "tests" / "cases" / "patches"
CELL = "ind_1n0"
"""The spiral every case runs the report on."""

# patch stem -> (the check that must fail, (least, greatest) of its error, value / reference - 1).
# Measured on ind_1n0 (unpatched: w 14, d 128.1 um, 2 turns; L -0.9 %, L_lead +4.7 %,
# R(4 GHz) -5.6 %, R(10 GHz) -8.3 %; C_turns, a listed miss, +102 %):
CASES_ON = {"inductor_d_outer": "ind_ref"}
"""Cases run on another spiral than CELL: d read as the outer diameter on a spiral the model
sizes would send the sizing elsewhere; ind_ref is a fixed drawing."""
CASES = {
    # drawn w 13, d 121.24 um, 2 turns. L_lead +211.7 %; L also fails, +4.7 % (limit 3 %).
    "inductor_lead_mutual_sign": ("L_lead", (1.9, 2.35)),
    # drawn w 5, d 184.88 um, 1 turn. L +95.9 %; no other check fails.
    "inductor_spiral_doubled": ("L", (0.85, 1.05)),
    # drawn w 14, d 124.92 um, 2 turns. L_lead +109.4 %; no other check fails (L +1.9 %).
    "inductor_lead_doubled": ("L_lead", (0.95, 1.25)),
    # on ind_ref (w 12, d 200 um, 2 turns, not sized). L -31.7 %; the reference rows L(1 GHz)
    # -31.5 %, Q(1 GHz) -37.6 %, Q(4 GHz) -36.8 % and Q(10 GHz) -20.8 % also fail.
    "inductor_d_outer": ("L", (-0.36, -0.27)),
    # drawn w 14, d 128.1 um, 2 turns (as unpatched). R(10 GHz) -28.8 %; R(4 GHz) also fails,
    # -20.2 %; R(1 GHz) -8.9 % passes (limit 10 %).
    "inductor_skin_rho_doubled": ("R(10 GHz)", (-0.35, -0.22)),
    # drawn w 7, d 114.79 um, 3 turns. L -50.3 %; L_lead also fails, -48.6 % (limit 15 %).
    "inductor_l_halved": ("L", (-0.55, -0.45)),
    # drawn w 14, d 128.1 um, 2 turns (as unpatched). R_dc +101.1 %; R(1 GHz) +100.2 %,
    # R(4 GHz) +88.8 % and R(10 GHz) +83.2 % also fail.
    "inductor_r_doubled": ("R_dc", (0.9, 1.1)),
}
VERDICT = re.compile(r"^Verdict: FAIL \((.+) past the limit\)\.$", re.MULTILINE)


def _report(src_root: Path, cell: str, build: Path) -> tuple[subprocess.CompletedProcess, dict]:
    """Run ``python -m dalnac.inductor.report`` from ``src_root``'s own sources; return the
    process and the record it wrote (its inductor.json)."""
    env = dict(os.environ, PYTHONPATH=str(src_root.resolve() / "src"), PDK="ihp-sg13g2")
    who = subprocess.run([sys.executable, "-c", "import dalnac; print(dalnac.__file__)"],
                         env=env, cwd=src_root, capture_output=True, text=True, check=True)
    assert Path(who.stdout.strip()).resolve().is_relative_to(src_root.resolve()), who.stdout
    p = subprocess.run([sys.executable, "-m", "dalnac.inductor.report", cell, "--build",
                        str(build.resolve())], env=env, cwd=src_root, capture_output=True,
                       text=True)
    rec = build / cell / "inductor.json"
    assert rec.is_file(), f"no record (exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-3000:]}"
    return p, json.loads(rec.read_text())


def _failing(rec: dict) -> dict[str, dict]:
    """The checks of a record that fail and are not listed misses, by name."""
    return {c["name"]: c for c in rec["checks"] if not c["ok"] and not c["listed"]}


def test_every_inductor_patch_is_known():
    """Each inductor_*.patch has its case here and says in its first lines that it is a test
    bug; each case has its patch."""
    found = sorted(p.stem for p in PATCHES.glob("inductor_*.patch"))
    assert found == sorted(CASES), found
    for stem in CASES:
        head = (PATCHES / f"{stem}.patch").read_text().splitlines()[:3]
        assert any("deliberate test bug" in ln for ln in head), f"{stem}: first lines must say so"


def test_every_changed_line_is_marked():
    """Every line a patch adds carries the marker, so a planted line is never taken for the
    product's."""
    for path in sorted(PATCHES.glob("inductor_*.patch")):
        added = [ln for ln in path.read_text().splitlines()
                 if ln.startswith("+") and not ln.startswith("+++")]
        assert added, f"{path.name}: adds no line"
        bare = [ln for ln in added if not ln.rstrip().endswith("# deliberate test bug")]
        assert not bare, f"{path.name}: unmarked lines {bare}"


@pytest.mark.flow
def test_unpatched_cell_passes_every_check(tmp_path):
    """The baseline: the same cell from the project's own sources passes every cross-check
    but the listed misses, and its markdown says so."""
    p, rec = _report(ROOT, CELL, tmp_path / "build")
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    assert rec["ok"] is True
    assert not _failing(rec), rec["checks"]
    assert {c["name"] for c in rec["checks"]} >= {"L", "L_lead", "R_dc", "R(1 GHz)",
                                                  "R(4 GHz)", "R(10 GHz)"}
    md = (tmp_path / "build" / CELL / "inductor.md").read_text()
    assert "Verdict: every check within its limit or a listed miss." in md
    assert not VERDICT.search(md)


@pytest.mark.flow
@pytest.mark.parametrize("case", sorted(CASES))
def test_patch_fails_its_check(case, tmp_path):
    """The patched copy's report fails (exit 1, ok false) on the check named for the planted
    figure, its error within the measured range, and the markdown's verdict names it."""
    failing, (lo, hi) = CASES[case]
    cell = CASES_ON.get(case, CELL)
    copy = copy_project(tmp_path / "copy", PATCHES / f"{case}.patch")
    p, rec = _report(copy, cell, tmp_path / "build")
    assert p.returncode == 1, f"{case}: exit {p.returncode}\n{p.stdout[-3000:]}{p.stderr[-3000:]}"
    assert rec["ok"] is False
    bad = _failing(rec)
    assert failing in bad, f"{case}: failing checks {sorted(bad)}, expected {failing} among them"
    assert lo <= bad[failing]["error"] <= hi, bad[failing]
    md = (tmp_path / "build" / cell / "inductor.md").read_text()
    verdict = VERDICT.findall(md)
    assert len(verdict) == 1, f"{case}: no single FAIL verdict in the markdown"
    named = verdict[0].split(", ")
    assert failing in named, verdict[0]
    assert sorted(named) == sorted(bad), (verdict[0], sorted(bad))
