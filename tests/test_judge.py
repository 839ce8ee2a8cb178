"""The specification judge on synthetic figures (no kit tool is run)."""
import json
import math
import re
import subprocess
import sys

import pytest

from dalnac import figures as figures_io
from dalnac import judge as J
from dalnac.figures import Corner, CornerFigures, Sweep
from dalnac.spec import load_limits, load_spec

LIMITS = load_limits()
SPEC = load_spec()
TYP = Corner("mos_tt", "res_typ", "cap_typ")
SS = Corner("mos_ss", "res_bcs", "cap_wcs")
FF = Corner("mos_ff", "res_wcs", "cap_bcs")
EPS = 1e-6
KEY = {"S21": "s21_db", "S11": "s11_db", "NF": "nf_db", "IIP3": "iip3_dbm", "PDC": "pdc_mw",
       "K": "k"}
GOOD = {"s21_db": 12.0, "s11_db": -15.0, "nf_db": 3.0, "k": 2.0, "delta": 0.5,
        "iip3_dbm": -5.0, "pdc_mw": 10.0}


# ---------------------------------------------------------------- helpers

def grid(lo, hi, step=0.05):
    """Frequencies lo..hi GHz, both ends included, step in GHz."""
    n = round((hi - lo) / step)
    return [round(lo + i * step, 9) for i in range(n + 1)]


BAND = grid(3.1, 4.8)
WIDE = grid(0.1, 20.0)   # the K row's range


def sweep(value, freqs=None, at=None):
    """A Sweep of ``value`` everywhere, except {f_ghz: value} in ``at``."""
    at = at or {}
    return Sweep(list(freqs), [at.get(f, value) for f in freqs])


def corner(c=TYP, **over):
    """CornerFigures at corner ``c``: good values, replaced by ``over`` (a number or a Sweep)."""
    vals = {**GOOD, **over}
    for key in ("s21_db", "s11_db", "nf_db", "k", "delta"):
        if not isinstance(vals[key], Sweep):
            vals[key] = sweep(vals[key], WIDE if key in ("k", "delta") else BAND)
    return CornerFigures(corner=c, **vals)


def three(typ=None, ss=None, ff=None):
    return [corner(TYP, **(typ or {})), corner(SS, **(ss or {})), corner(FF, **(ff or {}))]


def at_edge(row_id, value):
    """{figure key: value} putting ``value`` at one point: the band's top edge (K: 20 GHz)."""
    key = KEY[row_id]
    if key in ("iip3_dbm", "pdc_mw"):
        return {key: value}
    freqs = WIDE if key == "k" else BAND
    return {key: sweep(GOOD[key], freqs, at={freqs[-1]: value})}


def past(row, sign):
    """The limit moved by EPS to the failing (sign=+1) or passing (sign=-1) side of ``row``."""
    return row.limit - sign * EPS if row.sense == "min" else row.limit + sign * EPS


# ---------------------------------------------------------------- (b) each side of each limit

@pytest.mark.parametrize("row", LIMITS.binding, ids=lambda r: r.id)
def test_just_past_fails_just_inside_passes(row):
    bad = J.judge(three(typ=at_edge(row.id, past(row, +1)))).row(row.id)
    good = J.judge(three(typ=at_edge(row.id, past(row, -1)))).row(row.id)
    assert bad.status == "missed" and not bad.met and bad.margin < 0
    assert good.status == "met" and good.met and good.margin > 0
    assert bad.value == pytest.approx(past(row, +1)) and bad.corner == TYP.name


@pytest.mark.parametrize("row", LIMITS.binding, ids=lambda r: r.id)
def test_exactly_at_the_limit(row):
    r = J.judge(three(typ=at_edge(row.id, row.limit))).row(row.id)
    assert r.margin == 0.0
    assert r.met is (not row.strict)          # K > 1 strictly: exactly 1.0 fails


def test_k_exactly_one_fails():
    assert J.judge(three(ss=at_edge("K", 1.0))).row("K").status == "missed"


# ---------------------------------------------------------------- (c) one corner of three fails

