"""A run that finds no kit reports its kit tests as ``nokit`` and does not pass."""
import os
import subprocess
import sys

from conftest import REPO


def test_a_kit_test_without_a_kit_is_nokit_and_fails_the_run(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), DELTATANK_CI_RUN=str(tmp_path / "ci"))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-rA",
                           "tests/cases/test_faults.py::test_the_nominal_design_passes_the_bench"],
                          cwd=REPO, env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert "1 nokit" in out, out
    assert " passed" not in out.splitlines()[-1], out
    assert proc.returncode != 0, out
