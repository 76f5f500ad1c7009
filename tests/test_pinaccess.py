# ---------------------------------------------------------------------------------------------
# test_pinaccess.py: Via1 sites of pins on hand-drawn cells
# ---------------------------------------------------------------------------------------------
import pytest

from vosum import template as T
from vosum.cell import Cell
from vosum.drawing import Rect
from vosum.pinaccess import PinAccessError, cell_access, columns, short_pins, sites
from vosum.rules import GRID, R
from vosum.template import snap

A = R.V1_a / 2
C = snap(A + R.V1_c)          # Metal1 half-extent with V1.c on a side
C1 = snap(A + R.V1_c1)        # and with the V1.c1 endcap
LX = T.M2_W / 2               # Metal2 landing: Mn.a wide, M2.c1 endcaps
LY = snap(A + R.M2_c1)
WIDE = 20.0                   # a cell width that holds every column used here


def track(j):
    return snap(j * T.TRACK)


def box(x0, y0, x1, y1):
    return Rect.of(x0, y0, x1, y1)


# -- the two-column rule ---------------------------------------------------------------------

def test_two_columns_pass():
    # one track, columns 1 and 2 (x 0.72 and 1.20), V1.c1 endcaps on the pin's ends
    pin = [box(T.m2_column(1) - C1, track(5) - C, T.m2_column(2) + C1, track(5) + C)]
    got = sites(pin, [], WIDE)
    assert columns(got) == [T.m2_column(1), T.m2_column(2)] and len(got) == 2
    assert len(columns(got)) >= T.MIN_ACCESS_POINTS


def test_one_column_fails():
    # the right end a grid step short of column 2's endcap: column 2 has no site
    pin = [box(T.m2_column(1) - C1, track(5) - C, snap(T.m2_column(2) + C1 - GRID), track(5) + C)]
    got = sites(pin, [], WIDE)
    assert columns(got) == [T.m2_column(1)]
    assert len(columns(got)) < T.MIN_ACCESS_POINTS


def test_sites_inside_cell_width():
    pin = [box(T.m2_column(3) - C1, track(5) - C, T.m2_column(3) + C1, track(5) + C)]
    assert len(sites(pin, [], T.m2_column(3))) == 1
    assert sites(pin, [], snap(T.m2_column(3) - GRID)) == []


# -- enclosure -------------------------------------------------------------------------------

X, Y = T.m2_column(3), track(6)
# (half width, half height) of a pin that just holds one Via1: V1.c on the long sides, V1.c1
# endcaps, either way round
EXACT = [(C, C1), (C1, C)]


@pytest.mark.parametrize("hx, hy", EXACT)
def test_exact_enclosure_one_site(hx, hy):
    assert snap(2 * min(hx, hy)) == snap(R.V1_a + 2 * R.V1_c)
    assert snap(2 * max(hx, hy)) == snap(R.V1_a + 2 * R.V1_c1)
    got = sites([box(X - hx, Y - hy, X + hx, Y + hy)], [], WIDE)
    assert [(s.x, s.y) for s in got] == [(X, Y)]


@pytest.mark.parametrize("hx, hy", EXACT)
@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
def test_one_grid_step_short_no_site(hx, hy, edge):
    x0, y0, x1, y1 = X - hx, Y - hy, X + hx, Y + hy
    x0, y0, x1, y1 = {"left": (x0 + GRID, y0, x1, y1), "bottom": (x0, y0 + GRID, x1, y1),
                      "right": (x0, y0, x1 - GRID, y1), "top": (x0, y0, x1, y1 - GRID)}[edge]
    assert sites([box(x0, y0, x1, y1)], [], WIDE) == []


def test_pin_of_two_rects():
    # an L of two rectangles merges: the Via1 enclosure may straddle them
    pin = [box(X - C1, Y - C, X, Y + C), box(X, Y - C, X + C1, Y + C)]
    assert [(s.x, s.y) for s in sites(pin, [], WIDE)] == [(X, Y)]


# -- Metal2 blockage (Mn.b from the landing) -------------------------------------------------

PIN = [box(X - C1, Y - C, X + C1, Y + C)]


def m2_left(gap):
    return box(X - LX - gap - T.M2_W, Y - 1.0, X - LX - gap, Y + 1.0)


def m2_right(gap):
    return box(X + LX + gap, Y - 1.0, X + LX + gap + T.M2_W, Y + 1.0)


