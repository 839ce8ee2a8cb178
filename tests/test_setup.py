"""scripts/setup.sh on a bare machine: it finds the project's Python 3.11 and a Python for
klayout-pex (>= 3.12) without pyenv's environment, and fails naming what is missing.

Each case runs ``setup.sh --pythons`` (find and print, install nothing) under ``env -i`` with
a PATH, HOME and list of system folders of the test's own; the fake Pythons are shell scripts
that answer the script's version check.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

SETUP = Path(__file__).resolve().parents[1] / "scripts" / "setup.sh"
TOOLS = ("bash", "readlink", "dirname", "ls", "sort", "tr", "cat")


def _tools(folder: Path) -> Path:
    """A folder with only the commands setup.sh --pythons needs (no Python, no pyenv)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in TOOLS:
        exe = shutil.which(name)
        assert exe, f"{name} not on this machine"
        (folder / name).symlink_to(exe)
    return folder


def _fake_python(path: Path, version: str) -> Path:
    """A 'python' that passes setup.sh's check for ``version`` (e.g. '3.12') and nothing else."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/bash\n"
                    f"[[ \"$*\" == *\"'{version}'.split\"* ]] && exit 0\nexit 1\n")
    path.chmod(0o755)
    return path


def _run(path: str, home: Path, system_dirs: str, extra: dict | None = None):
    env = {"PATH": path, "HOME": str(home), "DALNAC_SYSTEM_PYTHON_DIRS": system_dirs}
    env.update(extra or {})
    return subprocess.run(["env", "-i", *(f"{k}={v}" for k, v in env.items()), "bash", str(SETUP),
                           "--pythons"], capture_output=True, text=True)


def test_bare_machine_finds_both_pythons(tmp_path):
    """The machine's own PATH, an empty HOME, no PYENV_ROOT: both are found."""
    p = _run(os.environ["PATH"], tmp_path, "/usr/bin /usr/local/bin")
    assert p.returncode == 0, p.stderr
    lines = dict(line.split(": ", 1) for line in p.stdout.strip().splitlines())
    assert set(lines) == {"python3.11", "python for kpex"}
    for exe in lines.values():
        assert Path(exe).is_file()


def test_pyenv_root_found_by_path_without_pyenv_root(tmp_path):
    """Pythons only under ~/.pyenv/versions (no pyenv on PATH, no PYENV_ROOT)."""
    tools = _tools(tmp_path / "bin")
    root = tmp_path / "home" / ".pyenv" / "versions"
    p311 = _fake_python(root / "3.11.7" / "bin" / "python3.11", "3.11")
    p312 = _fake_python(root / "3.12.1" / "bin" / "python3.12", "3.12")
    p = _run(str(tools), tmp_path / "home", str(tmp_path / "none"))
    assert p.returncode == 0, p.stderr
    assert f"python3.11: {p311}" in p.stdout and f"python for kpex: {p312}" in p.stdout


def test_pyenv_root_of_the_pyenv_on_path(tmp_path):
    """A pyenv executable on PATH gives its root by where it lies; PYENV_ROOT unset."""
    tools = _tools(tmp_path / "bin")
    root = tmp_path / "opt" / "pyenv"
    (root / "bin").mkdir(parents=True)
    (root / "bin" / "pyenv").write_text("#!/bin/bash\nexit 1\n")
    (root / "bin" / "pyenv").chmod(0o755)
    _fake_python(root / "versions" / "3.11.2" / "bin" / "python3.11", "3.11")
    p313 = _fake_python(root / "versions" / "3.13.0" / "bin" / "python3.13", "3.13")
    p = _run(f"{tools}:{root / 'bin'}", tmp_path / "home", str(tmp_path / "none"))
    assert p.returncode == 0, p.stderr
    assert f"python for kpex: {p313}" in p.stdout


def test_system_python_for_kpex(tmp_path):
    """No pyenv at all: a system folder's python3.13 serves kpex."""
    tools = _tools(tmp_path / "bin")
    sysdir = tmp_path / "usr_bin"
    _fake_python(sysdir / "python3.11", "3.11")
    p313 = _fake_python(sysdir / "python3.13", "3.13")
    p = _run(str(tools), tmp_path / "home", str(sysdir))
    assert p.returncode == 0, p.stderr
    assert f"python for kpex: {p313}" in p.stdout


@pytest.mark.parametrize("have,missing", [((), "Python 3.11"),
                                          (("3.11",), "Python 3.12, 3.13 or 3.14")])
def test_missing_python_fails_naming_it(tmp_path, have, missing):
    tools = _tools(tmp_path / "bin")
    sysdir = tmp_path / "usr_bin"
    sysdir.mkdir()
    for v in have:
        _fake_python(sysdir / f"python{v}", v)
    p = _run(str(tools), tmp_path / "home", str(sysdir))
    assert p.returncode != 0
    assert missing in p.stderr and "setup: no usable" in p.stderr
    assert not p.stdout.strip()


def test_a_python_that_fails_the_check_is_not_taken(tmp_path):
    """A python3.12 that is not 3.12 (answers no) is passed over for the next candidate."""
    tools = _tools(tmp_path / "bin")
    sysdir = tmp_path / "usr_bin"
    _fake_python(sysdir / "python3.11", "3.11")
    _fake_python(sysdir / "python3.12", "3.99")        # the wrong version behind the name
    p314 = _fake_python(sysdir / "python3.14", "3.14")
    p = _run(str(tools), tmp_path / "home", str(sysdir))
    assert p.returncode == 0, p.stderr
    assert f"python for kpex: {p314}" in p.stdout