@pytest.mark.parametrize("where", ["typ", "ss", "ff"])
@pytest.mark.parametrize("row", LIMITS.binding, ids=lambda r: r.id)
def test_one_failing_corner_fails_the_row(row, where):
    inside = at_edge(row.id, past(row, -1))
    args = {"typ": inside, "ss": inside, "ff": inside}
    assert J.judge(three(**args)).row(row.id).met
    args[where] = at_edge(row.id, past(row, +1))
    r = J.judge(three(**args)).row(row.id)
    assert not r.met
    assert r.corner == {"typ": TYP, "ss": SS, "ff": FF}[where].name


# ---------------------------------------------------------------- (d) stability: K and |Delta|

@pytest.mark.parametrize("k, delta, met", [
    (1.0 - EPS, 0.5, False), (1.0, 0.5, False), (2.0, 1.0 + EPS, False), (2.0, 1.0, False),
    (1.0 + EPS, 1.0 - EPS, True), (2.0, 0.5, True)])
def test_stability_needs_both_terms(k, delta, met):
    r = J.judge(three(ff={"k": sweep(2.0, WIDE, at={5.0: k}),
                          "delta": sweep(0.5, WIDE, at={7.0: delta})})).row("K")
    assert r.met is met
    (tk, td) = r.terms
    assert (tk.label, tk.value, tk.freq_ghz) == ("K", k, 5.0 if k != 2.0 else 0.1)
    assert (td.label, td.value, td.freq_ghz) == ("|Delta|", delta, 7.0 if delta != 0.5 else 0.1)


# ---------------------------------------------------------------- (e) worst of unequal values

@pytest.mark.parametrize("row_id, a, b, worst", [
    ("S21", 12.0, 11.0, 11.0), ("S11", -12.0, -11.0, -11.0), ("NF", 3.0, 3.5, 3.5),
    ("IIP3", -5.0, -6.0, -6.0), ("PDC", 9.0, 10.0, 10.0), ("K", 1.5, 1.2, 1.2)])
def test_worst_across_corners_in_both_orders(row_id, a, b, worst):
    """Least for sense min, greatest for sense max; swapping min and max would give the other."""
    for first, second, worst_corner in ((a, b, SS), (b, a, TYP)):
        args = {KEY[row_id]: first} if row_id in ("IIP3", "PDC") else at_edge(row_id, first)
        args2 = {KEY[row_id]: second} if row_id in ("IIP3", "PDC") else at_edge(row_id, second)
        r = J.judge(three(typ=args, ss=args2)).row(row_id)
        assert r.value == worst
        assert r.corner == worst_corner.name


@pytest.mark.parametrize("key, row_id, a, b, worst", [
    ("s21_db", "S21", 12.0, 11.0, 11.0), ("s11_db", "S11", -12.0, -11.0, -11.0),
    ("nf_db", "NF", 3.0, 3.5, 3.5)])
def test_worst_along_a_sweep_in_both_orders(key, row_id, a, b, worst):
    for fa, fb in ((3.5, 4.0), (4.0, 3.5)):
        r = J.judge(three(typ={key: sweep(GOOD[key], BAND, at={fa: a, fb: b})})).row(row_id)
        assert r.value == worst
        assert r.freq_ghz == (fb if worst == b else fa)


def test_min_and_max_not_swapped():
    r = J.judge(three(typ={"s21_db": sweep(20.0, BAND, at={3.1: 9.0}),
                           "s11_db": sweep(-20.0, BAND, at={4.8: -9.0})}))
    assert (r.row("S21").value, r.row("S21").status) == (9.0, "missed")   # max would give 20
    assert (r.row("S11").value, r.row("S11").status) == (-9.0, "missed")  # min would give -20


def test_delta_worst_is_the_greatest():
    for x, y in ((0.3, 0.7), (0.7, 0.3)):
        r = J.judge(three(typ={"delta": sweep(0.1, WIDE, at={1.0: x, 2.0: y})})).row("K")
        assert r.terms[1].value == 0.7


# ---------------------------------------------------------------- (f) grid and NaN

