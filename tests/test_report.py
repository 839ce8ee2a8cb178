"""The flow report and the provenance of records: what ran, at which commit, per-net R and C."""
from __future__ import annotations

import subprocess

from dalnac import provenance
from dalnac.report import render


def _rec(**extra) -> dict:
    steps = {name: {"ok": None, "seconds": 0.0, "summary": "not asked for", "data": {}}
             for name in ("gen", "drc", "lvs", "guard", "pex", "drift", "sim", "judge")}
    rec = {"cell": "lna_core_small", "date": "2026-12-17T00:00:00+00:00", "corner_set": "ci",
           "steps": steps}
    rec.update(extra)
    return rec


NET = {"net": "OUT", "mode": "RC", "port": True, "substrate": False, "cap_to_substrate_f": 11e-15,
       "coupling_f": 19e-15, "largest_couplings_f": [["X", 10.4e-15], ["VCAS", 4.3e-15]],
       "same_net_caps": 0, "same_net_cap_f": 0.0, "total_f": 30e-15, "device_terminals": 60,
       "resistance_ohm": 15.49, "resistance_basis": "pin", "resistance_from": "OUT",
       "resistance_to": "X$120:plus"}


def test_report_names_command_and_commit():
    text = render(_rec(provenance={"command": "python -m dalnac.flow lna_core_small --corners ci",
                                   "commit": "abc123+changes", "date": "x", "cores": 8}), None)
    assert "`python -m dalnac.flow lna_core_small --corners ci` at commit abc123+changes" in text


def test_report_without_provenance_says_so():
    text = render(_rec(), None)
    assert "unknown (not recorded)" in text


def test_report_per_net_table():
    rec = _rec()
    rec["steps"]["pex"] = {"ok": True, "seconds": 1.0, "summary": "s", "data": {
        "mode": "RC", "counts": {"R": 10, "C": 20, "devices": 3}, "substrate_nets": ["VSS"],
        "same_net_caps_off_substrate": [], "nets": [NET, dict(NET, net="VSS", substrate=True,
                                                            resistance_ohm=None,
                                                            resistance_basis="no device terminal",
                                                            resistance_to=None)]}}
    text = render(rec, None)
    assert "| OUT | 11.00 | 19.00 | X 10.40, VCAS 4.30 | 0 (0.00 fF) | 15.49 | X$120:plus |" in text
    assert "| VSS (substrate) |" in text and "- (no device terminal)" in text


def test_commit_marks_changes(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    f = tmp_path / "a.txt"
    f.write_text("1")
    env = ["-c", "user.email=t@t", "-c", "user.name=t"]
    subprocess.run(["git", *env, "-C", str(tmp_path), "add", "a.txt"], check=True)
    subprocess.run(["git", *env, "-C", str(tmp_path), "commit", "-qm", "x"], check=True)
    head = provenance.commit(tmp_path)
    assert len(head) == 40 and "+" not in head
    (tmp_path / "reports").mkdir()
    rec = tmp_path / "reports" / "r.md"
    rec.write_text("1")
    subprocess.run(["git", *env, "-C", str(tmp_path), "add", "reports/r.md"], check=True)
    subprocess.run(["git", *env, "-C", str(tmp_path), "commit", "-qm", "y"], check=True)
    head = provenance.commit(tmp_path)
    rec.write_text("2")               # a record rewritten by a target: not a source change
    assert provenance.commit(tmp_path) == head
    f.write_text("2")
    assert provenance.commit(tmp_path) == head + "+changes"


def test_commit_outside_git(tmp_path):
    assert provenance.commit(tmp_path) == "unknown (not a git checkout)"


def test_report_takes_the_committed_benchmark_when_the_build_has_none(tmp_path):
    import json
    from pathlib import Path

    from dalnac.report import write_report

    (tmp_path / "flow.json").write_text(json.dumps(_rec()))
    text = write_report(tmp_path / "flow.json", tmp_path / "report.md").read_text()
    committed = Path(__file__).resolve().parents[1] / "reports" / "lna_core_small_bench.md"
    first = committed.read_text().splitlines()[0]
    assert first.startswith("Benchmark: `python -m dalnac.benchmark") and " at commit " in first
    assert "## Cost of the benches (`make bench`)" in text and first in text
    (tmp_path / "bench.md").write_text("Benchmark: this build's own\n")
    text = write_report(tmp_path / "flow.json", tmp_path / "report.md").read_text()
    assert "Benchmark: this build's own" in text and first not in text
