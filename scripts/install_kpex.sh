#!/usr/bin/env bash
# KLayout-PEX install
# It needs Python 3.12 or newer, in an environment of its own under the folder given (build/kpex from make).
set -euo pipefail
venv=${1:?usage: install_kpex.sh VENV}

# find an interpreter
# pyenv's shims find no interpreter of another version than the selected one, so its folders are searched directly.
python_pex=""
for candidate in "${KPEX_PYTHON:-}" python3.12 python3.13 /root/.pyenv/versions/3.1[2-9]*/bin/python3 /usr/local/bin/python3.12 /usr/bin/python3.12; do
  [ -n "$candidate" ] || continue
  if "$candidate" -c 'import sys, venv; sys.exit(sys.version_info < (3, 12))' >/dev/null 2>&1; then
    python_pex=$candidate
    break
  fi
done
[ -n "$python_pex" ] || { echo "no Python 3.12 interpreter for KLayout-PEX (set KPEX_PYTHON)"; exit 1; }
echo "installing KLayout-PEX with $python_pex in $venv"

# install into a fresh venv, so that a half-finished earlier install cannot pass
rm -rf "$venv"
"$python_pex" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check klayout-pex==0.6.12
"$venv/bin/kpex" --version
