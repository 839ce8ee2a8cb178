"""Met records (reports/met.toml): each names its cell, command and commit; a record whose run
is older than the last change to its cell's source is refused, and so is one whose report
names another run."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from dalnac import records
from dalnac.spec import load_limits

ROOT = Path(__file__).resolve().parents[1]
BINDING = {r.id for r in load_limits().binding}


def _records() -> list[records.MetRecord]:
    return records.load(ROOT / "reports" / "met.toml", BINDING)


def test_the_project_records_are_at_or_after_the_last_change_of_their_cell():
    recs = _records()
    assert recs, "reports/met.toml holds no record"
    for r in recs:
        why = records.stale_reason(r, ROOT)
        assert why is None, f"{r.cell} ({r.corners} corners): {why}; rerun `{r.command}`"


def test_the_project_records_name_their_report_and_the_report_names_the_same_run():
    for r in _records():
        report = ROOT / r.report
        assert report.is_file(), f"{r.report} missing"
        text = report.read_text()
        assert f"Run: `{r.command}` at commit {r.commit}," in text, (
            f"{r.report} does not name the record's command and commit")


def test_no_record_makes_a_stand_in_the_subject():
    for r in _records():
        assert r.role == records.role_of(r.cell)
        if r.cell != records.SUBJECT_CELL:
            assert r.role == "stand-in"
    assert records.subject_met_rows([r for r in _records() if r.role == "stand-in"]) == set()


# ---------------------------------------------------------------- freshness on a toy repository

def _git(repo: Path, *args: str) -> str:
    return subprocess.run(["git", *args], cwd=repo, capture_output=True, text=True,
                          check=True).stdout.strip()


def _commit(repo: Path, files: dict[str, str], msg: str) -> str:
    for rel, text in files.items():
        (repo / rel).parent.mkdir(parents=True, exist_ok=True)
        (repo / rel).write_text(text)
    _git(repo, "add", "-A")
    _git(repo, "-c", "user.name=dalnac-test", "-c", "user.email=test@dalnac.invalid",
         "commit", "-q", "-m", msg)
    return _git(repo, "rev-parse", "HEAD")


def _record(commit: str) -> records.MetRecord:
    return records.MetRecord("toy", "stand-in", "ci", ("S11",),
                             "python -m dalnac.flow toy --corners ci", commit, "reports/toy.md")


@pytest.fixture()
def toy(tmp_path):
    """A repository whose design 'toy' imports dalnac.part but not dalnac.other."""
    repo = tmp_path / "repo"
    repo.mkdir()
    _git(repo, "init", "-q")
    a = _commit(repo, {"pyproject.toml": "", "src/dalnac/__init__.py": "",
                       "src/dalnac/designs/__init__.py": "",
                       "src/dalnac/designs/toy.py": "from dalnac import part\n",
                       "src/dalnac/part.py": "W = 1\n", "src/dalnac/other.py": "X = 1\n"}, "A")
    return repo, a


def test_cell_sources_are_what_the_design_imports(toy):
    repo, _ = toy
    assert records.cell_sources("toy", repo) == [
        "src/dalnac/__init__.py", "src/dalnac/designs/__init__.py",
        "src/dalnac/designs/toy.py", "src/dalnac/part.py"]


def test_a_change_outside_the_cell_keeps_the_record(toy):
    repo, a = toy
    _commit(repo, {"src/dalnac/other.py": "X = 2\n"}, "B")
    _commit(repo, {"reports/toy.md": "new report\n"}, "C")
    assert records.stale_reason(_record(a), repo) is None


def test_a_change_to_an_imported_module_refuses_the_record(toy):
    repo, a = toy
    c = _commit(repo, {"src/dalnac/part.py": "W = 2\n"}, "B")
    why = records.stale_reason(_record(a), repo)
    assert why is not None and "older than the last change" in why and c[:12] in why
    assert records.stale_reason(_record(c), repo) is None          # rerun at the change


def test_a_change_to_the_design_itself_refuses_the_record(toy):
    repo, a = toy
    _commit(repo, {"src/dalnac/designs/toy.py": "from dalnac import part  # moved\n"}, "B")
    assert "older than the last change" in records.stale_reason(_record(a), repo)


def test_a_commit_on_another_branch_is_refused(toy):
    repo, a = toy
    _git(repo, "checkout", "-q", "-b", "side")
    side = _commit(repo, {"src/dalnac/other.py": "X = 3\n"}, "side")
    _git(repo, "checkout", "-q", "-")
    _commit(repo, {"src/dalnac/part.py": "W = 3\n"}, "B")
    assert "older than the last change" in records.stale_reason(_record(side), repo)


def test_an_unknown_commit_is_refused(toy):
    repo, _ = toy
    assert "not in this repository" in records.stale_reason(_record("1" * 40), repo)


def test_outside_a_git_checkout_freshness_cannot_be_told(tmp_path):
    (tmp_path / "src" / "dalnac" / "designs").mkdir(parents=True)
    for rel in ("src/dalnac/__init__.py", "src/dalnac/designs/__init__.py",
                "src/dalnac/designs/toy.py"):
        (tmp_path / rel).write_text("")
    with pytest.raises(records.RecordError):
        records.stale_reason(_record("1" * 40), tmp_path)


def test_a_design_that_does_not_import_fails(toy):
    repo, a = toy
    _commit(repo, {"src/dalnac/designs/toy.py": "import dalnac.absent\n"}, "B")
    with pytest.raises(records.RecordError, match="cannot import"):
        records.stale_reason(_record(a), repo)
