# ---------------------------------------------------------------------------------------------
# test_template.py: template numbers against the rules; built frame cells
# ---------------------------------------------------------------------------------------------
import re
from types import SimpleNamespace

import pytest
from conftest import CELLS

from vosum import rules
from vosum import template as T
from vosum.drawing import Rect
from vosum.rules import GRID, R
from vosum.template import snap

# pSD.c1 and pSD.d1 are not in RULES (no generator reads them); their values come from the kit's deck.
KIT = rules.read_deck_json(rules.deck_json_path())
PSD_C1, PSD_D1 = float(KIT["pSD_c1"]), float(KIT["pSD_d1"])


def um(v):
    """A length without float noise; unlike snap, it keeps half-grid values."""
    return round(v, 6)


def numbers(**over):
    """The template's numbers, some replaced."""
    t = {k: getattr(T, k) for k in dir(T) if k.isupper() and isinstance(getattr(T, k), (int, float))}
    t.update(over)
    return SimpleNamespace(**t)


def rail_space(t):
    # M1.e applies to a line wider than M1.e_w; the rails are the wide lines here
    return R.M1_b if t.RAIL_W <= R.M1_e_w else R.M1_e


# Each rule: (the template number it moves with, margin >= 0 when it holds).
CHECKS = {
    # M1.b (M1.e if the rail is wide): VSS rail edge to the VBN track edge, VDD rail to VBP
    "M1.b VSS-VBN": ("VBN_Y", lambda t: um(t.VBN_Y - t.BIAS_W / 2 - t.RAIL_W / 2) - rail_space(t)),
    "M1.b VDD-VBP": ("VBP_Y", lambda t: um(t.H - t.RAIL_W / 2 - t.VBP_Y - t.BIAS_W / 2) - rail_space(t)),
    # M1.a: bias track width
    "M1.a bias track": ("BIAS_W", lambda t: t.BIAS_W - R.M1_a),
    # Cnt.c: strip Activ around a strip Cont centred on the rail
    "Cnt.c strip": ("STRIP_ACT_HALF", lambda t: um(t.STRIP_ACT_HALF - R.Cnt_a / 2) - R.Cnt_c),
    # pSD.c1: ptap strip pSD past its Activ, across the strip and past the cell's sides
    "pSD.c1 strip": ("STRIP_PSD_HALF", lambda t: um(t.STRIP_PSD_HALF - t.STRIP_ACT_HALF) - PSD_C1),
    "pSD.c1 strip end": ("STRIP_PSD_OVER", lambda t: t.STRIP_PSD_OVER - PSD_C1),
    # pSD.d1: the PMOS band's pSD stops short of the ntap strip
    "pSD.d1 ntap strip": ("PSD_TOP", lambda t: um(t.H - t.STRIP_ACT_HALF - t.PSD_TOP) - PSD_D1),
    # NW.e: NWell around the ntap strip, above it and past the cell's sides
    "NW.e strip": ("NWELL_TOP", lambda t: um(t.NWELL_TOP - (t.H + t.STRIP_ACT_HALF)) - R.NW_e),
    "NW.e strip end": ("NWELL_X_OVER", lambda t: t.NWELL_X_OVER - R.NW_e),
    # NW.d: NWell to the NMOS Activ; NW.c: NWell around the PMOS Activ
    "NW.d NMOS": ("NACT_HI", lambda t: um(t.NWELL_Y0 - t.NACT_HI) - R.NW_d),
    "NW.c PMOS": ("PACT_LO", lambda t: um(t.PACT_LO - t.NWELL_Y0) - R.NW_c),
    # pSD.j: pSD to an NFET gate; pSD.i: pSD around a PFET gate
    "pSD.j NMOS": ("NACT_HI", lambda t: um(t.PSD_Y0 - t.NACT_HI) - R.pSD_j),
    "pSD.i PMOS": ("PACT_LO", lambda t: um(t.PACT_LO - t.PSD_Y0) - R.pSD_i),
    # M1.b: the outermost contact's Metal1 (Cnt.c in Activ, M1.c1 endcap) to the bias track
    "M1.b NMOS-VBN": ("NACT_LO", lambda t: um(t.NACT_LO + R.Cnt_c - R.M1_c1 - (t.VBN_Y + t.BIAS_W / 2)) - R.M1_b),
    "M1.b PMOS-VBP": ("PACT_HI", lambda t: um(t.VBP_Y - t.BIAS_W / 2 - (t.PACT_HI - R.Cnt_c + R.M1_c1)) - R.M1_b),
    # M1.b: Via1 landing pads to the rails; V1.c / V1.c1: the pad around its Via1
    "M1.b VBN pad-VSS": ("VBN_PAD_Y0", lambda t: um(t.VBN_PAD_Y0 - t.RAIL_W / 2) - R.M1_b),
    "M1.b VBP pad-VDD": ("VBP_PAD_Y1", lambda t: um(t.H - t.RAIL_W / 2 - t.VBP_PAD_Y1) - R.M1_b),
    "V1.c pad": ("V1_PAD_H", lambda t: um((t.V1_PAD_H - R.V1_a) / 2) - R.V1_c),
    "V1.c1 pad": ("V1_PAD_W", lambda t: um((t.V1_PAD_W - R.V1_a) / 2) - R.V1_c1),
}


