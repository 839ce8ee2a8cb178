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


def _root_with(tmp_path, text: str) -> Path:
    p = tmp_path / "src" / "dalnac" / "built.toml"
    p.parent.mkdir(parents=True)
    p.write_text(text)
    return tmp_path


def test_listed_notes_and_misses_are_read_strictly(tmp_path):
    """fault_notes map ids to text; each [[miss]] has exactly id, figure and reason as text;
    anything else raises (a garbled list is never an empty one)."""
    import pytest

    from dalnac.judge import listed_notes
    from dalnac.spec import SpecError

    base = 'cells = []\nfaults = []\n'
    notes, misses = listed_notes(_root_with(tmp_path / "ok", base + '[fault_notes]\nX = "why"\n'
                                            '[[miss]]\nid = "M"\nfigure = "f"\nreason = "r"\n'))
    assert notes == {"X": "why"} and [(m.kind, m.id, m.figure, m.reason) for m in misses] == \
        [("miss", "M", "f", "r")]
    for i, bad in enumerate(('[fault_notes]\nX = 3\n', '[fault_notes]\nX = ""\n',
                             '[[miss]]\nid = "M"\nfigure = "f"\n',
                             '[[miss]]\nid = "M"\nfigure = "f"\nreason = "r"\nextra = "e"\n',
                             '[[miss]]\nid = "M"\nfigure = 1.0\nreason = "r"\n')):
        with pytest.raises(SpecError):
            listed_notes(_root_with(tmp_path / f"bad{i}", base + bad))


def test_misses_and_notes_reach_the_unmet_list():
    """Every listed miss is in the list the judge prints, and each fault note on its fault's
    line; a note on a fault that is built (not in the list) raises."""
    import pytest

    from dalnac.judge import _rest, listed_notes
    from dalnac.spec import SpecError, load_spec

    spec = load_spec()
    cells, faults = built_items(ROOT)
    notes, misses = listed_notes(ROOT)
    items = _rest(spec, cells, faults, notes, misses)
    for m in misses:
        assert m in items
    for fid, text in notes.items():
        line = next(u for u in items if u.kind == "fault" and u.id == fid)
        assert line.reason.endswith(text)
    built = sorted(faults)[0]
    with pytest.raises(SpecError, match="fault notes"):
        _rest(spec, cells, faults, {built: "x"}, ())
