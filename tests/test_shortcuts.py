"""The shortcuts record (make shortcuts): each row's verdict at its limit, and the committed
record of the typical corner against the specification's convergence_db and the benches'
0.05 dB."""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from dalnac.benches.reduce import REDUCED_AGREE_DB
from dalnac.shortcuts import judge_rows, render_md
from dalnac.spec import load_limits

RECORD = Path(__file__).resolve().parents[1] / "reports" / "lna_core_small_shortcuts.json"


@pytest.mark.parametrize("delta,ok", [(0.1, True), (0.1 * (1 + 1e-9), False), (0.0, True),
                                      (math.nan, False), (math.inf, False), (None, False)])
def test_row_verdict_at_the_limit(delta, ok):
    rows = [{"delta_db": 0.01, "limit_db": 0.1}, {"delta_db": delta, "limit_db": 0.1}]
    assert judge_rows(rows) is ok
    assert rows[0]["ok"] is True and rows[1]["ok"] is ok


def test_record_renders_every_row():
    rows = [{"shortcut": "a", "against": "b", "delta_db": 0.2, "limit_db": 0.1}]
    judge_rows(rows)
    rec = {"cell": "c", "corner": "t", "rows": rows,
           "provenance": {"command": "python -m dalnac.shortcuts c", "commit": "abc",
                          "date": "d", "cores": 8},
           "iip3_dbm": {"x": 1.0}, "convergence_db": {"reduced_80ns": {"a": 0.0},
                                                      "reduced_20ns": {"a": 0.0}},
           "seconds": {"full_base_runs_sum": 1, "reduced_base_runs_sum": 1,
                       "reduced_80ns_procedure_sum": 1, "reduced_20ns_procedure_sum": 1},
           "reduction": {"fingers": {"before": {"mos": 116}}, "mos_after": 10,
                         "ticer": {"n0": 1, "n1": 1, "r0": 1, "r1": 1, "c0": 1, "c1": 1}}}
    text = render_md(rec)
    assert "PAST THE LIMIT" in text and "`python -m dalnac.shortcuts c` at commit abc" in text


def test_committed_record_holds_its_limits():
    """The typical-corner record that reports/ holds: every shortcut within its limit (S21,
    S11, NF within 0.05 dB; IIP3 within the specification's convergence_db), made by the
    shortcuts command at a named commit."""
    rec = json.loads(RECORD.read_text())
    conv = load_limits().two_tone.convergence_db
    assert rec["corner"] == load_limits().corners.typical.name
    assert rec["provenance"]["command"].startswith("python -m dalnac.shortcuts ")
    assert len(rec["provenance"]["commit"]) >= 40 and "+" not in rec["provenance"]["commit"]
    kinds = {"S21": 0, "S11": 0, "NF": 0, "IIP3": 0}
    for row in rec["rows"]:
        limit = conv if "IIP3" in row["shortcut"] or "settling" in row["shortcut"] \
            or "IIP3" in row["against"] else REDUCED_AGREE_DB
        assert row["limit_db"] == limit, row
        assert row["delta_db"] <= limit and row["ok"] is True, row
        for k in kinds:
            kinds[k] += k in row["shortcut"]
    assert all(kinds.values()), kinds
    assert rec["ok"] is True


def _layout_at(src_root: Path, out: Path) -> Path:
    """Build lna_core_small's GDS from the sources under ``src_root`` (a subprocess)."""
    import os
    import subprocess
    import sys

    env = dict(os.environ, PYTHONPATH=str(src_root / "src"), PDK="ihp-sg13g2")
    code = ("import sys; from dalnac.designs import lna_core_small as d; "
            "from dalnac.netlist import emit; emit(d.build(), sys.argv[1])")
    subprocess.run([sys.executable, "-c", code, str(out)], env=env, check=True,
                   capture_output=True, text=True)
    return out / "lna_core_small.gds"


@pytest.mark.flow
def test_committed_record_is_of_this_layout(tmp_path):
    """The record measured the layout the design draws now: the sources at the record's commit
    and the working sources draw the same geometry (klayout's LayoutDiff)."""
    import subprocess

    import klayout.db as kdb

    root = Path(__file__).resolve().parents[1]
    commit = json.loads(RECORD.read_text())["provenance"]["commit"]
    old = tmp_path / "at_record"
    old.mkdir()
    archive = subprocess.run(["git", "archive", commit, "src"], cwd=root, check=True,
                             capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(old)], input=archive, check=True)
    gds_old = _layout_at(old, tmp_path / "old")
    gds_now = _layout_at(root, tmp_path / "now")
    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(gds_old))
    b.read(str(gds_now))
    assert kdb.LayoutDiff().compare(a, b), f"the layout changed since {commit}: run make shortcuts"
