#!/usr/bin/env bash
# Set up dalnac on a fresh machine: system tools (apt), the project venv (Python 3.11) and
# the kpex venv (Python 3.12, klayout-pex from PyPI). Safe to run again.
set -euo pipefail
cd "$(dirname "$0")/.."

need_apt=()
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v klayout >/dev/null || need_apt+=(klayout)
command -v patch >/dev/null || need_apt+=(patch)
command -v git >/dev/null || need_apt+=(git)
command -v make >/dev/null || need_apt+=(make)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "setup: installing ${need_apt[*]} from Debian"
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

: "${PDK_ROOT:?PDK_ROOT must name the folder holding ihp-sg13g2}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

# A Python of a given minor version: on PATH, or one pyenv has.
find_python() {
  local v=$1 exe
  exe=$(command -v "python$v" 2>/dev/null || true)
  if [ -n "$exe" ] && "$exe" -c "import sys; assert sys.version_info[:2] == tuple(map(int, '$v'.split('.')))" 2>/dev/null; then
    echo "$exe"; return 0
  fi
  if command -v pyenv >/dev/null; then
    local ver
    ver=$(pyenv versions --bare 2>/dev/null | grep -E "^$v\.[0-9]+$" | sort -V | tail -n 1 || true)
    if [ -n "$ver" ]; then echo "$(pyenv root)/versions/$ver/bin/python$v"; return 0; fi
  fi
  return 1
}

PY311=$(find_python 3.11) || { echo "setup: no Python 3.11 found" >&2; exit 1; }
PY312=$(find_python 3.12) || { echo "setup: no Python 3.12 found (kpex needs it)" >&2; exit 1; }

if [ ! -x .venv/bin/python ]; then "$PY311" -m venv .venv; fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e .

if [ ! -x .venv-kpex/bin/kpex ]; then
  "$PY312" -m venv .venv-kpex
  .venv-kpex/bin/python -m pip install -q --disable-pip-version-check klayout-pex
fi
echo "setup: done (.venv with dalnac, .venv-kpex with $(.venv-kpex/bin/kpex --version 2>/dev/null | head -n 1))"
