# ---------------------------------------------------------------------------------------------
# test_devices.py: device primitives: limits, geometry, kit DRC
# ---------------------------------------------------------------------------------------------
import math
import subprocess

import pytest

from vosum.devices import CONT_ACT, MAX_L, MAX_W, DeviceError, Mos, check_size, implants, mos, tap
from vosum.drawing import Drawing, Rect
from vosum.rules import GRID, R
from vosum.template import snap

from kitdrc import deck_command, report


def _cats(rep):
    names, found = rep
    return names, [cat for cat, _ in found]

KINDS = ("nmos", "pmos")
TAPS = ("ntap1", "ptap1")
# one tap size for the geometry and DRC cases: a side of exactly 0.30 is a listed miss (misses.py)
TAP_W, TAP_H = 1.00, 0.48
DECK_TIMEOUT = 600   # s; a deck run past it is a failure


# -- size limits -------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_minimum_builds(kind):
    m = mos(kind, R.Act_a, R.Gat_a)   # Act.a, Gat.a
    assert (m.w, m.l, m.nf) == (R.Act_a, R.Gat_a, 1)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w, l, rule", [
    (snap(R.Act_a - GRID), R.Gat_a, "Act.a"),
    (R.Act_a, snap(R.Gat_a - GRID), "Gat.a"),
])
def test_under_minimum_refused(kind, w, l, rule):
    with pytest.raises(DeviceError, match=rule):
        mos(kind, w, l)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w, l, which", [(0.152, R.Gat_a, "W"), (R.Act_a, 0.132, "L")])
def test_off_grid_refused(kind, w, l, which):
    with pytest.raises(DeviceError, match=f"{which}=.*grid"):
        mos(kind, w, l)


@pytest.mark.parametrize("kind", KINDS)
def test_over_maximum_refused(kind):
    check_size(kind, MAX_W, MAX_L)
    with pytest.raises(DeviceError, match="W="):
        check_size(kind, snap(MAX_W + GRID), R.Gat_a)
    with pytest.raises(DeviceError, match="L="):
        check_size(kind, R.Act_a, snap(MAX_L + GRID))


@pytest.mark.parametrize("nf", [0, -1, 1.5])
def test_bad_finger_count_refused(nf):
    with pytest.raises(DeviceError, match="nf"):
        mos("nmos", 0.30, R.Gat_a, nf=nf)


def test_unknown_kind_refused():
    with pytest.raises(DeviceError, match="nfet"):
        check_size("nfet", 0.30, R.Gat_a)
    with pytest.raises(DeviceError, match="ptap1"):
        mos("ptap1", 0.30, R.Gat_a)
    with pytest.raises(DeviceError, match="nmos"):
        tap("nmos", TAP_W, TAP_H)


@pytest.mark.parametrize("kind", TAPS)
@pytest.mark.parametrize("w, h", [(snap(CONT_ACT - GRID), TAP_W), (TAP_W, snap(CONT_ACT - GRID))])
def test_tap_too_small_refused(kind, w, h):
    # one contact needs Cont + 2 x Cnt.c of Activ; the short side may be either
    with pytest.raises(DeviceError, match="contact"):
        tap(kind, w, h)


@pytest.mark.parametrize("kind", TAPS)
@pytest.mark.parametrize("w, h", [(snap(CONT_ACT), TAP_W), (TAP_W, snap(CONT_ACT))])
def test_tap_at_contact_size_builds(kind, w, h):
    assert tap(kind, w, h).activ == Rect.of(0, 0, w, h)


# -- geometry ------------------------------------------------------------------------------------

GEOMETRY = [(k, w, l, nf) for k in KINDS for w in (0.15, 0.295, 0.30, 0.74) for l in (R.Gat_a, 0.70)
            for nf in (1, 2)]


@pytest.mark.parametrize("kind, w, l, nf", GEOMETRY)
def test_channel_width_is_w(kind, w, l, nf):
    # the Activ under each gate spans exactly W, a dogbone (W < 0.30) included
    m = mos(kind, w, l, nf)
    assert m.channel.h == w
    for g in m.gates:
        under = [a for a in m.drawing.on("Activ") if a.x0 < g.x1 and g.x0 < a.x1]
        assert under
        assert snap(max(a.y1 for a in under) - min(a.y0 for a in under)) == w


