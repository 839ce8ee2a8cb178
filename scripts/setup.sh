#!/usr/bin/env bash
# Set up dalnac on a fresh machine: system tools (apt), the project venv (Python 3.11) and
# the kpex venv (klayout-pex from PyPI, which needs Python >= 3.12). Safe to run again.
# Works on a bare environment (env -i PATH=... PDK_ROOT=... HOME=<empty dir>): Pythons are
# found on PATH, under pyenv's root by path (no PYENV_ROOT needed), or as system Pythons.
#   bash scripts/setup.sh            install (apt if needed, .venv, .venv-kpex)
#   bash scripts/setup.sh --pythons  only find the two Pythons and print them (no install)
# DALNAC_SYSTEM_PYTHON_DIRS (default '/usr/bin /usr/local/bin') lists the system folders
# searched last.
set -euo pipefail
cd "$(dirname "$0")/.."
only_pythons=0
[ "${1:-}" = "--pythons" ] && only_pythons=1

need_apt=()
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v klayout >/dev/null || need_apt+=(klayout)
command -v patch >/dev/null || need_apt+=(patch)
command -v git >/dev/null || need_apt+=(git)
command -v make >/dev/null || need_apt+=(make)
if [ ${#need_apt[@]} -gt 0 ] && [ $only_pythons -eq 0 ]; then
  echo "setup: installing ${need_apt[*]} from Debian"
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi

if [ $only_pythons -eq 0 ]; then
  : "${PDK_ROOT:?PDK_ROOT must name the folder holding ihp-sg13g2}"
  [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }
fi

# pyenv roots to look in, by path: $PYENV_ROOT, the root above the pyenv on PATH, ~/.pyenv.
pyenv_roots() {
  local exe
  [ -n "${PYENV_ROOT:-}" ] && echo "$PYENV_ROOT"
  exe=$(command -v pyenv 2>/dev/null || true)
  if [ -n "$exe" ]; then exe=$(readlink -f "$exe"); dirname "$(dirname "$exe")"; fi
  [ -n "${HOME:-}" ] && echo "$HOME/.pyenv"
  return 0
}

# Is $1 a Python of minor version $2 that runs here and can make a venv?
usable() {
  local exe=$1 v=$2
  [ -x "$exe" ] || return 1
  "$exe" -c "import sys, venv, ensurepip; assert sys.version_info[:2] == tuple(map(int, '$v'.split('.')))" \
    >/dev/null 2>&1
}

# A Python of minor version $1: on PATH, in a pyenv root's versions, or in /usr/bin.
find_python() {
  local v=$1 exe root cand
  exe=$(command -v "python$v" 2>/dev/null || true)
  if [ -n "$exe" ] && usable "$exe" "$v"; then echo "$exe"; return 0; fi
  while read -r root; do
    [ -d "$root/versions" ] || continue
    for cand in $(ls -d "$root"/versions/"$v".* 2>/dev/null | sort -V -r); do
      if usable "$cand/bin/python$v" "$v"; then echo "$cand/bin/python$v"; return 0; fi
    done
  done < <(pyenv_roots)
  for dir in ${DALNAC_SYSTEM_PYTHON_DIRS:-/usr/bin /usr/local/bin}; do
    if usable "$dir/python$v" "$v"; then echo "$dir/python$v"; return 0; fi
  done
  return 1
}

PY311=$(find_python 3.11) || {
  echo "setup: no usable Python 3.11 (with venv) on PATH, under a pyenv root ($(pyenv_roots | tr '\n' ' ')) or in ${DALNAC_SYSTEM_PYTHON_DIRS:-/usr/bin /usr/local/bin}" >&2
  exit 1; }
# kpex needs Python >= 3.12: 3.12 first (the version it is known to run on here), then newer.
PYKPEX=""
for v in 3.12 3.13 3.14; do
  if PYKPEX=$(find_python "$v"); then break; fi
  PYKPEX=""
done
[ -n "$PYKPEX" ] || {
  echo "setup: no usable Python 3.12, 3.13 or 3.14 (with venv) for klayout-pex: looked on PATH, under pyenv roots ($(pyenv_roots | tr '\n' ' ')) and in ${DALNAC_SYSTEM_PYTHON_DIRS:-/usr/bin /usr/local/bin}" >&2
  exit 1; }
if [ $only_pythons -eq 1 ]; then
  echo "python3.11: $PY311"
  echo "python for kpex: $PYKPEX"
  exit 0
fi

if [ ! -x .venv/bin/python ]; then "$PY311" -m venv .venv; fi
.venv/bin/python -m pip install -q --disable-pip-version-check -e .

if [ ! -x .venv-kpex/bin/kpex ]; then
  "$PYKPEX" -m venv .venv-kpex
  .venv-kpex/bin/python -m pip install -q --disable-pip-version-check klayout-pex
fi
echo "setup: done (.venv: $PY311 with dalnac; .venv-kpex: $PYKPEX with $(.venv-kpex/bin/kpex --version 2>/dev/null | head -n 1))"
