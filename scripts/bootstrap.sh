#!/usr/bin/env bash
# Installs what the project needs: the EDA tools it drives (ngspice 45, KLayout 0.30;
# apt installs one that is missing), a Python 3.11 venv .venv with the pinned packages of
# pyproject.toml, and klayout-pex in .venv-kpex (scripts/install_kpex.sh).
# Safe to run twice: each step checks before it installs.  Needs no HOME of its own.
set -euo pipefail
REPO=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "bootstrap: $*" >&2; exit 1; }

# --- tools: the versions the flow was verified with (notes/toolchain.md) -------------
tool_version() {   # prints the version of $1 or nothing
    case "$1" in
        ngspice) ngspice -v 2>/dev/null | sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' | head -1 ;;
        klayout) klayout -v 2>/dev/null | sed -n 's/^KLayout \([0-9.]*\).*/\1/p' | head -1 ;;
    esac
}
need() {           # tool, Debian package, wanted version prefix
    local v; v=$(tool_version "$1")
    if [ -z "$v" ]; then
        echo "bootstrap: $1 missing: apt-get install $2" >&2
        command -v apt-get >/dev/null || die "$1 is missing and there is no apt-get to install it"
        apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$2" >/dev/null \
            || die "apt-get install $2 failed"
        v=$(tool_version "$1")
    fi
    case "$v" in
        "$3"|"$3".*) ;;
        *) die "$1 ${v:-not found} on PATH; the project needs $1 $3 (notes/toolchain.md)" ;;
    esac
}
need ngspice ngspice 45
need klayout klayout 0.30
KLAYOUT_MINOR=$(tool_version klayout | cut -d. -f1,2)

# --- Python 3.11 venv with the pinned packages ----------------------------------------
PY311=${PY311:-}
for cand in "$PY311" python3.11 /root/.pyenv/versions/3.11*/bin/python3.11 /usr/bin/python3.11; do
    if [ -n "$cand" ] && "$cand" -c 'import sys; assert sys.version_info[:2] == (3, 11)' 2>/dev/null; then
        PY311=$cand; break
    fi
    PY311=""
done
[ -n "$PY311" ] || die "no Python 3.11 found (set PY311)"
[ -x "$REPO/.venv/bin/python" ] || "$PY311" -m venv "$REPO/.venv" || die "python3.11 -m venv .venv failed"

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
