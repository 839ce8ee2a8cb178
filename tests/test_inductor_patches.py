"""Cases of the inductor model's own, planted as patches (tests/cases/patches/inductor_*.patch)
in a copy of the project: each makes the model wrong by a factor of 2 in one figure, and the
report's cross-checks, run from the copy's sources, must fail on the check named for that
figure and on no other.

These are not faults of the specification (those are in tests/faults/, see test_faults.py).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flowcopy import ROOT, copy_project

PATCHES = ROOT / "tests" / "cases" / "patches"

# patch stem -> (cell, the one check that must fail, (least, greatest) of its error)
CASES = {
    "inductor_l_halved": ("ind_1n0", "L", (-0.55, -0.45)),
    "inductor_r_doubled": ("ind_1n0", "R_dc", (0.9, 1.1)),
}
CELL = "ind_1n0"


def _report(src_root: Path, cell: str, build: Path) -> tuple[subprocess.CompletedProcess, dict]:
    """Run ``python -m dalnac.inductor.report`` from ``src_root``'s own sources; return the
    process and the record it wrote (its inductor.json)."""
    env = dict(os.environ, PYTHONPATH=str(src_root / "src"), PDK="ihp-sg13g2")
    who = subprocess.run([sys.executable, "-c", "import dalnac; print(dalnac.__file__)"],
                         env=env, cwd=src_root, capture_output=True, text=True, check=True)
    assert Path(who.stdout.strip()).resolve().is_relative_to(src_root.resolve()), who.stdout
    p = subprocess.run([sys.executable, "-m", "dalnac.inductor.report", cell, "--build",
                        str(build)], env=env, cwd=src_root, capture_output=True, text=True)
    rec = build / cell / "inductor.json"
    assert rec.is_file(), f"no record (exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-3000:]}"
    return p, json.loads(rec.read_text())


def test_every_inductor_patch_is_known():
    """Each inductor_*.patch has its case here and says in its first lines that it is a test bug."""
    found = sorted(p.stem for p in PATCHES.glob("inductor_*.patch"))
    assert found == sorted(CASES), found
    for stem in CASES:
        head = (PATCHES / f"{stem}.patch").read_text().splitlines()[:5]
        assert any("deliberate test bug" in ln for ln in head), f"{stem}: first lines must say so"


@pytest.mark.flow
def test_unpatched_cell_passes_every_check(tmp_path):
    """The baseline: the same cell from the project's own sources passes every cross-check."""
    p, rec = _report(ROOT, CELL, tmp_path / "build")
    assert p.returncode == 0, p.stdout + p.stderr
    assert rec["ok"] is True and all(c["ok"] for c in rec["checks"]), rec["checks"]
    assert {c["name"] for c in rec["checks"]} >= {"L", "R_dc"}


@pytest.mark.flow
@pytest.mark.parametrize("case", sorted(CASES))
def test_patch_fails_its_own_check_only(case, tmp_path):
    cell, failing, (lo, hi) = CASES[case]
    copy = copy_project(tmp_path / "copy", PATCHES / f"{case}.patch")
    p, rec = _report(copy, cell, tmp_path / "build")
    assert p.returncode == 1, f"{case}: exit {p.returncode}\n{p.stdout}{p.stderr}"
    assert rec["ok"] is False
    bad = {c["name"]: c for c in rec["checks"] if not c["ok"]}
    assert set(bad) == {failing}, f"{case}: failing checks {sorted(bad)}, expected {failing}"
    assert lo <= bad[failing]["error"] <= hi, bad[failing]
    names = {c["name"] for c in rec["checks"]}
    assert {"L", "R_dc"} <= names and len(names) == 5, names
    md = (tmp_path / "build" / cell / "inductor.md").read_text()
    assert f"Verdict: FAIL ({failing} past the limit)." in md