@pytest.mark.parametrize("freqs, why", [
    (grid(3.15, 4.8), "lacks the edge 3.1"), (grid(3.1, 4.75), "lacks the edge 4.8"),
    (grid(3.1, 4.8, 0.1), "coarser than 50"), (grid(3.1, 4.81, 0.045), "lacks the edge 4.8"),
    (grid(3.1, 3.9) + [3.95] + grid(4.0, 4.8)[2:], "coarser than 50"),
    (list(reversed(BAND)), "not strictly increasing")])
def test_bad_band_grid_is_undecided(freqs, why):
    r = J.judge(three(ss={"s21_db": sweep(12.0, freqs)})).row("S21")
    assert r.status == "undecided" and not r.met and why in r.reason


def test_grid_at_exactly_50_mhz_and_wider_than_the_band_is_judged():
    wide = grid(2.0, 6.0, 0.05)
    out_of_band = {f: 0.0 for f in wide if f < 3.1 - 1e-9 or f > 4.8 + 1e-9}
    r = J.judge(three(ff={"s21_db": sweep(12.0, wide, at=out_of_band)})).row("S21")
    assert r.status == "met" and r.value == 12.0
    coarse_outside = [1.0, 2.0, 3.0] + BAND + [6.0, 10.6]    # only the band's step counts
    r = J.judge(three(ff={"s21_db": sweep(12.0, coarse_outside, at={2.0: 0.0, 6.0: 0.0})}))
    assert r.row("S21").status == "met" and r.row("S21").value == 12.0


@pytest.mark.parametrize("key", ["k", "delta"])
@pytest.mark.parametrize("freqs", [grid(0.1, 19.95), grid(0.15, 20.0), grid(0.1, 20.0, 0.1)])
def test_bad_stability_grid_is_undecided(key, freqs):
    r = J.judge(three(typ={key: sweep(GOOD[key], freqs)})).row("K")
    assert r.status == "undecided" and not r.met


@pytest.mark.parametrize("key, row_id", [("iip3_dbm", "IIP3"), ("pdc_mw", "PDC")])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_nan_or_missing_figure_is_not_met(key, row_id, bad):
    r = J.judge(three(ff={key: bad})).row(row_id)
    assert r.status == "undecided" and not r.met


def test_nan_in_a_sweep_is_refused():
    with pytest.raises(ValueError, match="not a number"):
        Sweep([3.1, 4.8], [12.0, math.nan])


# ---------------------------------------------------------------- (g) corner set

@pytest.mark.parametrize("figs, why", [
    ([corner(TYP), corner(SS)], "at least 2"),
    ([corner(TYP), corner(SS), corner(Corner("mos_ss", "res_typ", "cap_wcs"))], "at least 2"),
    ([corner(SS), corner(FF), corner(Corner("mos_sf", "res_bcs", "cap_bcs"))], "typical"),
    ([corner(TYP), corner(SS), corner(SS)], "twice"),
    ([corner(TYP), corner(SS), corner(Corner("mos_xx", "res_bcs", "cap_bcs"))], "not in the"),
    ([], "typical")])
def test_too_few_corners_fail(figs, why):
    with pytest.raises(J.JudgeError, match=why):
        J.judge(figs)


def test_all_seventeen_corners_are_judged():
    c = LIMITS.corners
    figs = [corner(c.typical)] + [corner(x) for x in c.extremes]
    figs[9] = corner(c.extremes[8], pdc_mw=12.5)
    r = J.judge(figs).row("PDC")
    assert (r.status, r.value, r.corner) == ("missed", 12.5, c.extremes[8].name)


# ---------------------------------------------------------------- stretch rows

def test_stretch_rows():
    t = J.judge(three(typ={"iip3_dbm": 4.0}, ss={"iip3_dbm": 6.0}, ff={"nf_db": 2.4}))
    assert t.row("S21_UWB").status == "not measured"
    assert t.row("S11_UWB").status == "not measured"
    assert t.row("AREA").status == "not measured"
    assert (t.row("IIP3_HIGH").status, t.row("IIP3_HIGH").value) == ("missed", 4.0)  # typical only
    assert (t.row("NF_LOW").status, t.row("NF_LOW").value) == ("missed", 3.0)
    assert J.judge(three(), area_mm2=0.39).row("AREA").met
    assert not J.judge(three(), area_mm2=0.41).row("AREA").met


