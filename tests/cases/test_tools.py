"""The tool check of the bootstrap: ngspice 45 and KLayout 0.30 pass; a neighbouring
version on either side fails with one line naming the tool (stub tools on PATH)."""
import os
import subprocess

import pytest
from conftest import REPO

NGSPICE = "#!/bin/sh\necho '******'\necho '** ngspice-{v} : Circuit level simulation program'\n"
KLAYOUT = "#!/bin/sh\necho 'KLayout {v}'\n"


def check(tmp_path, ngspice, klayout):
    for name, text, v in (("ngspice", NGSPICE, ngspice), ("klayout", KLAYOUT, klayout)):
        f = tmp_path / name
        f.write_text(text.format(v=v))
        f.chmod(0o755)
    env = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(REPO / "scripts" / "check_tools.sh")], env=env,
                          capture_output=True, text=True)


def test_the_verified_versions_pass(tmp_path):
    p = check(tmp_path, "45", "0.30.8")
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("ngspice, klayout, tool", [("44", "0.30.8", "ngspice"), ("46", "0.30.8", "ngspice"),
                                                    ("450", "0.30.8", "ngspice"), ("45", "0.29.9", "klayout"),
                                                    ("45", "0.31.0", "klayout"), ("45", "0.300.1", "klayout")])
def test_a_neighbouring_version_fails_naming_the_tool(tmp_path, ngspice, klayout, tool):
    p = check(tmp_path, ngspice, klayout)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(lines) == 1, p.stderr
    assert f"{tool} {ngspice if tool == 'ngspice' else klayout} on PATH" in lines[0], lines
