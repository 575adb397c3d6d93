#!/usr/bin/env bash
# Installs what the project needs: the EDA tools it drives (ngspice 45, KLayout 0.30;
# apt installs one that is missing), a Python 3.11 venv .venv with the pinned packages of
# pyproject.toml, and klayout-pex in .venv-kpex (scripts/install_kpex.sh).
# Safe to run twice: each step checks before it installs.  Needs no HOME of its own.
set -euo pipefail
REPO=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "bootstrap: $*" >&2; exit 1; }

# --- tools: ngspice 45 and KLayout 0.30 (apt installs one that is missing) ----------
bash "$REPO/scripts/check_tools.sh" || exit 1
KLAYOUT_MINOR=$(klayout -v 2>/dev/null | sed -n 's/^KLayout \([0-9]*\.[0-9]*\).*/\1/p' | head -1)

# --- Python 3.11 venv with the pinned packages ----------------------------------------
# found by name (python3.11 on PATH, else pyenv), never by a path of one machine;
# PY311 (or PYTHON_3_11) names one explicitly
. "$REPO/scripts/find_python.sh"
if [ ! -x "$REPO/.venv/bin/python" ]; then
    PYTHON_3_11=${PY311:-${PYTHON_3_11:-}}
    PY311=$(find_python 3.11) || die "no Python 3.11 found (python3.11 on PATH, pyenv prefix 3.11, or set PY311)"
    "$PY311" -m venv "$REPO/.venv" || die "$PY311 -m venv .venv failed"
fi

# every pin of pyproject.toml installed at its version, and deltatank importable
pins_ok() {
    "$REPO/.venv/bin/python" - "$REPO/pyproject.toml" <<'PY'
import sys, tomllib
from importlib.metadata import version, PackageNotFoundError
p = tomllib.load(open(sys.argv[1], "rb"))["project"]
pins = p["dependencies"] + p["optional-dependencies"]["test"]
for pin in pins:
    name, _, want = pin.partition("==")
    try:
        if version(name) != want:
            sys.exit(1)
    except PackageNotFoundError:
        sys.exit(1)
import deltatank  # noqa: F401  (editable install present)
PY
}
if ! pins_ok 2>/dev/null; then
    "$REPO/.venv/bin/python" -m pip install -q --disable-pip-version-check -e "$REPO[test]" \
        || die "pip install of the pinned packages into .venv failed"
    pins_ok || die "the pinned packages of pyproject.toml are not what .venv holds"
fi
# the klayout module must be the binary's minor version (one database format, one API)
MOD=$("$REPO/.venv/bin/python" -c 'from importlib.metadata import version; print(version("klayout"))')
case "$MOD" in
    "$KLAYOUT_MINOR".*) ;;
    *) die "klayout module $MOD does not match the klayout binary $KLAYOUT_MINOR.x: pin klayout==$KLAYOUT_MINOR.* in pyproject.toml" ;;
esac

bash "$REPO/scripts/install_kpex.sh"