def test_uwb_rows_when_the_sweep_covers_10_6_ghz():
    uwb = grid(3.1, 10.6)
    wide = {"s21_db": sweep(12.0, uwb), "s11_db": sweep(-15.0, uwb)}
    low = {**wide, "s21_db": sweep(12.0, uwb, at={10.6: 9.5})}
    t = J.judge(three(typ=low, ss=wide, ff=wide))
    assert t.row("S21").met                          # band row: 3.1-4.8 GHz only
    assert (t.row("S21_UWB").status, t.row("S21_UWB").freq_ghz) == ("missed", 10.6)
    assert t.row("S11_UWB").met
    t = J.judge(three(typ=low, ss=wide))             # one corner stops at 4.8 GHz
    assert t.row("S21_UWB").status == "not measured" and "mos_ff" in t.row("S21_UWB").reason


# ---------------------------------------------------------------- unmet list, built items

def test_unmet_list_counts_rows_cells_and_faults():
    t = J.judge(three(typ=at_edge("S21", 9.0)))
    items = J.unmet_items(t, SPEC, set(), set())
    assert [(u.kind, u.id) for u in items if u.kind == "binding"] == [("binding", "S21")]
    assert {u.id for u in items if u.kind == "stretch"} == {"S21_UWB", "S11_UWB", "NF_LOW",
                                                            "IIP3_HIGH", "AREA"}
    assert len([u for u in items if u.kind == "cell"]) == 14
    assert len([u for u in items if u.kind == "fault"]) == 8
    fewer = J.unmet_items(t, SPEC, {"ARRAY_NMOS"}, {"RF_OPEN"})
    assert len(fewer) == len(items) - 2
    with pytest.raises(ValueError, match="not in the specification"):
        J.unmet_items(t, SPEC, {"NO_SUCH_CELL"}, set())


def test_built_items(tmp_path):
    assert J.built_items(J.repo_root())[0] <= {c.id for c in SPEC.cells}
    (tmp_path / "src" / "dalnac").mkdir(parents=True)
    f = tmp_path / "src" / "dalnac" / "built.toml"
    f.write_text('cells = ["LNA"]\nfaults = []\n')
    assert J.built_items(tmp_path) == ({"LNA"}, set())
    f.write_text('cells = "LNA"\nfaults = []\n')
    with pytest.raises(ValueError):
        J.built_items(tmp_path)
    f.unlink()
    with pytest.raises(ValueError, match="not found"):
        J.built_items(tmp_path)


def test_print_unmet_without_figures(capsys):
    items = J.print_unmet_without_figures("bench step failed")
    out = capsys.readouterr().out
    assert out.startswith(f"UNMET FIGURES ({len(items)}):")
    assert len(items) >= 6 + 5 and all(u.reason == "no figures: bench step failed"
                                       for u in items if u.kind in ("binding", "stretch"))


# ---------------------------------------------------------------- (h) regressions, (i) CLI

def test_stand_in_lists_every_row_even_when_met():
    """A stand-in's met rows never leave the list: the specification is about the LNA."""
    t = J.judge(three())
    assert all(r.met for r in t.binding)
    subject = J.unmet_items(t, SPEC, set(), set(), cell=J.SUBJECT_CELL)
    assert [u for u in subject if u.kind == "binding"] == []
    stand_in = J.unmet_items(t, SPEC, set(), set(), cell="lna_core_small")
    assert [u.id for u in stand_in if u.kind == "binding"] == [r.id for r in LIMITS.binding]
    assert {u.id for u in stand_in if u.kind == "stretch"} == {r.id for r in LIMITS.stretch}
    assert any(u.id == "MONTE_CARLO" for u in stand_in)
    s21 = next(u for u in stand_in if u.id == "S21")
    assert s21.figure.startswith("stand-in lna_core_small: worst S21 12 dB")
    assert "the LNA does not exist yet" in s21.reason and "met" in s21.reason
    assert len(stand_in) == len(subject) + len(LIMITS.binding) + len(
        [r for r in t.stretch if r.met])


