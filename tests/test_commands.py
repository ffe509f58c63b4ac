# ==============================================================================
# test_commands.py : make targets run from a fresh shell
# ==============================================================================

import os
import subprocess
from pathlib import Path

import pytest

from tests.conftest import ROOT

# A login shell of a new user: the system's PATH and the kit, nothing of the venv
FRESH = {"PATH":            "/usr/bin:/bin:/usr/local/bin",
         "HOME":            os.environ.get("HOME", "/root"),
         "PDK_ROOT":        os.environ.get("PDK_ROOT", ""),
         "OMP_NUM_THREADS": "1"}


def make(*words):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT,
                          env=FRESH, capture_output=True, text=True)


def recipe(*words):
    """What one line run by this Makefile prints, under its own PATH."""
    done = make("-s", "--eval", f"probe: ; @{' '.join(words)}", "probe")
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


# ------------------------------------------------------------------------------
# python3 of the benches' commands
# ------------------------------------------------------------------------------

def test_python3_of_a_recipe_is_the_venvs():
    found = Path(recipe("command -v python3"))
    assert found.parent == ROOT / ".venv" / "bin"


def test_python3_of_a_recipe_imports_what_the_tone_bench_needs():
    assert recipe("python3 -c 'import numpy, scipy, kemlay.tone; print(1)'") == "1"


# ------------------------------------------------------------------------------
# make sim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("words, command", [
    (["BENCH=tone"], "signoff sim signoff/driver.toml tone --corner tt"),
    (["BENCH=qam", "CORNER=slow_hot", "SAMPLES=0"],
     "signoff sim signoff/driver.toml qam --corner slow_hot --samples 0"),
    (["BENCH=capacitance", "CONFIG=signoff/primitives.toml"],
     "signoff sim signoff/primitives.toml capacitance --corner tt"),
])
def test_sim_runs_signoff_sim_on_the_bench(words, command):
    done = make("-n", "sim", *words)
    assert done.returncode == 0, done.stderr
    assert command in done.stdout.splitlines()


def test_sim_without_a_bench_fails():
    done = make("sim")
    assert done.returncode != 0
    assert "name a bench" in done.stdout


def test_sim_runs_the_dc_bench_from_a_fresh_shell():
    # The dc bench takes seconds; its post script is a python3 command too
    done = make("sim", "BENCH=dc", "CORNER=tt", "SAMPLES=0")
    assert done.returncode == 0, done.stdout + done.stderr
    assert any(line.startswith("dc tt: idd_ma=") for line in done.stdout.splitlines()), \
        done.stdout
