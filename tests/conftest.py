# ---------------------------------------------------------------------------------------------
# conftest.py: the package on the path, the cells make built
# ---------------------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ProcessPoolExecutor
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


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built():
    """Every cell of CELLS as `make` built it into build/cells/; a missing or stale one fails."""
    from vosum.build import load
    return {name: load(name) for name in CELLS}


def asked_off_grid(name):
    """Rectangles cell name's generator asks for off the drawing grid, before Rect.of snaps
    them; run in a worker process of its own."""
    from vosum import drawing
    from vosum.cell import build
    from vosum.template import snap

    original = drawing.Rect.__dict__["of"]
    plain = drawing.Rect.of
    found = []

    def recording(x0, y0, x1, y1):
        if any(abs(snap(v) - v) > 1e-6 for v in (x0, y0, x1, y1)):
            found.append((x0, y0, x1, y1))
        return plain(x0, y0, x1, y1)

    drawing.Rect.of = staticmethod(recording)
    try:
        build(name)
    finally:
        drawing.Rect.of = original
    return found


@pytest.fixture(scope="session")
def off_grid():
    """Rectangles each cell's generator asks for off the drawing grid. This is the one fixture
    that builds the cells again, since make's build keeps only the snapped shapes; the cells
    are built side by side, one process each."""
    with ProcessPoolExecutor(max_workers=min(len(CELLS), os.cpu_count() or 1)) as pool:
        return dict(zip(CELLS, pool.map(asked_off_grid, CELLS)))
