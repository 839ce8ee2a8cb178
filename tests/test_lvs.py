"""Tests of dalnac.signoff.lvs: the kit LVS run (flow), the .lvsdb reader and wrap_for_lvs.

Layouts and netlists are written into tmp_path at test time by tests/cases/mk_small_cells.py.
Each flow case runs the kit deck once in deep mode (about 5 s each on this machine).
"""
from __future__ import annotations

import stat
import textwrap
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import mk_small_cells
from dalnac import pdk
from dalnac.signoff import lvs
from dalnac.signoff.lvs import LvsError

PORTS = mk_small_cells.NMOS_PAIR_PORTS


# --- tolerance table ---------------------------------------------------------------------------

def test_tolerance_of_each_device():
    for dev in pdk.DEVICES:
        tol = lvs.lvs_tolerance(dev)
        assert tol.absolute == 0.0
        assert tol.relative == pytest.approx(1e-6)
    assert {"W", "L"} <= set(lvs.lvs_tolerance(pdk.NMOS).params)
    assert {"w", "l"} <= set(lvs.lvs_tolerance(pdk.RPPD).params)
    # cap_cmim compares area and perimeter, not w and l
    assert {"A", "P"} <= set(lvs.lvs_tolerance(pdk.CMIM).params)
    assert "w" not in lvs.lvs_tolerance(pdk.CMIM).params


def test_tolerance_of_unknown_device_raises():
    with pytest.raises(LvsError):
        lvs.lvs_tolerance("nokit_nmos")


# --- mismatch records ------------------------------------------------------------------------

def test_mismatch_lines_are_the_details_format():
    c = "nn2/NN2"
    assert lvs.Mismatch("circuit", c, "nn2", "NN2", "NoMatch").line() == "circuit nn2/NN2: NoMatch"
    assert lvs.Mismatch("net", c, "$3", None, "Mismatch").line() == "nn2/NN2 net $3 vs (none): Mismatch"
    assert lvs.Mismatch("device", c, None, "2", "Mismatch").line() == "nn2/NN2 device (none) vs 2: Mismatch"
    assert lvs.Mismatch("port", layout="A", schematic="B",
                        text="Port mismatch 'A' vs. 'B'").line() == "log error: Port mismatch 'A' vs. 'B'"
    assert lvs.Mismatch("log", text="x").line() == "log error: x"
    assert lvs.Mismatch("extraction", text="y").line() == "extraction error: y"


def _one_device(res: lvs.LvsResult) -> lvs.Mismatch:
    devs = [m for m in res.items if m.kind == "device"]
    assert len(devs) == 1, res.details
    return devs[0]


# --- netlist port line and the wrapper ------------------------------------------------------

def test_subckt_ports_with_continuation():
    text = ".SUBCKT top a b\n+ c d params: x=1\nM1 a b c d n\n.ends\n"
    assert lvs.subckt_ports(text, "TOP") == ["a", "b", "c", "d"]
    with pytest.raises(LvsError):
        lvs.subckt_ports(text, "other")


