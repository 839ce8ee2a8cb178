"""The spiral report (dalnac.inductor.report): its figures are the model's and the independent
methods' of the drawn spiral, it names the run, each failing check is named, a listed miss is
marked and held to its listing, and a check that cannot run leaves no report (an earlier run's
is removed first)."""
from __future__ import annotations

import copy
import json
import tomllib
from pathlib import Path

import pytest

from dalnac.inductor import checks, filament, geometry, model, reference, report

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def made(tmp_path_factory) -> tuple:
    """One report of ind_1n0 (two turns: every check has a row): (build folder, record)."""
    build = tmp_path_factory.mktemp("build")
    return build, report.run("ind_1n0", build)


@pytest.mark.flow
def test_report_holds_the_models_figures_and_the_run(made):
    build, rec = made
    assert json.loads((build / "ind_1n0" / "inductor.json").read_text()) == json.loads(json.dumps(rec))
    w, s, d, nr_r = report.size_of("ind_1n0")
    m = model.build(geometry.draw(w, s, d, nr_r))
    assert rec["model"]["l_h"] == pytest.approx(m.l_h, rel=1e-12, abs=0)
    assert rec["model"]["r_dc_ohm"] == pytest.approx(m.r_dc, rel=1e-12, abs=0)
    assert rec["model"]["q"] == pytest.approx(list(m.q(checks.CHECK_HZ)), rel=1e-9, abs=0)
    assert rec["model"]["f_sr_hz"] == pytest.approx(m.f_sr(), rel=1e-9, abs=0)
    assert rec["model"]["l_h"] == pytest.approx(1e-9, rel=0.005, abs=0)
    assert [c["name"] for c in rec["checks"]] == [
        "L", "L_lead", "R_dc", "R(1 GHz)", "R(4 GHz)", "R(10 GHz)", "C_turns", "C_sub",
        "L(4 GHz)", "Q(4 GHz)", "f_SR"]
    assert rec["ok"] is True
    assert [c["name"] for c in rec["checks"] if c["listed"]] == ["C_turns"]
    assert [c["name"] for c in rec["reference"]] == [f"ref {k}" for k in reference.LIMITS]
    md = (build / "ind_1n0" / "inductor.md").read_text()
    prov = rec["provenance"]
    assert prov["command"] == f"python -m dalnac.inductor.report ind_1n0 --build {build}"
    assert f"`{prov['command']}` at commit {prov['commit']}" in md
    assert f"| Q at 4 GHz (one-port) | {m.q(4e9)[0]:.4g} |" in md
    assert "| C_turns |" in md and "| listed miss |" in md
    assert "Verdict: every check within its limit or a listed miss." in md


@pytest.mark.flow
def test_report_figures_are_the_filament_solves(made):
    """The independent columns are a filament solve of the PCell as drawn, made here again."""
    build, rec = made
    fil = filament.solve(build / "ind_1n0" / "spiral.gds", checks.CHECK_HZ)
    assert rec["filament"]["l_dc_h"] == pytest.approx(fil.l_dc_h, rel=1e-9, abs=0)
    assert rec["filament"]["r_ohm"] == pytest.approx(list(fil.r_ohm), rel=1e-9, abs=0)


def _with(rec: dict, **ok: bool) -> dict:
    out = copy.deepcopy(rec)
    for c in out["checks"]:
        if c["name"] in ok:
            c["ok"] = ok[c["name"]]
            c["listed"] = False
    out["ok"] = all(c["ok"] or c["listed"] for c in out["checks"])
    return out


@pytest.mark.flow
@pytest.mark.parametrize("failing", [("R_dc",), ("L",), ("L", "f_SR"), ("C_sub",)])
def test_report_names_each_failing_check(made, failing):
    _build, rec = made
    md = report.render_md(_with(rec, **{name: False for name in failing}))
    assert f"Verdict: FAIL ({', '.join(failing)} past the limit)." in md
    rows = [ln for ln in md.splitlines() if ln.endswith("| FAIL |")]
    assert [ln.split("|")[1].strip() for ln in rows] == list(failing)