@pytest.mark.parametrize("kind, w, l, nf", GEOMETRY)
def test_gate_poly_width_is_l(kind, w, l, nf):
    m = mos(kind, w, l, nf)
    c = m.channel
    crossing = [p for p in m.drawing.on("GatPoly") if p.y0 < c.y1 and c.y0 < p.y1]
    assert len(crossing) == nf
    assert all(p.w == l for p in crossing)
    # Gat.c: each finger runs past the channel on both ends
    assert all(p.y0 <= snap(c.y0 - R.Gat_c) and p.y1 >= snap(c.y1 + R.Gat_c) for p in crossing)


def test_dogbone_keeps_w():
    # W under one contact's Activ widens the diffusion at the contacts only
    m = mos("nmos", 0.15, R.Gat_a)
    assert any(a.h == snap(CONT_ACT) for a in m.drawing.on("Activ"))
    assert m.channel.h == 0.15


def _inside(a, b, margin):
    return (snap(a.x0 - b.x0) >= margin and snap(b.x1 - a.x1) >= margin
            and snap(a.y0 - b.y0) >= margin and snap(b.y1 - a.y1) >= margin)


@pytest.mark.parametrize("kind", KINDS)
def test_mos_contacts_over_widths(kind):
    # every W from Act.a to 1 um: Cont is Cnt.a square, Cnt.c inside Activ or Cnt.d inside GatPoly
    for i in range(round(R.Act_a / GRID), round(1.0 / GRID) + 1):
        m = mos(kind, snap(i * GRID), R.Gat_a)
        for c in m.drawing.on("Cont"):
            assert (c.w, c.h) == (R.Cnt_a, R.Cnt_a)
            assert (any(_inside(c, a, R.Cnt_c) for a in m.drawing.on("Activ"))
                    or any(_inside(c, p, R.Cnt_d) for p in m.drawing.on("GatPoly"))), (m.w, c)
        assert m.terms["S"] and m.terms["D"] and m.terms["G"]


@pytest.mark.parametrize("kind", TAPS)
def test_tap_contacts(kind):
    t = tap(kind, TAP_W, TAP_H)
    conts = t.drawing.on("Cont")
    assert conts
    for c in conts:
        assert (c.w, c.h) == (R.Cnt_a, R.Cnt_a)               # Cnt.a
        assert _inside(c, t.activ, R.Cnt_c)                    # Cnt.c
        assert _inside(c, t.metal, 0) and (snap(c.x0 - t.metal.x0) >= R.M1_c1
                                           or snap(c.y0 - t.metal.y0) >= R.M1_c1)   # M1.c1


def test_implants():
    # pmos: pSD and NWell; nmos: neither; ptap1: pSD; ntap1: NWell
    assert {l for l, _ in implants(mos("pmos", 0.30, R.Gat_a)).rects} == {"pSD", "NWell"}
    assert implants(mos("nmos", 0.30, R.Gat_a)).rects == []
    assert {l for l, _ in implants(tap("ptap1", TAP_W, TAP_H)).rects} == {"pSD"}
    assert {l for l, _ in implants(tap("ntap1", TAP_W, TAP_H)).rects} == {"NWell"}


# -- the kit's DRC deck --------------------------------------------------------------------------

def _ceil_grid(v):
    return snap(math.ceil(v / GRID - 1e-6) * GRID)


def _m1_to_area(dev):
    """Metal1 of each terminal lengthened to M1.d (0.09 um2), away from the device: alone, a
    terminal is one contact's Metal1, which a cell always extends with its wiring."""
    d = Drawing()
    if isinstance(dev, Mos):
        sd = -1 if dev.kind == "nmos" else 1          # S/D away from the gate head
        shapes = [(r, -sd if t == "G" else sd) for t, rs in dev.terms.items() for r in rs]
    else:
        shapes = [(dev.metal, 1)]
    for r, up in shapes:
        if snap(r.w * r.h) >= R.M1_d:
            continue
        ext = _ceil_grid(R.M1_d / r.w)
        if up > 0:
            d.box("Metal1", r.x0, r.y0, r.x1, r.y0 + ext)
        else:
            d.box("Metal1", r.x0, r.y1 - ext, r.x1, r.y1)
    return d


def _alone(dev):
    d = Drawing()
    d.extend(dev.drawing)
    d.extend(implants(dev))
    d.extend(_m1_to_area(dev))
    return d