def test_wrap_builds_parent_with_pins_and_positional_instance(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell", port_line=("G1", "B", "A", "G2", "SUB"))
    gds2, net2, top2 = lvs.wrap_for_lvs(cell.gds, cell.netlist, cell.cell, PORTS, tmp_path / "w")
    assert top2 == "nn2_lvs"
    text = net2.read_text()
    assert ".subckt nn2_lvs A B G1 G2 SUB" in text
    assert "X0 A B G1 G2 SUB nn2" in text  # the interface order, not the netlist's own line
    assert ".subckt nn2 G1 B A G2 SUB" in text
    ly = kdb.Layout()
    ly.read(str(gds2))
    assert [c.name for c in ly.top_cells()] == ["nn2_lvs"]
    top = ly.cell("nn2_lvs")
    m1_text = ly.find_layer(pdk.LAYERS["Metal1"][0], pdk.TEXT_DATATYPE)
    m1_pin = ly.find_layer(pdk.LAYERS["Metal1"][0], pdk.PIN_DATATYPE)
    names = sorted(s.text_string for s in top.shapes(m1_text).each(kdb.Shapes.STexts))
    assert names == sorted(PORTS)
    assert top.shapes(m1_pin).size() == len(PORTS)
    for s in top.shapes(m1_text).each(kdb.Shapes.STexts):
        pt = s.text.trans.disp.to_p()
        assert any(b.bbox().contains(pt) for b in top.shapes(m1_pin).each())


def test_wrap_refuses_ports_not_on_the_subckt_line(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    with pytest.raises(LvsError, match="not the interface ports"):
        lvs.wrap_for_lvs(cell.gds, cell.netlist, cell.cell, ("A", "B", "G1", "G2", "VDD"), tmp_path / "w")
    with pytest.raises(LvsError, match="not the interface ports"):
        lvs.wrap_for_lvs(cell.gds, cell.netlist, cell.cell, ("A", "B", "G1", "G2"), tmp_path / "w")


def _pair_without_label(tmp_path, name: str):
    """The two-transistor test cell with the pin text ``name`` erased from its GDS."""
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    ly = kdb.Layout()
    ly.read(str(cell.gds))
    c = ly.cell(cell.cell)
    li = ly.find_layer(pdk.LAYERS["Metal1"][0], pdk.TEXT_DATATYPE)
    for s in list(c.shapes(li).each(kdb.Shapes.STexts)):
        if s.text_string == name:
            c.shapes(li).erase(s)
    ly.write(str(cell.gds))
    return cell


def test_wrap_refuses_port_without_pin_text(tmp_path):
    cell = _pair_without_label(tmp_path, "G2")
    with pytest.raises(LvsError, match="no pin text"):
        lvs.wrap_for_lvs(cell.gds, cell.netlist, cell.cell, PORTS, tmp_path / "w")


def test_wrap_missing_inputs_raise(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    with pytest.raises(LvsError, match="layout not found"):
        lvs.wrap_for_lvs(tmp_path / "none.gds", cell.netlist, cell.cell, PORTS)
    with pytest.raises(LvsError, match="netlist not found"):
        lvs.wrap_for_lvs(cell.gds, tmp_path / "none.cir", cell.cell, PORTS)
    with pytest.raises(LvsError, match="nokit"):
        lvs.wrap_for_lvs(cell.gds, cell.netlist, "nokit", PORTS)


# --- inputs refused before the kit runs -------------------------------------------------------

def test_run_missing_gds_raises(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    with pytest.raises(LvsError, match="layout not found"):
        lvs.run_lvs(tmp_path / "none.gds", cell.netlist, cell.cell, tmp_path / "run")


def test_run_missing_netlist_raises(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    with pytest.raises(LvsError, match="netlist not found"):
        lvs.run_lvs(cell.gds, tmp_path / "none.cir", cell.cell, tmp_path / "run")


def test_run_unknown_topcell_raises(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    with pytest.raises(LvsError, match="not in"):
        lvs.run_lvs(cell.gds, cell.netlist, "nokit_top", tmp_path / "run")


def test_run_garbage_gds_raises(tmp_path):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    (tmp_path / "junk.gds").write_bytes(b"garbage" * 20)
    with pytest.raises(LvsError, match="cannot read layout"):
        lvs.run_lvs(tmp_path / "junk.gds", cell.netlist, cell.cell, tmp_path / "run")


# --- a stand-in for run_lvs.py that misbehaves (no kit deck runs) ----------------------------

def _run_fake(tmp_path, monkeypatch, body: str):
    cell = mk_small_cells.nmos_pair(tmp_path / "cell")
    script = tmp_path / "fake_run_lvs.py"
    script.write_text(textwrap.dedent(body))
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setattr(pdk, "lvs_script", lambda: script)
    return lvs.run_lvs(cell.gds, cell.netlist, cell.cell, tmp_path / "run")


def test_tool_exits_0_without_lvsdb_raises(tmp_path, monkeypatch):
    with pytest.raises(LvsError, match="missing or empty"):
        _run_fake(tmp_path, monkeypatch, "import sys\nsys.exit(0)\n")


def test_tool_crash_raises(tmp_path, monkeypatch):
    with pytest.raises(LvsError, match="exit 1"):
        _run_fake(tmp_path, monkeypatch, "raise SystemExit(1)\n")


def test_stale_lvsdb_is_not_read(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "nn2.lvsdb").write_text("#%lvsdb-klayout\nJ(\n)\nZ(\n)\n")
    with pytest.raises(LvsError, match="missing or empty"):
        _run_fake(tmp_path, monkeypatch, "import sys\nsys.exit(0)\n")


def test_reader_empty_and_missing_raise(tmp_path):
    with pytest.raises(LvsError, match="missing or empty"):
        lvs.read_lvsdb(tmp_path / "none.lvsdb", "top")
    (tmp_path / "e.lvsdb").write_text("")
    with pytest.raises(LvsError, match="missing or empty"):
        lvs.read_lvsdb(tmp_path / "e.lvsdb", "top")


# --- the kit deck ------------------------------------------------------------------------------

def _wrapped(tmp_path: Path, **kw) -> lvs.LvsResult:
    cell = mk_small_cells.nmos_pair(tmp_path / "cell", **kw)
    return lvs.run_lvs_wrapped(cell.gds, cell.netlist, cell.cell, cell.ports, tmp_path / "run")


@pytest.fixture(scope="module")
def clean_wrapped(tmp_path_factory):
    return _wrapped(tmp_path_factory.mktemp("lvs_clean"))


@pytest.mark.flow
def test_clean_wrapped_pair_matches(clean_wrapped):
    assert clean_wrapped.match, clean_wrapped.details
    assert clean_wrapped.details == []
    assert clean_wrapped.items == []
    assert lvs.read_mismatches(clean_wrapped.lvsdb, "nn2_lvs") == []
    assert clean_wrapped.lvsdb.name == "nn2_lvs.lvsdb"


@pytest.mark.flow
@pytest.mark.parametrize("line", [("G1", "B", "A", "G2", "SUB"), ("B", "A", "G1", "G2", "SUB")],
                         ids=["A<->G1", "A<->B"])
def test_port_swap_in_child_line_fails(tmp_path, line):
    res = _wrapped(tmp_path, port_line=line)
    assert not res.match
    assert any("Port mismatch" in d for d in res.details), res.details
    # the two swapped ports, each order once, and nothing else
    assert [m.kind for m in res.items] == ["port", "port"], res.details
    a, b = [p for p, q in zip(line, PORTS) if p != q]
    assert {(m.layout, m.schematic) for m in res.items} == {(a, b), (b, a)}
    assert res.details == [m.line() for m in res.items]


@pytest.mark.flow
def test_port_swap_of_lone_top_cell_is_not_seen(tmp_path):
    """Why the wrapper exists: without it the reordered line still matches (pins by name)."""
    cell = mk_small_cells.nmos_pair(tmp_path / "cell", port_line=("G1", "B", "A", "G2", "SUB"))
    res = lvs.run_lvs(cell.gds, cell.netlist, cell.cell, tmp_path / "run")
    assert res.match, res.details


@pytest.mark.flow
@pytest.mark.parametrize("sign", [+1, -1], ids=["wider", "narrower"])
def test_netlist_w_just_past_tolerance_fails(tmp_path, sign):
    rel = lvs.lvs_tolerance(pdk.NMOS).relative
    res = _wrapped(tmp_path, netlist_w_um=(1.0, 1.0 * (1 + sign * 1.5 * rel)))
    assert not res.match
    assert "circuit nn2/NN2: NoMatch" in res.details, res.details
    _assert_m2_width(res, 1.0, 1.0 * (1 + sign * 1.5 * rel))


def _assert_m2_width(res: lvs.LvsResult, w_layout: float, w_netlist: float) -> None:
    """The devices reported are the netlist's M2 ('2' to KLayout) and its layout counterpart,
    differing in W alone; M1 and any net M2 does not touch are not reported. In this
    two-device cell the kit's LVS does not pair M2 at all: each side is reported alone, with
    M2's nets and pins (the unlabelled X as '$<id>' on the layout side), and the wrapper's
    compare is skipped with log errors."""
    m2_nets = {"X", "G2", "B", "SUB"}
    devs = [m for m in res.items if m.kind == "device"]
    assert devs and all(m.device_class == pdk.NMOS for m in devs), res.details
    sch = [m for m in devs if m.schematic is not None]
    lay = [m for m in devs if m.layout is not None]
    assert [m.schematic for m in sch] == ["2"] and len(lay) == 1, res.details
    sp, sn = sch[0].params[1], sch[0].nets[1]
    lp, ln = lay[0].params[0], lay[0].nets[0]
    assert sp["W"] == pytest.approx(w_netlist, rel=1e-9)
    assert lp["W"] == pytest.approx(w_layout, rel=1e-9)
    assert lp["L"] == pytest.approx(sp["L"], rel=1e-9)
    assert set(sn.values()) == m2_nets
    assert all(n in m2_nets or n.startswith("$") for n in ln.values()), ln
    for m in res.items:
        if m.kind in ("net", "pin"):
            assert m.schematic is None or m.schematic in m2_nets, m
            assert m.layout is None or m.layout in m2_nets or m.layout.startswith("$"), m
    assert {m.kind for m in res.items} <= {"circuit", "net", "device", "pin", "log"}, res.details


@pytest.mark.flow
@pytest.mark.parametrize("sign", [+1, -1], ids=["wider", "narrower"])
def test_netlist_w_within_tolerance_matches(tmp_path, sign):
    rel = lvs.lvs_tolerance(pdk.NMOS).relative
    res = _wrapped(tmp_path, netlist_w_um=(1.0, 1.0 * (1 + sign * 0.5 * rel)))
    assert res.match, res.details


@pytest.mark.flow
def test_layout_device_one_grid_wider_fails(tmp_path):
    res = _wrapped(tmp_path, layout_w_um=(1.0, 1.0 + pdk.GRID_UM))
    assert not res.match
    assert "circuit nn2/NN2: NoMatch" in res.details, res.details
    _assert_m2_width(res, 1.0 + pdk.GRID_UM, 1.0)


@pytest.mark.flow
def test_res_cap_wrapped_matches(tmp_path):
    cell = mk_small_cells.res_cap(tmp_path / "cell")
    res = lvs.run_lvs_wrapped(cell.gds, cell.netlist, cell.cell, cell.ports, tmp_path / "run")
    assert res.match, res.details
    extracted = (tmp_path / "run" / "rc_lvs_extracted.cir").read_text()
    assert f"{pdk.RPPD} w=0.5u l=2u" in extracted
    assert f"{pdk.CMIM} w=3u l=3u" in extracted


@pytest.mark.flow
def test_cmim_w_l_swap_is_not_seen(tmp_path):
    """The deck compares cap_cmim by area and perimeter only (w, l are secondary)."""
    cell = mk_small_cells.res_cap(tmp_path / "cell", c_w_um=3.0, c_l_um=4.0)
    text = cell.netlist.read_text()
    assert "w=3u l=4u" in text
    cell.netlist.write_text(text.replace("w=3u l=4u", "w=4u l=3u"))
    res = lvs.run_lvs_wrapped(cell.gds, cell.netlist, cell.cell, cell.ports, tmp_path / "run")
    assert res.match, res.details


@pytest.mark.flow
def test_missing_pin_label_fails(tmp_path):
    """A schematic pin with no label in the layout is flagged by the deck's strict port mode."""
    cell = _pair_without_label(tmp_path, "A")
    res = lvs.run_lvs(cell.gds, cell.netlist, cell.cell, tmp_path / "run")
    assert not res.match
    assert any("Port mismatch" in d for d in res.details), res.details


@pytest.mark.flow
def test_real_lvsdb_truncated_raises(clean_wrapped, tmp_path):
    text = clean_wrapped.lvsdb.read_text()
    for frac in (0.5, 0.97, 0.995):
        bad = tmp_path / f"t{frac}.lvsdb"
        bad.write_text(text[: int(len(text) * frac)])
        with pytest.raises(LvsError):
            lvs.read_lvsdb(bad, "nn2_lvs")


@pytest.mark.flow
def test_real_lvsdb_without_xref_raises(clean_wrapped, tmp_path):
    text = clean_wrapped.lvsdb.read_text()
    start = text.rindex("\nZ(\n")
    bad = tmp_path / "noxref.lvsdb"
    bad.write_text(text[: start + 1])
    with pytest.raises(LvsError, match="no cross-reference"):
        lvs.read_lvsdb(bad, "nn2_lvs")


@pytest.mark.flow
def test_real_lvsdb_for_other_cell_raises(clean_wrapped):
    with pytest.raises(LvsError, match="no cross-reference for cell"):
        lvs.read_lvsdb(clean_wrapped.lvsdb, "nokit_top")
