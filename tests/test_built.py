"""src/dalnac/built.toml claims only what exists: each built fault has its patch and each
patch of tests/faults/ is a built fault, each built cell has the test that signs it off, and
a fault is listed only once the kind of cell it is planted in is built."""
from __future__ import annotations

from pathlib import Path

from dalnac.judge import built_items

ROOT = Path(__file__).resolve().parents[1]
CELL_TESTS = {"ARRAY_NMOS": "tests/test_arrays.py"}
NEEDS_CELL = {"CMIM_SPACING": "ARRAY_CMIM"}
"""Faults of the specification that can only be planted in a cell of another row: a
spacing cut in one cap_cmim array needs a cap_cmim array."""


def test_built_faults_have_patches():
    _, faults = built_items(ROOT)
    for f in faults:
        assert (ROOT / "tests" / "faults" / f"{f.lower()}.patch").is_file(), f


def test_every_fault_patch_is_a_built_fault():
    _, faults = built_items(ROOT)
    listed = {f.lower() for f in faults}
    for p in (ROOT / "tests" / "faults").glob("*.patch"):
        assert p.stem in listed, f"{p.name} is planted but not listed in built.toml"


def test_faults_listed_only_with_the_cell_they_need():
    cells, faults = built_items(ROOT)
    for f, cell in NEEDS_CELL.items():
        if f in faults:
            assert cell in cells, f"{f} is listed but {cell} (the cell it is planted in) is not built"


def test_built_cells_have_signoff_tests():
    cells, _ = built_items(ROOT)
    for c in cells:
        assert c in CELL_TESTS and (ROOT / CELL_TESTS[c]).is_file(), c
