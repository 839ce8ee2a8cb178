"""Tests of dalnac.signoff.drc: the kit DRC run (flow) and the strict reader of its report.

Layouts are written into tmp_path at test time by tests/cases/mk_small_cells.py; report
databases for the reader tests are either built here or copied from a flow run and garbled.
"""
from __future__ import annotations

import stat
import textwrap
from pathlib import Path

import pytest

from cases import mk_small_cells
from dalnac import pdk
from dalnac.signoff import drc
from dalnac.signoff.drc import DrcError


# --- report reader, on reports built here ---------------------------------------------------

def _one_rule(job: str) -> str:
    return sorted(drc._deck_rules()[job])[0]


def _lyrdb(path: Path, categories: list[str], items: list[str], sections=("categories", "items")) -> Path:
    cats = "".join(f"<category><name>{c}</name><description>d</description><categories/></category>"
                   for c in categories)
    its = "".join(f"<item><tags/><category>'{c}'</category><cell>top</cell><visited>false</visited>"
                  f"<multiplicity>1</multiplicity><values/></item>" for c in items)
    body = "<report-database><description>t</description><top-cell>top</top-cell>"
    if "categories" in sections:
        body += f"<categories>{cats}</categories>"
    body += "<cells><cell><name>top</name><variant/><references/></cell></cells>"
    if "items" in sections:
        body += f"<items>{its}</items>"
    body += "</report-database>"
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n" + body)
    return path


@pytest.fixture
def all_jobs() -> list[str]:
    return [_one_rule(j) for j in drc.JOBS]


def test_reader_counts_items_per_rule(tmp_path, all_jobs):
    main, ant, mx = all_jobs
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [main, ant, ant, mx, ant])
    count, by_rule = drc.read_lyrdb(rep)
    assert count == 5
    assert by_rule == {main: 1, ant: 3, mx: 1}


def test_reader_zero_items_is_zero(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [])
    assert drc.read_lyrdb(rep) == (0, {})


def test_reader_one_item_is_one(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [all_jobs[0]])
    assert drc.read_lyrdb(rep) == (1, {all_jobs[0]: 1})


def test_reader_sub_category_path(tmp_path, all_jobs):
    sub = ("<category><name>grp</name><description>d</description><categories>"
           "<category><name>x</name><description>d</description><categories/></category>"
           "</categories></category>")
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [])
    text = rep.read_text().replace("<categories><category>", "<categories>" + sub + "<category>", 1)
    text = text.replace("<items></items>", "<items><item><category>'grp'.'x'</category></item></items>")
    rep.write_text(text)
    assert drc.read_lyrdb(rep) == (1, {"grp.x": 1})


def test_reader_missing_report_raises(tmp_path):
    with pytest.raises(DrcError, match="missing"):
        drc.read_lyrdb(tmp_path / "none.lyrdb")


def test_reader_empty_report_raises(tmp_path):
    (tmp_path / "e.lyrdb").write_text("")
    with pytest.raises(DrcError, match="missing or empty"):
        drc.read_lyrdb(tmp_path / "e.lyrdb")