def m2_below(gap):
    return box(X - LX, Y - LY - gap - 1.0, X + LX, Y - LY - gap)


def m2_above(gap):
    return box(X - LX, Y + LY + gap, X + LX, Y + LY + gap + 1.0)


@pytest.mark.parametrize("side", [m2_left, m2_right, m2_below, m2_above], ids=lambda f: f.__name__)
def test_metal2_at_mn_b_keeps_site(side):
    assert len(sites(PIN, [side(R.Mn_b)], WIDE)) == 1
    assert sites(PIN, [side(snap(R.Mn_b - GRID))], WIDE) == []


@pytest.mark.parametrize("left, right", [(R.Mn_b, snap(R.Mn_b - GRID)), (snap(R.Mn_b - GRID), R.Mn_b)])
def test_metal2_both_sides_nearest_decides(left, right):
    # unequal gaps in both orders: the nearer one, on either side, removes the site
    assert sites(PIN, [m2_left(left), m2_right(right)], WIDE) == []
    assert sites(PIN, [m2_right(right), m2_left(left)], WIDE) == []
    assert len(sites(PIN, [m2_left(R.Mn_b), m2_right(R.Mn_b)], WIDE)) == 1


# -- a drawn cell ----------------------------------------------------------------------------

def hand_cell():
    c = Cell("PA", 4)      # 1.92 wide: Metal2 columns at x 0.24, 0.72, 1.20, 1.68
    # pin A: x 0.575..1.785, y 1.995..2.665
    c.pin("A", "Metal1", box(T.m2_column(1) - C1, track(5) - C, T.m2_column(3) + C, track(6) + C1))
    # Metal2 above column 1.20 whose lower end is a grid step under Mn.b from the y 2.52 landing
    c.drawing.box("Metal2", T.m2_column(2) - LX, snap(track(6) + LY + R.Mn_b - GRID), T.m2_column(2) + LX, 4.0)
    # pin B: one site at x 0.24, y 3.36
    c.pin("B", "Metal1", box(T.m2_column(0) - C1, track(8) - C, T.m2_column(0) + C1, track(8) + C))
    return c


def test_counted_sites():
    # pin A, counted from the geometry above (the expected sites):
    #   track 5 (y 2.10): the pin's bottom edge is 0.105 below, so only V1.c in y, V1.c1 endcaps in x
    #     (x +-0.145): x 0.72 and 1.20 fit, 1.68 does not (1.825 > 1.785)         -> 2 sites
    #   track 6 (y 2.52): 0.145 to the top edge, so either way round: x 0.72 fits; 1.68 fits with
    #     V1.c in x (1.575..1.785) and endcaps in y (2.375..2.665); 1.20 is lost to the Metal2 above
    #     it (landing top 2.665 + Mn.b 0.21 = 2.875 > its bottom 2.87)            -> 2 sites
    #   A: 4 sites on columns 0.72, 1.20, 1.68. B: 1 site on column 0.24.
    c = hand_cell()
    got = cell_access(c)
    assert sorted((s.x, s.y) for s in got["A"]) == [(0.72, 2.1), (0.72, 2.52), (1.2, 2.1), (1.68, 2.52)]
    assert columns(got["A"]) == [0.72, 1.2, 1.68]
    assert [(s.x, s.y) for s in got["B"]] == [(0.24, 3.36)]
    assert short_pins(c) == {"B": [0.24]}


def test_rails_and_bias_not_signal():
    c = hand_cell()
    assert set(T.FRAME_NETS) <= set(c.pins)
    assert set(cell_access(c)) == {"A", "B"}


def test_bias_has_no_signal_pin(built):
    # BIAS's ports are VBN VBP VDD VSS: nothing to access, nothing short
    assert cell_access(built["BIAS"]) == {}
    assert short_pins(built["BIAS"]) == {}


# -- no Metal1 -------------------------------------------------------------------------------

def test_no_metal1_raises():
    with pytest.raises(PinAccessError, match="no Metal1"):
        sites([], [], WIDE)


def test_cell_pin_without_metal1_raises():
    c = Cell("PB", 4)
    c.pin("Z", "Metal2", box(T.m2_column(1) - LX, 1.0, T.m2_column(1) + LX, 3.0))
    with pytest.raises(PinAccessError, match="no Metal1"):
        cell_access(c)
