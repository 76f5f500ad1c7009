# ---------------------------------------------------------------------------------------------
# conftest.py: the package on the path, cells built once
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CELLS = ("BIAS", "TAP", "FILL", "FA_CSINK_X1")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def off_grid():
    """Rectangles each cell asked for off the drawing grid, before Rect.of snapped them."""
    return {}


@pytest.fixture(scope="session")
def built(off_grid):
    """Every cell of CELLS from its generator, checked against its CDL by vosum.cell.build."""
    from vosum import drawing
    from vosum.cell import build
    from vosum.template import snap

    plain = drawing.Rect.of
    current = []

    def recording(x0, y0, x1, y1):
        if any(abs(snap(v) - v) > 1e-6 for v in (x0, y0, x1, y1)):
            off_grid[current[-1]].append((x0, y0, x1, y1))
        return plain(x0, y0, x1, y1)

    cells = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(drawing.Rect, "of", staticmethod(recording))
        for name in CELLS:
            current.append(name)
            off_grid[name] = []
            cells[name] = build(name)
    return cells
