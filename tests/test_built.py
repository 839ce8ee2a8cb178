"""src/dalnac/built.toml claims only what exists: each built fault has its patch, each built
cell has the test that signs it off."""
from __future__ import annotations

from pathlib import Path

from dalnac.judge import built_items

ROOT = Path(__file__).resolve().parents[1]
CELL_TESTS = {"ARRAY_NMOS": "tests/test_arrays.py"}


def test_built_faults_have_patches():
    _, faults = built_items(ROOT)
    for f in faults:
        assert (ROOT / "tests" / "faults" / f"{f.lower()}.patch").is_file(), f


def test_built_cells_have_signoff_tests():
    cells, _ = built_items(ROOT)
    for c in cells:
        assert c in CELL_TESTS and (ROOT / CELL_TESTS[c]).is_file(), c
