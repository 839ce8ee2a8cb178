"""The inductor cell report (dalnac.inductor.report): its figures are the model's of the sized
cell, it names the run, each failing cross-check is named, and a check that cannot run leaves
no report (an earlier run's is removed first)."""
from __future__ import annotations

import copy
import json

import pytest

from dalnac.benches.runner import BenchError
from dalnac.designs import inductors
from dalnac.inductor import checks, geometry, model, report, sizing


@pytest.fixture(scope="module")
def made(tmp_path_factory) -> tuple:
    """One report of ind_0n3: (build folder, record)."""
    build = tmp_path_factory.mktemp("build")
    return build, report.run("ind_0n3", build)


@pytest.mark.flow
def test_report_holds_the_models_figures_and_the_run(made):
    build, rec = made
    assert json.loads((build / "ind_0n3" / "inductor.json").read_text()) == rec
    cand = inductors.sized("ind_0n3")
    m = model.build(geometry.draw(cand.w, cand.s, cand.d, cand.nr_r))
    assert rec["model"]["l_h"] == pytest.approx(m.l_h, rel=1e-12)
    assert rec["model"]["r_dc_ohm"] == pytest.approx(m.r_dc, rel=1e-12)
    assert rec["model"]["q"] == pytest.approx(m.q(sizing.F_Q_HZ)[0], rel=1e-12)
    assert rec["model"]["f_sr_hz"] == pytest.approx(m.f_sr(), rel=1e-9)
    assert rec["model"]["l_h"] == pytest.approx(0.3e-9, rel=sizing.L_REL_TOL)
    assert [c["name"] for c in rec["checks"]] == ["L", "R_dc", "L(4 GHz)", "Q(4 GHz)", "f_SR"]
    assert rec["ok"] is True
    md = (build / "ind_0n3" / "inductor.md").read_text()
    prov = rec["provenance"]
    assert prov["command"] == f"python -m dalnac.inductor.report ind_0n3 --build {build}"
    assert f"`{prov['command']}` at commit {prov['commit']}" in md
    assert f"| Q at 4 GHz (Im Z11 / Re Z11, LB grounded) | {m.q(4e9)[0]:.4g} |" in md
    assert "Verdict: every cross-check within its limit." in md


def _with(rec: dict, **ok: bool) -> dict:
    out = copy.deepcopy(rec)
    for c in out["checks"]:
        if c["name"] in ok:
            c["ok"] = ok[c["name"]]
    out["ok"] = all(c["ok"] for c in out["checks"])
    return out


@pytest.mark.flow
@pytest.mark.parametrize("failing", [("R_dc",), ("L",), ("L", "f_SR")])
def test_report_names_each_failing_check(made, failing):
    _build, rec = made
    md = report.render_md(_with(rec, **{name: False for name in failing}))
    assert f"Verdict: FAIL ({', '.join(failing)} past the limit)." in md
    rows = [ln for ln in md.splitlines() if ln.endswith("| FAIL |")]
    assert [ln.split("|")[1].strip() for ln in rows] == list(failing)


@pytest.mark.flow
def test_report_says_when_w_is_the_searchs_widest(made):
    _build, rec = made
    widest = copy.deepcopy(rec)
    widest["size"]["w_um"] = sizing.WIDTHS_UM[-1]
    narrower = copy.deepcopy(rec)
    narrower["size"]["w_um"] = sizing.WIDTHS_UM[-2]
    assert "w is the search's widest" in report.render_md(widest)
    assert "w is the search's widest" not in report.render_md(narrower)


def test_a_check_that_cannot_run_leaves_no_report(tmp_path, monkeypatch):
    out = tmp_path / "ind_0n3"
    out.mkdir()
    for name in report.OUTPUTS:
        (out / name).write_text("an earlier run's report\n")

    def broken(*_a, **_k):
        raise BenchError("ngspice wrote no Touchstone file")
    monkeypatch.setattr(checks, "vs_twoport", broken)
    with pytest.raises(BenchError):
        report.run("ind_0n3", tmp_path)
    assert not any((out / name).exists() for name in report.OUTPUTS)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        report.main(["nokit", "--build", str(tmp_path)])
    with pytest.raises(SystemExit):
        report.run("nokit", tmp_path)
