"""Test helpers: copy the project, plant a fault patch in the copy, run flow steps there.

The product is never patched: every fault lives in tests/faults/ as a patch and is applied
to a fresh copy of the project's files in a temporary folder.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def project_files(root: Path = ROOT) -> list[str]:
    """Files git tracks plus untracked ones it does not ignore (the working tree's project)."""
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root,
                         capture_output=True, text=True, check=True).stdout.split("\n")
    return [f for f in out if f and (root / f).is_file()]


def copy_project(dest: Path, patch: Path | None = None) -> Path:
    """Copy the project into ``dest``; apply ``patch`` (must apply cleanly) if given."""
    dest.mkdir(parents=True, exist_ok=True)
    for rel in project_files():
        target = dest / rel
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, target)
    kpex = ROOT / ".venv-kpex"
    if kpex.is_dir():  # the extraction tool's venv, shared rather than copied
        (dest / ".venv-kpex").symlink_to(kpex, target_is_directory=True)
    if patch is not None:
        p = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                           cwd=dest, capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"fault patch {patch.name} does not apply:\n{p.stdout}{p.stderr}")
    return dest


FLOW_HANG_GUARD_S = 24 * 3600.0
"""Wall-clock guard against a hung flow copy, s: an outer bound only, far above any flow run
here; the flow's own runs are bounded by counts. Its firing is a failure, never a verdict."""


def run_flow(copy: Path, steps: str, cell: str = "lna_core_small",
             timeout_s: float = FLOW_HANG_GUARD_S) -> dict:
    """Run ``python -m dalnac.flow`` from the copy's own sources; return its flow.json.
    ``timeout_s`` is the hang guard (s)."""
    env = dict(os.environ)
    env["PYTHONPATH"] = str(copy / "src")
    env["PDK"] = "ihp-sg13g2"
    build = copy / "build"
    who = subprocess.run([sys.executable, "-c", "import dalnac; print(dalnac.__file__)"],
                         env=env, cwd=copy, capture_output=True, text=True, check=True).stdout
    if not Path(who.strip()).resolve().is_relative_to(copy.resolve()):
        raise RuntimeError(f"the copy's flow would import dalnac from {who.strip()}, not the copy")
    try:
        p = subprocess.run([sys.executable, "-m", "dalnac.flow", cell, "--build", str(build),
                            "--steps", steps, "--cores", "2"],
                           env=env, cwd=copy, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise RuntimeError(f"the hang guard fired: the flow copy in {copy} still ran after "
                           f"{timeout_s:g} s (an outer bound against a hang) and was killed") from exc
    rec_path = build / cell / "flow.json"
    if not rec_path.is_file():
        raise RuntimeError(f"flow wrote no record (exit {p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    rec = json.loads(rec_path.read_text())
    rec["exit"] = p.returncode
    rec["log"] = p.stdout[-4000:] + p.stderr[-4000:]
    return rec
