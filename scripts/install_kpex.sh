#!/usr/bin/env bash
# Install klayout-pex (kpex) into $REPO/.venv-kpex and patch its sg13g2 tech file.
#
# Why a separate venv: kpex needs Python 3.12, the project runs on 3.11.
# Why a patch: kpex 0.6.12 has no device-model mapping for the kit's inductors (LVS device
# classes `inductor` = inductor2 PCell, `inductor3`), so `kpex extract` aborts before writing
# the SPICE netlist of any layout that holds a coil. We add mappings that write them as
# `X<name> <nets...> inductor2|inductor3 w= s= d= nr_r=`; no such subckt exists in the kit,
# so ngspice fails loudly unless deltatank.pex.to_ngspice() replaced them by the project's
# transformer model.
# Idempotent: a second run only checks and exits.
set -uo pipefail
REPO="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
VENV="$REPO/.venv-kpex"
KPEX_SPEC="${KPEX_SPEC:-klayout-pex==0.6.12}"   # pinned: netlist facts in deltatank/pex.py were checked on 0.6.12

fail() { echo "install_kpex: FAILED: $*" >&2; exit 1; }

# Adds the inductor mappings to the tech JSON if missing; prints "patched" or "ok".
patch_tech() {
    "$VENV/bin/python" - <<'PY'
import json, pathlib, klayout_pex_protobuf as pb
p = pathlib.Path(pb.__file__).parent / "ihp-sg13g2_tech.pb.json"
d = json.loads(p.read_text())
maps = d["device_models"]["device_model_mappings"]
have = {m["lvs_device_class_name"] for m in maps}
def ind(cls, model, n):
    um = lambda k: {"name": k, "lvs_parameter_name": k, "lvs_parameter_factor": 1e-06}
    return {"lvs_device_class_name": cls, "spice_prefix": "X", "model_name": model,
            "terminal_names": [f"{cls}_{i}" for i in range(1, n + 1)] + [f"{cls}_sub"],
            "parameters": [um("w"), um("s"), um("d"), {"name": "nr_r", "lvs_parameter_name": "nr_r"}]}
new = [m for m in (ind("inductor", "inductor2", 2), ind("inductor3", "inductor3", 3))
       if m["lvs_device_class_name"] not in have]
if new:
    # new file, then rename: uv hard-links installed files from its cache, and an
    # in-place write would patch the cache (and every venv linked to it) too
    maps.extend(new); tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(json.dumps(d, indent=1)); tmp.replace(p); print("patched")
else:
    print("ok")
PY
}

if [ -x "$VENV/bin/kpex" ] && "$VENV/bin/python" -c "import klayout_pex, klayout.db" 2>/dev/null; then
    st="$(patch_tech)" || fail "could not patch the kpex sg13g2 tech file"
    echo "install_kpex: OK (already installed, tech file $st): $VENV/bin/kpex"
    exit 0
fi

if [ ! -x "$VENV/bin/python" ]; then
    # A Python 3.12 found by name: python3.12 on PATH, else pyenv (which here has 3.12 beside
    # the default 3.11); PYTHON_3_12 names one explicitly.  Never a path of one machine.
    . "$REPO/scripts/find_python.sh"
    PY=$(find_python 3.12) || fail "no Python 3.12 interpreter found (python3.12 on PATH, pyenv prefix 3.12, or set PYTHON_3_12)"
    "$PY" -m venv "$VENV" >/dev/null || fail "could not create venv $VENV"
fi

# uv resolves and installs much faster than pip; bootstrap it inside the venv.
if [ ! -x "$VENV/bin/uv" ]; then
    "$VENV/bin/python" -m pip install -q --disable-pip-version-check "uv==0.13.15" >/dev/null 2>&1 || fail "pip install uv"
fi
"$VENV/bin/uv" pip install -q --python "$VENV/bin/python" "$KPEX_SPEC" >/dev/null 2>"$VENV/install.err" \
    || fail "uv pip install $KPEX_SPEC (see $VENV/install.err)"

"$VENV/bin/kpex" --help >/dev/null 2>&1 || fail "$VENV/bin/kpex --help does not run"
st="$(patch_tech)" || fail "could not patch the kpex sg13g2 tech file"
echo "install_kpex: OK (installed, tech file $st): $VENV/bin/kpex"