@pytest.mark.flow
def test_a_listed_miss_that_passes_is_a_pass_not_a_miss(made):
    """A listed check that comes within its limit is shown as a pass (its listing must then
    go: test_listed_misses_are_in_built_toml holds the list to the records)."""
    _build, rec = made
    md = report.render_md(_with(rec, C_turns=True))
    assert "| listed miss |" not in md.split("## The published reference")[0]


def test_listed_misses_are_in_built_toml():
    """Each of report.LISTED_MISSES is a [[miss]] of built.toml (the judge's list of unmet
    figures), whose text names the check."""
    data = tomllib.loads((ROOT / "src" / "dalnac" / "built.toml").read_text())
    misses = {m["id"]: m for m in data.get("miss", [])}
    assert "INDUCTOR_C_TURNS_KPEX" in misses and "C_turns" in misses[
        "INDUCTOR_C_TURNS_KPEX"]["figure"]
    assert "INDUCTOR_REFERENCE_F_SR" in misses and "f_SR" in misses[
        "INDUCTOR_REFERENCE_F_SR"]["figure"]
    assert set(report.LISTED_MISSES) == {"C_turns", "ref f_SR"}


def test_reference_rows_hold_the_listed_miss_and_the_rest():
    """Against the kit's EM spiral: self-resonance past its limit (the listed miss, with the
    figure built.toml gives), every other figure within its limit."""
    rows = {r["name"]: r for r in report.reference_rows()}
    assert not rows["ref f_SR"]["ok"] and rows["ref f_SR"]["listed"]
    assert all(r["ok"] for k, r in rows.items() if k != "ref f_SR"), rows
    data = tomllib.loads((ROOT / "src" / "dalnac" / "built.toml").read_text())
    text = next(m for m in data["miss"] if m["id"] == "INDUCTOR_REFERENCE_F_SR")["figure"]
    assert f"{rows['ref f_SR']['error']:+.2%}" in text, text


def test_a_check_that_cannot_run_leaves_no_report(tmp_path, monkeypatch):
    out = tmp_path / "ind_0n3"
    out.mkdir()
    for name in report.OUTPUTS:
        (out / name).write_text("an earlier run's report\n")

    def broken(*_a, **_k):
        raise filament.FilamentError("open", "a damaged drawing")
    monkeypatch.setattr(filament, "solve", broken)
    with pytest.raises(filament.FilamentError):
        report.run("ind_0n3", tmp_path)
    assert not any((out / name).exists() for name in report.OUTPUTS)


def test_unknown_spiral_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        report.main(["nokit", "--build", str(tmp_path)])
    with pytest.raises(SystemExit):
        report.run("nokit", tmp_path)
    with pytest.raises(SystemExit):
        report.main(["--build", str(tmp_path)])


@pytest.mark.parametrize("name", report.SPIRALS)
def test_committed_report_is_this_models(name):
    """reports/<spiral>.md (make inductors) holds the figures the model gives now for the
    spiral as it is sized now: its size, L, R_dc, Q at 1, 4 and 10 GHz and self-resonance
    (to the 4 digits it prints); a model or sizing changed without a new report fails here."""
    path = ROOT / "reports" / f"{name}.md"
    assert path.is_file(), f"{path} missing: run make inductors"
    md = path.read_text()
    w, s, d, nr_r = report.size_of(name)
    assert f"w = {w:g} um, s = {s:g} um, d = {d:g} um, nr_r = {nr_r}" in md
    m = model.build(geometry.draw(w, s, d, nr_r))
    assert f"| L at DC | {m.l_h * 1e9:.4g} nH" in md
    assert f"| R_dc | {m.r_dc:.4g} ohm |" in md
    for f, q in zip(("1 GHz", "4 GHz", "10 GHz"), m.q(checks.CHECK_HZ)):
        assert f"| Q at {f} (one-port) | {q:.4g} |" in md, (f, q)
    assert f"| self-resonance (one-port) | {m.f_sr() / 1e9:.4g} GHz |" in md
    assert "Verdict: every check within its limit or a listed miss." in md