@pytest.mark.parametrize("rule", sorted(CHECKS))
def test_rule_holds(rule):
    _, margin = CHECKS[rule]
    assert um(margin(numbers())) >= 0, f"{rule}: margin {margin(numbers())}"


def _moved(rule, by):
    """The template with the rule's number moved so that its margin is `by`."""
    name, margin = CHECKS[rule]
    t = numbers()
    slope = (margin(numbers(**{name: getattr(t, name) + GRID})) - margin(t)) / GRID
    assert abs(slope) > 0.1, f"{rule} does not move with {name}"
    return numbers(**{name: getattr(t, name) + (by - margin(t)) / slope})


@pytest.mark.parametrize("rule", sorted(CHECKS))
def test_rule_at_limit_and_just_past(rule):
    _, margin = CHECKS[rule]
    assert um(margin(_moved(rule, 0.0))) == 0
    assert um(margin(_moved(rule, -GRID))) < 0


def test_wide_rail_needs_m1e():
    # a rail one grid step over M1.e_w (each side) takes M1.e, not M1.b, to the bias track
    at, past = numbers(RAIL_W=R.M1_e_w), numbers(RAIL_W=snap(R.M1_e_w + 2 * GRID))
    assert T.RAIL_W <= R.M1_e_w
    assert rail_space(at) == R.M1_b and rail_space(past) == R.M1_e
    assert CHECKS["M1.b VSS-VBN"][1](past) < 0


def test_psd_top_just_under_ntap_strip():
    # the PMOS band's pSD ends pSD.d1 short of the ntap strip, so PMOS sources butt into it
    assert snap(T.H - T.STRIP_ACT_HALF - T.PSD_TOP) == PSD_D1


@pytest.mark.parametrize("name", sorted(vars(numbers())))
def test_template_number_on_grid(name):
    v = getattr(numbers(), name)
    assert abs(v / GRID - round(v / GRID)) < 1e-6, f"{name} = {v} is off the 5 nm grid"


# -- M1.c1 over the built BIAS ------------------------------------------------------------------

def endcap_ok(cont, metals, endcap=R.M1_c1):
    """M1.c1: some one Metal1 rectangle holds the Cont and runs endcap past it on both sides of
    at least one axis."""
    for m in metals:
        if not (m.x0 <= cont.x0 and cont.x1 <= m.x1 and m.y0 <= cont.y0 and cont.y1 <= m.y1):
            continue
        if min(um(cont.x0 - m.x0), um(m.x1 - cont.x1)) >= endcap:
            return True
        if min(um(cont.y0 - m.y0), um(m.y1 - cont.y1)) >= endcap:
            return True
    return False


def test_endcap_check_itself():
    c = Rect.of(0, 0, R.Cnt_a, R.Cnt_a)
    e, short = R.M1_c1, snap(R.M1_c1 - GRID)
    assert endcap_ok(c, [Rect.of(-e, 0, R.Cnt_a + e, R.Cnt_a)])          # along x
    assert endcap_ok(c, [Rect.of(0, -e, R.Cnt_a, R.Cnt_a + e)])          # along y
    # one side short, in both orders and on both axes
    assert not endcap_ok(c, [Rect.of(-e, 0, R.Cnt_a + short, R.Cnt_a)])
    assert not endcap_ok(c, [Rect.of(-short, 0, R.Cnt_a + e, R.Cnt_a)])
    assert not endcap_ok(c, [Rect.of(0, -e, R.Cnt_a, R.Cnt_a + short)])
    assert not endcap_ok(c, [Rect.of(0, -short, R.Cnt_a, R.Cnt_a + e)])
    # two rectangles that together cover it are not one that holds it
    assert not endcap_ok(c, [Rect.of(-e, 0, R.Cnt_a / 2, R.Cnt_a), Rect.of(R.Cnt_a / 2, 0, R.Cnt_a + e, R.Cnt_a)])


def test_bias_contacts_have_endcap(built):
    # every Cont of BIAS (S/D and strips on Activ; gate contacts too)
    d = built["BIAS"].drawing
    conts, metals = d.on("Cont"), d.on("Metal1")
    assert conts
    assert [c for c in conts if not endcap_ok(c, metals)] == []


# -- built cells --------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_cell_drawn_on_grid(off_grid, name):
    # coordinates as the generator asked for them, before Rect.of snapped them
    assert off_grid[name] == []


@pytest.mark.parametrize("name", CELLS)
def test_labels_on_their_shapes(built, name):
    # a label snapped to the grid still lies on a pin shape of its layer
    d = built[name].drawing
    loose = [lb for lb in d.labels
             if not any(r.x0 <= lb.x <= r.x1 and r.y0 <= lb.y <= r.y1
                        for r in d.on(lb.layer.replace("_text", "_pin")))]
    assert loose == []


@pytest.mark.parametrize("name", CELLS)
def test_boundary_is_lef_size(built, root, name):
    cell = built[name]
    text = (root / "cells" / name / f"{name}.lef").read_text()
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    assert len(sizes) == 1, f"{name}.lef: expected one SIZE line, found {sizes}"
    w, h = (float(v) for v in sizes[0])
    assert (w, h) == (cell.width, T.H)
    assert cell.drawing.on("prBoundary") == [Rect.of(0, 0, w, h)]
    assert cell.width == snap(cell.sites * T.SITE_W)