def test_check_regressions():
    t = J.judge(three(ss=at_edge("NF", 4.1)))
    assert [r.id for r in J.check_regressions(t, {"NF", "S21"})] == ["NF"]
    assert J.check_regressions(t, {"S21"}) == []
    with pytest.raises(J.JudgeError):
        J.check_regressions(t, {"GAIN"})


def record_text(cell, met, corners="ci", role=None, commit="0" * 40):
    """One [[record]] of a met record for ``cell``."""
    role = role or ("subject" if cell == J.SUBJECT_CELL else "stand-in")
    return (f'[[record]]\ncell = "{cell}"\nrole = "{role}"\ncorners = "{corners}"\n'
            f'met = {json.dumps(met)}\ncommand = "python -m dalnac.flow {cell} --corners '
            f'{corners}"\ncommit = "{commit}"\nreport = "reports/{cell}.md"\n')


def run(tmp_path, figs=None, record=None, raw=None, extra=(), cell=J.SUBJECT_CELL):
    """Run the CLI in-process on figures (or raw text) of ``cell`` and a met record; returns
    the exit code."""
    path = tmp_path / "figures.json"
    if raw is not None:
        path.write_text(raw)
    elif figs is not None:
        figures_io.write(path, cell, figs)
    args = ["--figures", str(path), "--md", str(tmp_path / "judge.md"), *extra]
    if record is not None:
        (tmp_path / "met.toml").write_text(record)
        args += ["--record", str(tmp_path / "met.toml")]
    return J.main(args)


def test_cli_regression_exits_1(tmp_path, capsys):
    assert run(tmp_path, three(ss=at_edge("S21", 9.9)), record_text(J.SUBJECT_CELL, ["S21"])) == 1
    assert "REGRESSIONS (1)" in capsys.readouterr().out


def test_cli_stand_in_regression_exits_1_and_lists_every_row(tmp_path, capsys):
    rec = record_text("lna_core_small", ["S11"])
    assert run(tmp_path, three(ss=at_edge("S11", -9.9)), rec, cell="lna_core_small") == 1
    out = capsys.readouterr().out
    assert out.startswith("STAND-IN lna_core_small") and "REGRESSIONS (1)" in out
    # met on the stand-in, gated for it, and still listed as unmet
    assert run(tmp_path, three(), rec, cell="lna_core_small") == 0
    unmet = capsys.readouterr().out.split("UNMET FIGURES (")[-1]
    for row in LIMITS.binding:
        assert re.search(rf"binding +{row.id} +stand-in lna_core_small", unmet), row.id


def test_cli_records_of_other_cells_do_not_gate(tmp_path):
    rec = record_text("lna_core_small", ["S21"]) + record_text(J.SUBJECT_CELL, [], "full")
    assert run(tmp_path, three(ss=at_edge("S21", 9.9)), rec) == 0
    assert run(tmp_path, three(ss=at_edge("S21", 9.9)), rec, cell="lna_core_small") == 1


def test_cli_met_rows_and_never_met_rows_exit_0(tmp_path, capsys):
    assert run(tmp_path, three(), record_text(J.SUBJECT_CELL, [r.id for r in LIMITS.binding])) == 0
    assert run(tmp_path, three(ss=at_edge("S21", 9.9)), record_text(J.SUBJECT_CELL, [])) == 0
    out = capsys.readouterr().out
    assert "UNMET FIGURES (" in out
    unmet = out.split("UNMET FIGURES (")[-1]
    assert re.search(r"binding +S21 ", unmet) and "margin -0.1" in unmet
    assert "Unmet figures" in (tmp_path / "judge.md").read_text()


@pytest.mark.parametrize("raw", ["{not json", '{"cell": "lna", "corners": []}',
                                 '{"cell": "lna"}', ""])