def test_reader_truncated_report_raises(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [all_jobs[0]])
    text = rep.read_text()
    rep.write_text(text[: len(text) // 2])
    with pytest.raises(DrcError, match="unreadable"):
        drc.read_lyrdb(rep)


def test_reader_no_categories_section_raises(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [], sections=("items",))
    with pytest.raises(DrcError, match="no categories section"):
        drc.read_lyrdb(rep)


def test_reader_no_items_section_raises(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, [], sections=("categories",))
    with pytest.raises(DrcError, match="no items section"):
        drc.read_lyrdb(rep)


@pytest.mark.parametrize("job", drc.JOBS)
def test_reader_missing_job_raises(tmp_path, job):
    cats = [_one_rule(j) for j in drc.JOBS if j != job]
    rep = _lyrdb(tmp_path / "r.lyrdb", cats, [])
    with pytest.raises(DrcError, match=job):
        drc.read_lyrdb(rep)


def test_reader_undeclared_item_category_raises(tmp_path, all_jobs):
    rep = _lyrdb(tmp_path / "r.lyrdb", all_jobs, ["NoSuch.rule"])
    with pytest.raises(DrcError, match="undeclared"):
        drc.read_lyrdb(rep)


def test_reader_not_a_report_raises(tmp_path):
    (tmp_path / "x.lyrdb").write_text("<?xml version='1.0'?><html/>")
    with pytest.raises(DrcError, match="not a KLayout report"):
        drc.read_lyrdb(tmp_path / "x.lyrdb")


# --- marker boxes, on reports built here with klayout.rdb ------------------------------------

def _rdb_report(path: Path, rules: list[str], items, placements=(), top: str = "top") -> Path:
    """A report declaring ``rules``; ``items``: (rule, cell, value or None) with cell 'top' or
    'sub'; ``placements``: (dx, dy) um of 'sub' in 'top'."""
    import klayout.db as kdb
    import klayout.rdb as krdb

    db = krdb.ReportDatabase("t")
    db.top_cell_name = top
    cells = {"top": db.create_cell("top"), "sub": db.create_cell("sub")}
    for dx, dy in placements:
        cells["sub"].add_reference(krdb.RdbReference(kdb.DCplxTrans(dx, dy), cells["top"].rdb_id()))
    cats = {r: db.create_category(r) for r in rules}
    for rule, cell, value in items:
        it = db.create_item(cells[cell].rdb_id(), cats[rule].rdb_id())
        if value is not None:
            it.add_value(value)
    db.save(str(path))
    return path


def _pair(x0: float, x1: float, y0: float, y1: float):
    """An edge pair as a space check writes it: two facing vertical edges, x0 < x1, um."""
    import klayout.db as kdb
    import klayout.rdb as krdb

    return krdb.RdbItemValue(kdb.DEdgePair(kdb.DEdge(x0, y1, x0, y0), kdb.DEdge(x1, y0, x1, y1)))


def _rounded(boxes) -> list[tuple[float, ...]]:
    return sorted(tuple(round(v, 6) for v in b) for b in boxes)


def test_markers_of_items_in_top_cell(tmp_path, all_jobs):
    main, ant, _ = all_jobs
    rep = _rdb_report(tmp_path / "r.lyrdb", all_jobs,
                      [(main, "top", _pair(1.0, 1.175, 0.0, 1.0)), (ant, "top", _pair(5.0, 6.0, 2.0, 3.0)),
                       (main, "top", _pair(-2.0, -1.5, 4.0, 4.5))])
    assert drc.read_lyrdb(rep) == (3, {main: 2, ant: 1})
    got = drc.read_markers(rep)
    assert sorted(got) == sorted([main, ant])
    assert _rounded(got[main]) == [(-2.0, 4.0, -1.5, 4.5), (1.0, 0.0, 1.175, 1.0)]
    assert _rounded(got[ant]) == [(5.0, 2.0, 6.0, 3.0)]


def test_markers_of_a_child_cell_once_per_placement(tmp_path, all_jobs):
    main = all_jobs[0]
    rep = _rdb_report(tmp_path / "r.lyrdb", all_jobs, [(main, "sub", _pair(0.0, 0.1, 0.0, 1.0))],
                      placements=[(10.0, 0.0), (0.0, -20.0)])
    got = drc.read_markers(rep)
    assert _rounded(got[main]) == [(0.0, -20.0, 0.1, -19.0), (10.0, 0.0, 10.1, 1.0)]


def test_markers_of_an_unplaced_cell_raise(tmp_path, all_jobs):
    rep = _rdb_report(tmp_path / "r.lyrdb", all_jobs, [(all_jobs[0], "sub", _pair(0.0, 0.1, 0.0, 1.0))])
    with pytest.raises(DrcError, match="not placed"):
        drc.read_markers(rep)


def test_markers_item_without_shape_raises(tmp_path, all_jobs):
    import klayout.rdb as krdb

    for value in (None, krdb.RdbItemValue("just a note")):
        rep = _rdb_report(tmp_path / "r.lyrdb", all_jobs, [(all_jobs[0], "top", value)])
        with pytest.raises(DrcError, match="no shape"):
            drc.read_markers(rep)


def test_markers_keep_the_report_checks(tmp_path, all_jobs):
    """read_markers refuses what read_lyrdb refuses: here a report without antenna categories."""
    cats = [r for r in all_jobs if r != all_jobs[1]]
    rep = _rdb_report(tmp_path / "r.lyrdb", cats, [(cats[0], "top", _pair(0.0, 0.1, 0.0, 1.0))])
    with pytest.raises(DrcError, match="antenna"):
        drc.read_markers(rep)
    with pytest.raises(DrcError, match="missing"):
        drc.read_markers(tmp_path / "none.lyrdb")


def test_markers_of_a_clean_report_are_none(tmp_path, all_jobs):
    rep = _rdb_report(tmp_path / "r.lyrdb", all_jobs, [])
    assert drc.read_markers(rep) == {}


# --- inputs refused before the kit runs -------------------------------------------------------

def test_missing_gds_raises(tmp_path):
    with pytest.raises(DrcError, match="layout not found"):
        drc.run_drc(tmp_path / "none.gds", "top", tmp_path / "run")


def test_garbage_gds_raises(tmp_path):
    (tmp_path / "junk.gds").write_bytes(b"not a layout at all" * 10)
    with pytest.raises(DrcError, match="cannot read layout"):
        drc.run_drc(tmp_path / "junk.gds", "top", tmp_path / "run")


def test_unknown_topcell_raises(tmp_path):
    cell = mk_small_cells.metal_pair(tmp_path / "cell", 0.18)
    with pytest.raises(DrcError, match="not in"):
        drc.run_drc(cell.gds, "nokit_top", tmp_path / "run")


def test_zero_cores_raises(tmp_path):
    cell = mk_small_cells.metal_pair(tmp_path / "cell", 0.18)
    with pytest.raises(DrcError, match="cores"):
        drc.run_drc(cell.gds, cell.cell, tmp_path / "run", cores=0)


# --- a stand-in for run_drc.py that misbehaves (no kit deck runs) ----------------------------

def _fake_script(tmp_path: Path, body: str) -> Path:
    p = tmp_path / "fake_run_drc.py"
    p.write_text(textwrap.dedent(body))
    p.chmod(p.stat().st_mode | stat.S_IXUSR)
    return p


def _run_fake(tmp_path, monkeypatch, body: str):
    cell = mk_small_cells.metal_pair(tmp_path / "cell", 0.18)
    monkeypatch.setattr(pdk, "drc_script", lambda: _fake_script(tmp_path, body))
    return drc.run_drc(cell.gds, cell.cell, tmp_path / "run")


def test_tool_exits_0_without_report_raises(tmp_path, monkeypatch):
    with pytest.raises(DrcError):
        _run_fake(tmp_path, monkeypatch, "import sys\nsys.exit(0)\n")


def test_tool_crash_exit_code_raises(tmp_path, monkeypatch):
    with pytest.raises(DrcError, match="exit 3"):
        _run_fake(tmp_path, monkeypatch, "import sys\nsys.exit(3)\n")


def _stand_in(last_words: str = "") -> str:
    """A stand-in run_drc.py that writes every job's log and a clean merged report, prints
    ``last_words`` and exits 0."""
    cats = ", ".join(repr(_one_rule(j)) for j in drc.JOBS)
    return f"""
    import sys
    from pathlib import Path
    args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
    run = Path(args["run_dir"]); stem = Path(args["path"]).stem; top = args["topcell"]
    for job in ("main", "antenna", "sg13g2_maximal"):
        (run / f"{{stem}}_{{top}}_{{job}}.log").write_text("ok")
    cats = "".join(f"<category><name>{{c}}</name></category>" for c in [{cats}])
    (run / f"{{stem}}_{{top}}_full.lyrdb").write_text(
        f"<report-database><categories>{{cats}}</categories><items/></report-database>")
    print({last_words!r})
    sys.exit(0)
    """


def test_tool_traceback_raises_even_with_clean_report(tmp_path, monkeypatch):
    body = _stand_in("Traceback (most recent call last):\n  main generated an exception")
    with pytest.raises(DrcError, match="failure"):
        _run_fake(tmp_path, monkeypatch, body)


def test_fake_clean_run_is_read(tmp_path, monkeypatch):
    """The same stand-in without the crash message gives count 0: the reader path works."""
    body = _stand_in()
    assert _run_fake(tmp_path, monkeypatch, body).count == 0


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    """A report left by an earlier run is deleted first; a tool writing none then raises."""
    cell = mk_small_cells.metal_pair(tmp_path / "cell", 0.18)
    run = tmp_path / "run"
    run.mkdir()
    _lyrdb(run / f"{cell.gds.stem}_{cell.cell}_full.lyrdb", [_one_rule(j) for j in drc.JOBS], [])
    monkeypatch.setattr(pdk, "drc_script", lambda: _fake_script(tmp_path, "import sys\nsys.exit(0)\n"))
    with pytest.raises(DrcError):
        drc.run_drc(cell.gds, cell.cell, run)


# --- the kit deck ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nmos_pair_drc(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_nn2")
    cell = mk_small_cells.nmos_pair(d / "cell")
    return drc.run_drc(cell.gds, cell.cell, d / "run")


@pytest.mark.flow
def test_nmos_pair_is_clean(nmos_pair_drc):
    assert nmos_pair_drc.count == 0, nmos_pair_drc.by_rule
    assert nmos_pair_drc.by_rule == {}
    assert drc.read_markers(nmos_pair_drc.report) == {}
    assert nmos_pair_drc.report.name == "nn2_nn2_full.lyrdb"


@pytest.mark.flow
def test_real_report_truncated_raises(nmos_pair_drc, tmp_path):
    text = nmos_pair_drc.report.read_text()
    for frac in (0.5, 0.99):
        bad = tmp_path / f"t{frac}.lyrdb"
        bad.write_text(text[: int(len(text) * frac)])
        with pytest.raises(DrcError, match="unreadable"):
            drc.read_lyrdb(bad)


@pytest.mark.flow
def test_real_report_without_categories_raises(nmos_pair_drc, tmp_path):
    text = nmos_pair_drc.report.read_text()
    start, end = text.index("<categories>"), text.rindex("</categories>") + len("</categories>")
    bad = tmp_path / "nocat.lyrdb"
    bad.write_text(text[:start] + text[end:])
    with pytest.raises(DrcError, match="no categories section"):
        drc.read_lyrdb(bad)


@pytest.mark.flow
def test_real_report_without_antenna_categories_raises(nmos_pair_drc, tmp_path):
    import xml.etree.ElementTree as ET
    tree = ET.parse(nmos_pair_drc.report)
    cats = tree.getroot().find("categories")
    for c in list(cats):
        if c.findtext("name", "").startswith("Ant."):
            cats.remove(c)
    bad = tmp_path / "noant.lyrdb"
    tree.write(bad)
    with pytest.raises(DrcError, match="antenna"):
        drc.read_lyrdb(bad)


@pytest.mark.flow
def test_res_cap_is_clean(tmp_path):
    cell = mk_small_cells.res_cap(tmp_path / "cell")
    res = drc.run_drc(cell.gds, cell.cell, tmp_path / "run")
    assert res.count == 0, res.by_rule


@pytest.mark.flow
def test_metal1_space_at_limit_is_clean(tmp_path):
    space = pdk.rule("M1_b")
    cell = mk_small_cells.metal_pair(tmp_path / "cell", space)
    res = drc.run_drc(cell.gds, cell.cell, tmp_path / "run")
    assert res.count == 0, res.by_rule


@pytest.mark.flow
def test_metal1_space_one_grid_below_limit_fails(tmp_path):
    space = pdk.rule("M1_b") - pdk.GRID_UM
    cell = mk_small_cells.metal_pair(tmp_path / "cell", space)
    res = drc.run_drc(cell.gds, cell.cell, tmp_path / "run")
    assert res.count == 1
    assert res.by_rule == {"M1.b": 1}
    # the one marker lies in the gap between the two 1 um boxes (x from 1 to 1 + space)
    (marker,) = drc.read_markers(res.report)["M1.b"]
    x0, y0, x1, y1 = marker
    assert x0 == pytest.approx(1.0) and x1 == pytest.approx(1.0 + space)
    assert 0.0 <= y0 < y1 <= 1.0
