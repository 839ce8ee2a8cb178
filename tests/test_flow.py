"""The flow driver: the CI corner set against the specification, and a step whose input is
missing is a failed gate, never a pass."""
from __future__ import annotations

import json

from dalnac.figures import Corner
from dalnac.flow import ci_corners, full_corners, main
from dalnac.spec import load_spec


def test_ci_corners_are_the_typical_and_spec_extremes():
    limits = load_spec().limits
    got = ci_corners(limits)
    assert got[0] == Corner("mos_tt", "res_typ", "cap_typ") == limits.corners.typical
    extremes = set(limits.corners.extremes)
    assert len(got) - 1 >= limits.corners.ci_min_extremes
    assert all(c in extremes for c in got[1:])
    assert Corner("mos_ss", "res_wcs", "cap_wcs") in got and Corner("mos_ff", "res_bcs", "cap_bcs") in got


def test_full_corners_are_all_seventeen():
    limits = load_spec().limits
    got = full_corners(limits)
    assert len(got) == 17 == len(set(got))
    assert {c.mos for c in got[1:]} == {"mos_ss", "mos_ff", "mos_sf", "mos_fs"}


def test_step_without_its_input_fails(tmp_path):
    rc = main(["lna_core_small", "--build", str(tmp_path), "--steps", "sim,judge"])
    assert rc != 0
    rec = json.loads((tmp_path / "lna_core_small" / "flow.json").read_text())
    assert rec["steps"]["sim"]["ok"] is None and "not run" in rec["steps"]["sim"]["summary"]
    assert rec["steps"]["judge"]["ok"] is None


def test_step_that_crashes_is_a_failed_gate(tmp_path):
    # a GDS that is not a GDS: DRC cannot run, which fails the gate
    cell = tmp_path / "lna_core_small"
    cell.mkdir()
    (cell / "lna_core_small.gds").write_bytes(b"not a layout")
    (cell / "lna_core_small.spice").write_text("* nothing\n")
    rc = main(["lna_core_small", "--build", str(tmp_path), "--steps", "drc,guard"])
    assert rc != 0
    rec = json.loads((cell / "flow.json").read_text())
    for step in ("drc", "guard"):
        assert rec["steps"][step]["ok"] is False
        assert rec["steps"][step]["summary"].startswith("could not run")


def test_drift_without_its_extraction_is_not_run(tmp_path):
    rc = main(["lna_core_small", "--build", str(tmp_path), "--steps", "drift,sim"])
    assert rc != 0
    rec = json.loads((tmp_path / "lna_core_small" / "flow.json").read_text())
    for step in ("drift", "sim"):
        assert rec["steps"][step]["ok"] is None
        assert rec["steps"][step]["summary"] == "not run: step pex did not pass"


def test_record_names_command_and_commit(tmp_path):
    main(["lna_core_small", "--build", str(tmp_path), "--steps", "sim"])
    rec = json.loads((tmp_path / "lna_core_small" / "flow.json").read_text())
    prov = rec["provenance"]
    assert prov["command"] == f"python -m dalnac.flow lna_core_small --build {tmp_path} --steps sim"
    assert prov["commit"].split("+")[0].isalnum() and len(prov["commit"].split("+")[0]) == 40


def test_an_earlier_runs_judge_output_is_removed_as_a_run_starts(tmp_path):
    """CI prints build/<cell>/judge.txt: a run that does not reach the judge leaves none."""
    cell = tmp_path / "lna_core_small"
    cell.mkdir()
    for name in ("judge.txt", "judge.md"):
        (cell / name).write_text("UNMET FIGURES (0):\n")
    assert main(["lna_core_small", "--build", str(tmp_path), "--steps", "sim,judge"]) != 0
    assert not (cell / "judge.txt").exists() and not (cell / "judge.md").exists()