def test_cli_garbled_figures_exit_2(tmp_path, raw):
    assert run(tmp_path, raw=raw) == 2


def test_cli_nan_in_figures_exits_2(tmp_path):
    data = {"cell": J.SUBJECT_CELL, "corners": [c.to_json() for c in three()]}
    data["corners"][1]["s21_db"]["values"][3] = math.nan
    assert run(tmp_path, raw=json.dumps(data)) == 2


def test_cli_missing_figures_exit_2(tmp_path, capsys):
    assert run(tmp_path) == 2
    assert "UNMET FIGURES (" in capsys.readouterr().out


def test_cli_undecided_or_too_few_corners_exit_2(tmp_path):
    assert run(tmp_path, three(ff={"s11_db": sweep(-15.0, grid(3.1, 4.7))})) == 2
    assert run(tmp_path, three()[:2]) == 2


GOOD_RECORD = record_text("lna", ["S21"])


@pytest.mark.parametrize("record", [
    "met = [S21\n", 'met = ["S21"]\n', "", "[[record]]\n",
    GOOD_RECORD.replace('["S21"]', '"S21"'),                         # met not a list
    GOOD_RECORD.replace('["S21"]', '["GAIN"]'),                      # not a binding row
    GOOD_RECORD.replace('["S21"]', '["S21", "S21"]'),                # repeated
    GOOD_RECORD.replace('"subject"', '"stand-in"'),                  # the LNA as a stand-in
    record_text("lna_core_small", ["S21"], role="subject"),          # a stand-in as the subject
    GOOD_RECORD.replace('corners = "ci"', 'corners = "some"'),
    GOOD_RECORD.replace("0" * 40, "0" * 39),                         # not a full hash
    GOOD_RECORD.replace("0" * 40, "0" * 40 + "+changes"),            # a dirty tree
    GOOD_RECORD.replace("--corners ci", "--corners full"),           # command of another run
    GOOD_RECORD.replace('report = "reports/lna.md"\n', ""),          # no report
    GOOD_RECORD + 'extra = "x"\n',                                   # unknown key
    GOOD_RECORD + GOOD_RECORD,                                       # one run recorded twice
])
def test_cli_garbled_record_exits_2(tmp_path, record):
    assert run(tmp_path, three(), record) == 2


def test_cli_missing_record_exits_2(tmp_path, capsys):
    figures_io.write(tmp_path / "figures.json", J.SUBJECT_CELL, three())
    assert J.main(["--figures", str(tmp_path / "figures.json"),
                   "--record", str(tmp_path / "absent.toml")]) == 2
    captured = capsys.readouterr()
    assert "absent.toml: file not found" in captured.err
    assert captured.out.startswith("UNMET FIGURES (")


def test_cli_no_figures_exits_2(tmp_path, capsys):
    assert J.main(["--no-figures", "extraction failed", "--md", str(tmp_path / "x.md")]) == 2
    assert capsys.readouterr().out.startswith("UNMET FIGURES (")


def test_cli_as_a_module(tmp_path):
    figures_io.write(tmp_path / "figures.json", J.SUBJECT_CELL, three())
    p = subprocess.run([sys.executable, "-m", "dalnac.judge", "--figures",
                        str(tmp_path / "figures.json"), "--area-mm2", "0.3"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "UNMET FIGURES (" in p.stdout and "AREA" in p.stdout


def test_delta_is_judged_by_its_magnitude():
    r = J.judge(three(ss={"delta": sweep(0.5, WIDE, at={3.0: -1.2})})).row("K")
    assert not r.met and r.terms[1].value == 1.2


def test_cli_missing_spec_exits_2(tmp_path, monkeypatch):
    monkeypatch.setenv("DALNAC_SPEC", str(tmp_path / "absent.toml"))
    assert run(tmp_path, three()) == 2


def test_unmet_list_names_monte_carlo_until_built():
    spec = load_spec()
    items = J.unmet_without_figures("no figures", spec)
    mc = [u for u in items if u.kind == "monte_carlo"]
    assert len(mc) == 1 and "30 CI / 300 full samples" in mc[0].reason
