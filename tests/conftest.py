# ==============================================================================
# conftest.py : shared fixtures of the Kemlay tests
# ==============================================================================

import os
from pathlib import Path

import pytest

from kemlay import cli

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SETS  = ROOT / "designs" / "primitives" / "cells.toml"


@pytest.fixture(scope="session")
def sign_off_sets():
    return cli.load_sets(SETS)


@pytest.fixture(scope="session")
def built(sign_off_sets):
    """Every sign-off parameter set drawn once, as Cell objects."""
    from kemlay.primitives import PRIMITIVES
    cells = {}
    for name, params in sign_off_sets.items():
        params = dict(params)
        primitive = params.pop("primitive")
        cells[name] = PRIMITIVES[primitive](name=name, **params)
    return cells


def spice_init(folder):
    """The kit's compiled models for ngspice, as signoff gives them."""
    osdi = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder
