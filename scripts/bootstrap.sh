#!/usr/bin/env bash
# Installs what the project needs into the repo's own virtual environments.
# Safe to run twice: each step checks before it installs.
set -euo pipefail
REPO=$(cd "$(dirname "$0")/.." && pwd)
PY311=${PY311:-python3.11}
command -v "$PY311" >/dev/null || PY311=python3
if [ ! -x "$REPO/.venv/bin/python" ]; then
  "$PY311" -m venv "$REPO/.venv"
fi
if ! "$REPO/.venv/bin/python" -c "import numpy, scipy, jinja2, klayout.db, pytest" 2>/dev/null; then
  "$REPO/.venv/bin/python" -m pip install -q --upgrade pip
  "$REPO/.venv/bin/python" -m pip install -q -e "$REPO[test]" || { echo "bootstrap: pip install into .venv failed" >&2; exit 1; }
fi
"$REPO/.venv/bin/python" -c "import deltatank" 2>/dev/null || "$REPO/.venv/bin/python" -m pip install -q -e "$REPO[test]"
bash "$REPO/scripts/install_kpex.sh"
