#!/usr/bin/env bash
# Install the 3-D FEM field solver `emerge` (gmsh, numba, MKL PARDISO) into $REPO/.venv-em
# for signoff/em.py, with the klayout module to read the EM GDS.
# Why a separate venv: emerge pulls numba/gmsh/MKL at versions of its own; the project's
# .venv stays as pyproject.toml pins it.
# Pinned: the options signoff/em.py turns off (S clipping and column rescaling) and the
# port/boundary API it calls were read from emerge 2.8.9's source.
# Idempotent: a second run only checks and exits.  Needs no network at run time.
set -uo pipefail
REPO="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
VENV="$REPO/.venv-em"
EMERGE_VER="2.8.9"
KLAYOUT_VER="0.30.12"

fail() { echo "install_emerge: FAILED: $*" >&2; exit 1; }

have() {
    "$VENV/bin/python" - "$EMERGE_VER" "$KLAYOUT_VER" <<'PY' >/dev/null 2>&1
import sys
from importlib.metadata import version
assert version("emerge") == sys.argv[1] and version("klayout") == sys.argv[2]
import emerge, klayout.db, numpy  # noqa: F401
PY
}

if [ -x "$VENV/bin/python" ] && have; then
    echo "install_emerge: OK (already installed): emerge $EMERGE_VER in $VENV"
    exit 0
fi

if [ ! -x "$VENV/bin/python" ]; then
    # A Python 3.11 found by name: python3.11 on PATH, else pyenv; PYTHON_3_11 names one
    # explicitly.  Never a path of one machine.
    . "$REPO/scripts/find_python.sh"
    PY=$(find_python 3.11) || fail "no Python 3.11 interpreter found (python3.11 on PATH, pyenv prefix 3.11, or set PYTHON_3_11)"
    "$PY" -m venv "$VENV" >/dev/null || fail "could not create venv $VENV"
fi
"$VENV/bin/python" -m pip install -q --disable-pip-version-check \
    "emerge==$EMERGE_VER" "klayout==$KLAYOUT_VER" >"$VENV/install.log" 2>&1 \
    || fail "pip install emerge==$EMERGE_VER klayout==$KLAYOUT_VER (see $VENV/install.log)"
have || fail "emerge $EMERGE_VER / klayout $KLAYOUT_VER not importable from $VENV after install"
echo "install_emerge: OK (installed): emerge $EMERGE_VER in $VENV"
