#!/usr/bin/env bash
# find_python X.Y: print the full path of a Python X.Y interpreter, or nothing and return 1.
# Sourced by bootstrap.sh, install_kpex.sh and install_emerge.sh; also runs on its own
# (`bash scripts/find_python.sh 3.12`) to show what the installs would take.
#
# Found by name only, never by a path of one machine:
#   1. $PYTHON_X_Y (e.g. PYTHON_3_12=python3.12), when the caller names one: then only
#      that one (a named interpreter that is not X.Y is an error, not a hint to ignore);
#   2. pythonX.Y on PATH;
#   3. pyenv on PATH: `pyenv prefix X.Y` (the newest installed X.Y.*).
# Each candidate is run and must report version X.Y: a pyenv shim named python3.12 is on
# PATH even when the selected pyenv version is 3.11, and then it only fails when run.
# What is printed is the interpreter's own sys.executable, so a venv made from it needs no
# PYENV_VERSION later.
find_python() {
    local want=$1 major=${1%%.*} minor=${1#*.} var cand prefix exe
    var="PYTHON_${major}_${minor}"
    local cands=("python$want" pyenv)
    [ -z "${!var:-}" ] || cands=("${!var}")
    for cand in "${cands[@]}"; do
        if [ "$cand" = pyenv ]; then
            command -v pyenv >/dev/null 2>&1 || continue
            prefix=$(pyenv prefix "$want" 2>/dev/null) || continue
            cand="${prefix%%:*}/bin/python$want"
        fi
        exe=$("$cand" -c "import sys; assert sys.version_info[:2] == ($major, $minor); print(sys.executable)" \
              2>/dev/null) || continue
        [ -n "$exe" ] && { echo "$exe"; return 0; }
    done
    return 1
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    [ $# -eq 1 ] && [[ "$1" =~ ^[0-9]+\.[0-9]+$ ]] || { echo "find_python: usage: find_python.sh X.Y" >&2; exit 2; }
    find_python "$1" || { echo "find_python: no Python $1 (python$1 on PATH, pyenv prefix $1, or PYTHON_${1/./_})" >&2; exit 1; }
fi
