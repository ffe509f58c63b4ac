# ==============================================================================
# conftest.py : shared fixtures of the Kemlay tests
# ==============================================================================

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
