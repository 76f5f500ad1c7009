# ---------------------------------------------------------------------------------------------
# pinaccess.py: on-grid Via1 sites of each signal pin
# ---------------------------------------------------------------------------------------------
# A site is a Via1 on the Metal2 grid and the Metal1 track grid whose Metal1 enclosure (V1.c on
# two opposite sides, the V1.c1 endcap on the other two, either way round) lies wholly inside
# the pin, and whose Metal2 landing (Mn.a wide, M2.c1 endcaps) keeps Mn.b from every other
# Metal2 of the cell.
from dataclasses import dataclass

from vosum import template as T
from vosum.drawing import NM_PER_UM, Rect, nm, region
from vosum.rules import R
from vosum.template import snap



class PinAccessError(Exception):
    pass


def _box(x0, y0, x1, y1):
    return region([Rect(x0, y0, x1, y1)])


@dataclass(frozen=True)
class Site:
    x: float
    y: float


def sites(pin_rects, m2_rects, width):
    """Via1 sites on one pin. pin_rects: the pin's Metal1; m2_rects: the cell's other Metal2."""
    if not pin_rects:
        raise PinAccessError("a pin with no Metal1")
    pin = region(pin_rects)
    m2 = region(m2_rects)
    bb = pin.bbox()
    x_lo, x_hi, y_lo, y_hi = bb.left / NM_PER_UM, bb.right / NM_PER_UM, bb.bottom / NM_PER_UM, bb.top / NM_PER_UM
    a = R.V1_a / 2
    encl = [(a + R.V1_c1, a + R.V1_c), (a + R.V1_c, a + R.V1_c1)]     # (half x, half y)
    land_hx, land_hy = T.M2_W / 2, a + R.M2_c1
    out = []
    k = T.m2_index(x_lo)
    while True:
        x = T.m2_column(k)
        k += 1
        if x > x_hi:
            break
        if x < x_lo or x < 0 or x > width:
            continue
        j = int(y_lo // T.TRACK)
        while True:
            y = snap(j * T.TRACK)
            j += 1
            if y > y_hi:
                break
            if y < y_lo:
                continue
            inside = any((_box(x - hx, y - hy, x + hx, y + hy) - pin).is_empty() for hx, hy in encl)
            if not inside:
                continue
            land = _box(x - land_hx, y - land_hy, x + land_hx, y + land_hy)
            if not (land.sized(nm(R.Mn_b) - 1) & m2).is_empty():
                continue
            out.append(Site(x, y))
    return out


def cell_access(cell):
    """{signal pin: [Site]} for a built cell; Metal2 of the cell (straps, router columns) blocks."""
    m2 = cell.drawing.on("Metal2")
    out = {}
    for net, shapes in cell.pins.items():
        if net in T.FRAME_NETS:
            continue
        try:
            out[net] = sites([r for lay, r in shapes if lay == "Metal1"], m2, cell.width)
        except PinAccessError as e:
            raise PinAccessError(f"{cell.name} pin {net}: {e}")
    return out


def columns(site_list):
    return sorted({s.x for s in site_list})


def short_pins(cell):
    """Signal pins with sites on fewer than MIN_ACCESS_POINTS Metal2 columns."""
    return {net: columns(s) for net, s in cell_access(cell).items()
            if len(columns(s)) < T.MIN_ACCESS_POINTS}