def _activ_box(d):
    acts = d.on("Activ")
    return Rect.of(min(r.x0 for r in acts), min(r.y0 for r in acts),
                   max(r.x1 for r in acts), max(r.y1 for r in acts))


# a tie beside a MOS: pSD.i of the pmos's pSD, then pSD.d to the ntap1 (the wells merge: < NW.c + NW.e)
TIE_GAP = snap(max(R.pSD_i, R.pSD_c) + R.pSD_d)


def _row(devs, space):
    """MOS side by side with Activ space between them, then a tie: LU.a / LU.b want every
    device within 20 um of a tie in its own well, as every cell's tie strips give it."""
    d, x = Drawing(), 0.0
    for dev in devs:
        b = _activ_box(dev.drawing)
        d.extend(_alone(dev), x - b.x0, 0)
        x = snap(x + b.w + space)
    t = tap("ntap1" if devs[0].kind == "pmos" else "ptap1", TAP_W, TAP_H)
    d.extend(_alone(t), snap(x - space + TIE_GAP), -TAP_H / 2)
    return d


PITCH = 5.0   # um between test blocks, so no two interact (>= 3 um apart)


def _clean_layout():
    d, y = Drawing(), 0.0
    blocks = [_row([mos("nmos", 0.15, 0.13)], R.Act_b), _row([mos("nmos", 0.74, 0.13, 2)], R.Act_b),
              _row([mos("pmos", 0.15, 0.70)], R.Act_b), _row([mos("pmos", 0.60, 0.13)], R.Act_b),
              _alone(tap("ntap1", TAP_W, TAP_H)), _alone(tap("ptap1", TAP_W, TAP_H))]
    # rows of three at the minimum Activ space (Act.b)
    blocks += [_row([mos(k, 0.15, 0.13) for _ in range(3)], R.Act_b) for k in KINDS]
    for b in blocks:
        d.extend(b, 0, y)
        y = snap(y + PITCH)
    return d


def _past_layout():
    # the same row of three, one grid step under Act.b: the deck must see it
    return _row([mos("nmos", 0.15, 0.13) for _ in range(3)], snap(R.Act_b - GRID))


@pytest.fixture(scope="module")
def deck_runs(tmp_path_factory):
    """Both layouts through the kit's deck at once; (exit code, rule names, violations) each."""
    base = tmp_path_factory.mktemp("drc")
    jobs = {}
    for top, layout in (("PRIMS", _clean_layout()), ("PRIMS_PAST", _past_layout())):
        gds, run_dir = base / f"{top}.gds", base / top
        layout.to_gds(top, gds)
        run_dir.mkdir()
        log = open(run_dir / "run_drc.out", "w")
        jobs[top] = (subprocess.Popen(deck_command(gds, run_dir, top), stdout=log,
                                      stderr=subprocess.STDOUT), run_dir, log)
    out = {}
    try:
        for top, (p, run_dir, log) in jobs.items():
            try:
                rc = p.wait(timeout=DECK_TIMEOUT)
            except subprocess.TimeoutExpired:
                pytest.fail(f"{top}: the kit's deck ran past {DECK_TIMEOUT} s")
            out[top] = (rc, run_dir)
    finally:
        for p, _, log in jobs.values():
            if p.poll() is None:
                p.kill()
                p.wait()
            log.close()
    return {top: (rc, *_cats(report(run_dir, top)), run_dir) for top, (rc, run_dir) in out.items()}


def test_primitives_clean_in_kit_deck(deck_runs):
    rc, names, found, run_dir = deck_runs["PRIMS"]
    # the deck judged the rules these shapes can break
    assert {"Act.b", "Act.d", "Cnt.c", "Gat.a", "M1.a", "M1.d", "pSD.k", "NW.c", "LU.a", "LU.b"} <= names
    assert found == [], f"violations {sorted(set(found))}; see {run_dir}"
    assert rc == 0, f"run_drc.py exit {rc}; see {run_dir / 'run_drc.out'}"


def test_row_past_act_b_is_seen(deck_runs):
    rc, _, found, run_dir = deck_runs["PRIMS_PAST"]
    assert set(found) == {"Act.b"}, f"expected only Act.b, found {sorted(set(found))}; see {run_dir}"
    assert rc != 0
