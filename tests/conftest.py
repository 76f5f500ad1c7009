# ---------------------------------------------------------------------------------------------
# conftest.py: the package on the path, the cells make built
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CELLS = ("BIAS", "TAP", "FILL", "FA_CSINK_X1", "FA_CSRC_X1", "FA_CPL_X1")


def listed(path, names):
    """A list of misses: name -> reason, each name one of names; a missing file fails."""
    assert path.exists(), f"{path}: missing (list nothing rather than delete it)"
    out = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, why = line.partition(" ")
            assert name in names and why.strip(), f"{path}: {line!r} needs one of {sorted(names)} and a reason"
            out[name] = why.strip()
    return out


def strict_miss(misses, name):
    """A strict expected failure for a listed case, else no mark: a listed case that comes good
    fails the run until it is taken off its list."""
    return [pytest.mark.xfail(strict=True, reason=misses[name])] if name in misses else []


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built():
    """Every cell of CELLS as `make` built it into build/cells/; a missing or stale one fails."""
    from vosum.build import load
    return {name: load(name) for name in CELLS}


@pytest.fixture(scope="session")
def off_grid():
    """Rectangles each cell's generator asked for off the drawing grid in make's build,
    before they were snapped; a missing or stale record fails."""
    from vosum.build import load_off_grid
    return {name: load_off_grid(name) for name in CELLS}
