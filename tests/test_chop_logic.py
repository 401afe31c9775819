import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CLEAN = "cycles = 100\nfailures = 0\nunknowns = 0\nuncovered = 0\nPASS\n"


def run_bench(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), ROOT=str(ROOT))
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    result = subprocess.run([sys.executable, str(ROOT / "benches/chop_logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines() if FIGURE.match(line))
    return result, figures


def fake_vvp(folder, output):
    # stands in for the simulator, so the bench compiles the real sources and parses this output
    tools = folder / "tools"
    tools.mkdir()
    (tools / "output.txt").write_text(output)
    vvp = tools / "vvp"
    vvp.write_text('#!/bin/sh\ncat "$(dirname "$0")/output.txt"\n')
    vvp.chmod(0o755)
    return tools


@pytest.mark.parametrize("output", [
    CLEAN.replace("unknowns = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = O"),
    CLEAN.replace("failures = 0", "failures = 0 of 100"),
    CLEAN + "failures = 3\n",
    CLEAN.replace("cycles = 100", "cycles = 0"),
], ids=["missing", "garbled", "trailing words", "doubled", "no cycle"])
def test_bad_output_fails(tmp_path, output):
    result, figures = run_bench(tmp_path, fake_vvp(tmp_path, output))
    assert result.returncode != 0, result.stdout
    assert figures == {}


def test_clean_run(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert int(figures["cycles"]) > 0
    assert (figures["failures"], figures["unknowns"], figures["latches"]) == ("0", "0", "0")
