"""Run one of the kit's sign-off scripts with its output logged to a file. Times in s."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

from dalnac import pdk


def run_logged(cmd: list[str], run_dir: Path, log_name: str, timeout_s: float | None,
               error: type[Exception]) -> tuple[int, float, Path]:
    """Run ``cmd`` in ``run_dir`` with the kit environment, stdout and stderr into
    ``run_dir/log_name``; return (exit code, seconds, log path). A time-out or a command
    that cannot start raises ``error``; the caller judges the exit code."""
    out = Path(run_dir) / log_name
    name = Path(cmd[1]).name if len(cmd) > 1 else cmd[0]
    t0 = time.monotonic()
    try:
        with out.open("w") as fh:
            proc = subprocess.run(cmd, cwd=run_dir, env=pdk.tool_env(), stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=timeout_s, check=False)
    except subprocess.TimeoutExpired as exc:
        raise error(f"{name} timed out after {timeout_s} s; see {out}") from exc
    except OSError as exc:
        raise error(f"cannot start {name}: {exc}") from exc
    return proc.returncode, time.monotonic() - t0, out
