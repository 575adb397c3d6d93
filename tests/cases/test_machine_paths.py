"""No path of one machine in the repository, and no kit without $PDK_ROOT.

A committed absolute path (the kit's install folder, a pyenv tree, a home or scratch folder)
works on the machine that wrote it and silently finds something else, or nothing, on the
next one.  The kit is named by $PDK_ROOT only, interpreters by name (scripts/find_python.sh).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys

import pytest

from conftest import REPO
from deltatank import coil, coilcap, kit

# An absolute path rooted in a folder that belongs to one machine's set-up.  The character
# before it must not continue a word, a relative path, a URL or a variable ($PDK_ROOT/...,
# ${X}/..., $(RUN)/...): those are not absolute.  /usr/bin/env is the portable shebang; any
# other /usr/bin/<name> names one machine's interpreter.  A pyenv version tree is one
# machine's wherever it lives.  (The names are written apart so that this file does not
# match itself.)
_TOP = ("opt", "root", "work", "home", "tmp", "mnt", "srv", "scratch", "Users")
_USR = ("local", "lib", "share", "src")
MACHINE_PATH = re.compile(
    r"(?<![\w.~$})\-/])"
    r"(?:/(?:" + "|".join(_TOP) + r")(?![\w.-])"
    r"|/usr/(?:" + "|".join(_USR) + r")(?![\w.-])"
    r"|/usr/bin/(?!env\b)[\w.-]+)"
    r"|\.pyenv" r"/versions/")


def repo_files(root) -> list[str]:
    """What git tracks, plus new files not ignored (the next commit's), relative to root."""
    p = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "--cached", "--others",
                        "--exclude-standard"], capture_output=True, text=True)
    assert p.returncode == 0, f"git ls-files failed in {root}: {p.stderr.strip()}"
    return sorted(set(f for f in p.stdout.split("\0") if f))


def machine_paths(root, files) -> list[str]:
    """'file:line: text' for every line of a text file that holds a machine path."""
    hits = []
    for f in files:
        path = os.path.join(root, f)
        if not os.path.isfile(path):          # deleted in the working tree, not yet committed
            continue
        data = open(path, "rb").read()
        if b"\0" in data[:8192]:               # binary (GDS, images): no text paths to read
            continue
        for n, line in enumerate(data.decode("utf-8", "replace").splitlines(), 1):
            if MACHINE_PATH.search(line):
                hits.append(f"{f}:{n}: {line.strip()[:120]}")
    return hits


def test_no_file_of_the_repository_holds_a_path_of_this_machine():
    hits = machine_paths(REPO, repo_files(REPO))
    assert not hits, "paths of one machine (use $PDK_ROOT, relative paths, names):\n" + "\n".join(hits)


# planted lines, each a kind this repository held before (issue 14) or could easily hold
PLANTED = [
    "PDK_ROOT ?= " + "/" + "opt/pdk",
    'base = os.environ.get("PDK_ROOT", "/' + 'opt/pdk")',
    "for cand in /" + "root/.pyenv" + "/versions/3.11*/bin/python3.11; do",
    '"itf": "/' + 'opt/pdk/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"',
    "PATH=$PATH:/" + "usr/local/bin",
    "/" + "usr/bin/python3.11 -m venv .venv",
    "RUN=/" + "tmp/dt_B/ci",
    "cd /" + "work/main && make",
    'HOME="/' + 'home/me"',
    "PYENV_ROOT=$HOME/.pyenv" + "/versions/3.12.1",
]
# lines that name no machine
CLEAN = [
    "#!/usr/bin/env bash",
    "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout",
    '"itf": "$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"',
    "export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout",
    "the library writes ${TMPDIR}/via_stack_code_pre.py while it loads",
    "outputs in runs/tmp/x and ../work/y",
    "https://github.com/IHP-GmbH/IHP-Open-PDK/tree/main/ihp-sg13g2",
    "stdin=/dev/null, and/or 2>/dev/null",
    "PYENV_VERSION=3.12 pyenv which python3.12",
]


@pytest.mark.parametrize("line", PLANTED)
def test_the_pattern_catches_a_planted_machine_path(line):
    assert MACHINE_PATH.search(line), line


@pytest.mark.parametrize("line", CLEAN)
def test_the_pattern_passes_a_line_without_one(line):
    assert not MACHINE_PATH.search(line), line


def test_a_planted_machine_path_in_a_tracked_file_is_found(tmp_path):
    """The whole check (git's file list, the text scan) on a repository with one planted line."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "Makefile").write_text("RUN ?= runs/x\n" + PLANTED[0] + "\n")
    (tmp_path / "clean.sh").write_text("#!/usr/bin/env bash\nexit 0\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "Makefile", "clean.sh"], check=True)
    assert machine_paths(tmp_path, repo_files(tmp_path)) == ["Makefile:2: " + PLANTED[0]]


# ------------------------------------------------------------------ no kit without $PDK_ROOT
def _no_pdk_root_env(tmp_path) -> dict:
    env = {k: v for k, v in os.environ.items()
           if k not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["DELTATANK_RUNS"] = str(tmp_path / "runs")
    return env


@pytest.mark.parametrize("cmd", [
    [sys.executable, "-m", "blocks.vco_x.bench", "--out", "{tmp}/bench"],
    [sys.executable, "-m", "deltatank.coil", "--block", "vco_x", "--out", "{tmp}/coil"],
    [sys.executable, "-m", "signoff.xfmrcheck", "vco_x", "{tmp}/xfmr"],
    ["make", "--no-print-directory", "RUN={tmp}/run", "sim"],
], ids=["bench", "coil", "xfmrcheck", "make"])
def test_without_PDK_ROOT_a_kit_command_stops_with_one_line(tmp_path, cmd):
    cmd = [c.replace("{tmp}", str(tmp_path)) for c in cmd]
    p = subprocess.run(cmd, cwd=REPO, env=_no_pdk_root_env(tmp_path), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=120)
    err = p.stderr.strip().splitlines()
    assert p.returncode != 0, p.stdout + p.stderr
    assert len(err) == 1 and "PDK_ROOT is not set" in err[0], p.stderr
    # nothing of a result written (the bench may leave its empty run folder)
    assert not [f for f in tmp_path.rglob("*") if f.is_file()], list(tmp_path.rglob("*"))


def test_without_PDK_ROOT_the_kit_code_raises_NoKit(monkeypatch):
    for value in (None, "", "  "):
        if value is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", value)
        with pytest.raises(kit.NoKit, match="PDK_ROOT is not set"):
            kit.require()
        with pytest.raises(kit.NoKit, match="PDK_ROOT is not set"):
            kit.itf()
        assert kit.root() is None
        with pytest.raises(kit.NoKit):
            coilcap.itf_stack()
        # the uncached function: the cached one may hold the stack of an earlier call
        with pytest.raises(kit.NoKit):
            coil.kit_stack.__wrapped__()
        with pytest.raises(ValueError):          # and one line on coil's command line
            coil.kit_stack.__wrapped__()


def test_a_PDK_ROOT_without_the_kit_is_NoKit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="no ihp-sg13g2 under PDK_ROOT="):
        kit.require()
    with pytest.raises(kit.NoKit, match="no kit ITF"):
        kit.itf()
