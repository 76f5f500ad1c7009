# ---------------------------------------------------------------------------------------------
# test_router.py: channel router on the cases and small channels
# ---------------------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from vosum import cases
from vosum import template as T
from vosum.cases import CaseError, channel, load, run
from vosum.connectivity import check_cell
from vosum.router import PAD_HEIGHT, POLY_PAD, Channel, RouteError, Terminal, density, route
from vosum.rules import GRID, R
from vosum.template import snap

ROOT = Path(__file__).resolve().parent.parent
CASE_FILES = cases.all_cases()
M1_PITCH = snap(R.M1_a + R.M1_b)              # 0.34: same-side S/D terminals of different nets
GATE_PITCH = snap(POLY_PAD + R.Gat_b)         # 0.48: same-side gates, Gat.a wide (pads keep Gat.b)


def by_name(name):
    return load(cases.CASES / f"{name}.json")


PITCH = by_name("staircase")["pitch"]         # the loader's default column pitch (staircase sets none)


def case(top, bottom, tracks, **more):
    """A case as load() gives it, from rows."""
    return dict({"name": "t", "top": top, "bottom": bottom, "tracks": tracks, "pitch": PITCH,
                 "expect": "route"}, **more)


def drawn(d):
    return sorted((lay, r.x0, r.y0, r.x1, r.y1) for lay, r in d.rects)


# -- every case ------------------------------------------------------------------------------

def test_cases_exist():
    assert CASE_FILES, f"{cases.CASES}: no case files"


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda p: p.stem)
def test_case(path):
    c = load(path)
    row, d = run(c)
    misses = cases.misses()
    if c["expect"] == "error":
        assert row["result"] == "error", f"{c['name']} should raise RouteError but routed: {row}"
        with pytest.raises(RouteError):
            route(channel(c))
        assert c["name"] not in misses, f"{c['name']} expects an error; MISSES lists routing misses only"
        return
    if c["name"] in misses:
        assert row["result"] == "error", (f"{c['name']} routes now ({row}): take it off tests/cases/MISSES")
        return
    assert row["result"] == "route", f"{c['name']}: {row.get('error')}"
    assert d is not None
    assert (row["opens"], row["shorts"]) == ([], []), f"{c['name']}: opens {row['opens']}, shorts {row['shorts']}"


def test_error_case_exists():
    assert any(load(p)["expect"] == "error" for p in CASE_FILES), "no case expects an error"


def test_misses_file():
    path = cases.CASES / "MISSES"
    assert path.exists(), f"{path}: missing (list no case rather than delete it)"
    names = {p.stem for p in CASE_FILES}
    for name, why in cases.misses().items():
        assert name in names, f"MISSES lists {name}, which has no case file"
        assert why, f"MISSES lists {name} with no reason"
        assert by_name(name)["expect"] == "route", f"MISSES lists {name}, which expects an error"


# -- determinism -----------------------------------------------------------------------------

def _routed():
    out = {}
    for p in CASE_FILES:
        c = load(p)
        try:
            out[c["name"]] = route(channel(c))
        except RouteError:
            pass
    return out


def test_same_drawing_twice():
    a, b = _routed(), _routed()
    assert a.keys() == b.keys() and a
    for name in a:
        assert drawn(a[name].drawing) == drawn(b[name].drawing), name


def test_same_drawing_any_terminal_order():
    for name, res in _routed().items():
        ch = channel(by_name(name))
        ch.terminals = list(reversed(ch.terminals))
        assert drawn(route(ch).drawing) == drawn(res.drawing), name


SNIPPET = """
import json
from vosum import cases
from vosum.router import RouteError, route
out = {}
for p in cases.all_cases():
    try:
        res = route(cases.channel(cases.load(p)))
    except RouteError:
        continue
    out[p.stem] = sorted([l, r.x0, r.y0, r.x1, r.y1] for l, r in res.drawing.rects)
print(json.dumps(out))
"""


def test_same_drawing_across_hash_seeds():
    # sets of terminals and subnets must never decide an order: string hashes differ per process
    runs = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed)
        p = subprocess.run([sys.executable, "-c", SNIPPET], cwd=ROOT, env=env, capture_output=True,
                           text=True, timeout=120)
        assert p.returncode == 0, p.stderr
        runs.append(json.loads(p.stdout))
    assert runs[0] and runs[0] == runs[1]
    here = {name: [list(t) for t in drawn(res.drawing)] for name, res in _routed().items()}
    assert runs[0] == here


# -- track bound and density -----------------------------------------------------------------

@pytest.mark.parametrize("path", CASE_FILES, ids=lambda p: p.stem)
def test_track_bound(path):
    c = load(path)
    ch = channel(c)
    try:
        res = route(ch)
    except RouteError:
        return                     # an error case, or a listed miss (test_case judges both)
    assert len(ch.tracks) == c["tracks"]
    assert all(0 <= s.track < c["tracks"] for s in res.subnets)
    assert res.density <= res.tracks_used <= c["tracks"], (res.density, res.tracks_used, c["tracks"])
    # every trunk (Metal1 M1.a high) sits on one of the channel's tracks
    trunks = {r.cy for r in res.drawing.on("Metal1") if r.h == R.M1_a}
    assert trunks <= set(ch.tracks), sorted(trunks - set(ch.tracks))


def test_over_bound_names_nets():
    c = by_name("over_bound")
    assert c["expect"] == "error"
    with pytest.raises(RouteError) as e:
        route(channel(c))
    msg = str(e.value)
    nets = {t.net for t in channel(c).terminals}
    named = {n for n in nets if f"'{n}'" in msg}
    assert msg.startswith("over_bound:") and named, f"no net named in {msg!r}"


def test_over_bound_routes_at_density():
    # just past the bound: the same channel with density (4) tracks routes
    c = by_name("over_bound")
    c.update(tracks=density(channel(c).terminals), expect="route")
    row, _ = run(c)
    assert row["result"] == "route" and (row["opens"], row["shorts"]) == ([], [])


def test_density_staircase():
    # columns x0, x1, x2: a spans x0..x1, b spans x1..x2; column x1 holds a and b -> 2
    c = by_name("staircase")
    assert density(channel(c).terminals) == 2
    assert run(c)[0]["density"] == 2


def test_density_vcg_chain():
    # top a b c -, bottom b c d a: a spans columns 0..3, b 0..1, c 1..2; d has one terminal and
    # no span. Column 0: a, b; column 1: a, b, c; column 2: a, c; column 3: a -> 3 (column 1)
    c = by_name("vcg_chain")
    assert density(channel(c).terminals) == 3
    assert run(c)[0]["density"] == 3


def _spans(pairs, side_of=lambda i: "top" if i % 2 == 0 else "bottom"):
    return [Terminal(net, x, side_of(i)) for net, xs in pairs for i, x in enumerate(xs)]


def test_density_densest_column_either_end():
    # left: a 0..2, b 0..1, c 1..2 (3 at x=1); right: d 3..5, e 4..5 (2 at x=4 and 5)
    left = [("a", (0, 2)), ("b", (0, 1)), ("c", (1, 2)), ("d", (3, 5)), ("e", (4, 5))]
    mirror = [(n, tuple(5 - x for x in xs)) for n, xs in left]
    assert density(_spans(left)) == 3
    assert density(_spans(mirror)) == 3
    # a net of one terminal has no span
    assert density(_spans(left) + [Terminal("z", 1, "top")]) == 3


# -- Channel.check ---------------------------------------------------------------------------

Y0 = 1.0
FIRST = snap(Y0 + PAD_HEIGHT / 2 + R.M1_b)        # the lowest track that keeps M1.b to the bottom ends


def chan(terms, tracks=None, y_bottom=Y0, y_top=None):
    tracks = tracks or [snap(FIRST + k * T.TRACK) for k in range(3)]
    y_top = y_top if y_top is not None else snap(tracks[-1] + PAD_HEIGHT / 2 + R.M1_b)
    return Channel("chk", terms, y_bottom, y_top, tracks)


PAIR = [Terminal("a", 1.0, "top"), Terminal("a", 2.0, "bottom")]


def test_check_accepts_template_channel():
    chan(PAIR).check()


def test_check_tracks_ascending():
    with pytest.raises(RouteError, match="ascending"):
        chan(PAIR, tracks=[snap(FIRST + T.TRACK), FIRST]).check()
    with pytest.raises(RouteError, match="no track"):
        Channel("chk", PAIR, Y0, 3.0, []).check()


def test_check_track_spacing():
    # a Via1 landing (PAD_HEIGHT) on each of two tracks keeps M1.b: exactly at it passes, a grid step under fails
    at = snap(PAD_HEIGHT + R.M1_b)
    chan(PAIR, tracks=[FIRST, snap(FIRST + at)]).check()
    with pytest.raises(RouteError, match="closer"):
        chan(PAIR, tracks=[FIRST, snap(FIRST + at - GRID)]).check()


def test_check_edge_tracks():
    tracks = [FIRST, snap(FIRST + T.TRACK)]
    top = snap(tracks[-1] + PAD_HEIGHT / 2 + R.M1_b)
    chan(PAIR, tracks, y_bottom=Y0, y_top=top).check()
    with pytest.raises(RouteError, match="edge tracks"):
        chan(PAIR, tracks, y_bottom=snap(Y0 + GRID), y_top=top).check()
    with pytest.raises(RouteError, match="edge tracks"):
        chan(PAIR, tracks, y_bottom=Y0, y_top=snap(top - GRID)).check()


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_check_m1_pitch(side):
    assert M1_PITCH == 0.34
    ok = [Terminal("a", 1.0, side), Terminal("b", snap(1.0 + M1_PITCH), side)]
    chan(ok + PAIR).check()
    # 0.335: just under; in both orders of the nets
    for n1, n2 in (("a", "b"), ("b", "a")):
        near = [Terminal(n1, 1.0, side), Terminal(n2, snap(1.0 + M1_PITCH - GRID), side)]
        with pytest.raises(RouteError, match="closer than"):
            chan(near + PAIR).check()
    # one net's columns may sit closer: they merge
    chan([Terminal("a", 1.0, side), Terminal("a", snap(1.0 + M1_PITCH - GRID), side)]).check()


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_check_gate_pitch(side):
    g = lambda net, x, w=R.Gat_a: Terminal(net, x, side, "poly", w)
    chan([g("a", 1.0), g("b", snap(1.0 + GATE_PITCH))]).check()
    with pytest.raises(RouteError, match="closer than"):
        chan([g("a", 1.0), g("b", snap(1.0 + GATE_PITCH - GRID))]).check()
    # a gate wider than the pad widens the pitch, on either side of the pair
    wide = 0.50
    pitch = snap((wide + POLY_PAD) / 2 + R.Gat_b)
    chan([g("a", 1.0, wide), g("b", snap(1.0 + pitch))]).check()
    chan([g("a", 1.0), g("b", snap(1.0 + pitch), wide)]).check()
    with pytest.raises(RouteError, match="closer than"):
        chan([g("a", 1.0, wide), g("b", snap(1.0 + pitch - GRID))]).check()
    with pytest.raises(RouteError, match="closer than"):
        chan([g("a", 1.0), g("b", snap(1.0 + pitch - GRID), wide)]).check()


@pytest.mark.parametrize("bad, says", [
    (Terminal("a", 1.0, "left"), "'left'"),
    (Terminal("a", 1.0, "top", "metal3"), "'metal3'"),
])
def test_check_unknown_side_or_kind(bad, says):
    with pytest.raises(RouteError, match=says):
        chan(PAIR + [bad]).check()


# -- gate columns ----------------------------------------------------------------------------

def _gap_in_column(res, top_net, bottom_net):
    tr = lambda net: [s.track for s in res.subnets if s.net == net and s.stub_of is None]
    return min(tr(top_net)) - max(tr(bottom_net))


@pytest.mark.parametrize("top, bottom", [
    (["g:p", None, "p"], ["g:q", None, "q"]),          # gate column on the left
    (["p", None, "g:p"], ["q", None, "g:q"]),          # on the right
    (["g:q", None, "q"], ["g:p", None, "p"]),          # nets the other way round
])
def test_gate_column_two_tracks(top, bottom):
    # one track apart, the pads (POLY_PAD high) would leave less than Gat.b between them
    assert snap(T.TRACK - POLY_PAD) < R.Gat_b <= snap(2 * T.TRACK - POLY_PAD)
    c = case(top, bottom, 3)
    res = route(channel(c))
    up = next(n[2:] for n in top if n and n.startswith("g:"))
    down = next(n[2:] for n in bottom if n and n.startswith("g:"))
    assert _gap_in_column(res, up, down) >= 2
    row, _ = run(c)
    assert (row["opens"], row["shorts"]) == ([], [])
    # just past: two tracks cannot hold them
    with pytest.raises(RouteError):
        route(channel(case(top, bottom, 2)))


@pytest.mark.parametrize("dx, apart", [(0.0, 2), (snap(GATE_PITCH - GRID), 2), (GATE_PITCH, 1)])
def test_gate_pair_offset(dx, apart):
    # a bottom gate under a top one within the gate pitch is held two tracks down; at the pitch, one
    c = {"name": "t", "tracks": 2 if apart == 1 else 3, "pitch": PITCH, "expect": "route",
         "terminals": [{"net": "p", "x": 1.0, "side": "top", "kind": "poly"},
                       {"net": "p", "x": 2.5, "side": "top"},
                       {"net": "q", "x": snap(1.0 + dx), "side": "bottom", "kind": "poly"},
                       {"net": "q", "x": 2.5, "side": "bottom"}]}
    res = route(channel(c))
    assert _gap_in_column(res, "p", "q") >= apart
    row, _ = run(c)
    assert (row["opens"], row["shorts"]) == ([], [])
    if apart == 2:
        with pytest.raises(RouteError):
            route(channel(dict(c, tracks=2)))


# -- Metal2 ----------------------------------------------------------------------------------

@pytest.mark.parametrize("path", CASE_FILES, ids=lambda p: p.stem)
def test_metal2_on_grid(path):
    ch = channel(load(path))
    try:
        res = route(ch)
    except RouteError:
        return
    for r in res.drawing.on("Metal2"):
        assert T.on_m2_grid(r.cx) and r.w == T.M2_W, f"Metal2 {r} off the grid"
        assert all(abs(r.cx - b) > 1e-6 for b in ch.m2_blocked), f"Metal2 {r} on a blocked column"
    for x in res.m2.values():
        assert T.on_m2_grid(x)


def _cycle_case(xs, tracks=4, **more):
    """a > b at x_end (a's top branch over b's bottom one); b > a at x_b (b's top branch over
    a's trunk, which runs from a's bottom branch at x_ab to x_end)."""
    x_ab, x_b, x_end = xs
    return dict({"name": "t", "tracks": tracks, "pitch": PITCH, "expect": "route",
                 "terminals": [{"net": "a", "x": x_ab, "side": "bottom"}, {"net": "b", "x": x_b, "side": "top"},
                               {"net": "a", "x": x_end, "side": "top"}, {"net": "b", "x": x_end, "side": "bottom"}]},
                **more)


COLS = tuple(snap(cases.X0 + i * PITCH) for i in (0, 1, 3))      # x 0.48, 0.99, 2.01
AXIS = T.m2_column(2.5)                        # x 1.44, between two grid columns
MIRROR = tuple(snap(2 * AXIS - x) for x in COLS)                   # x 2.40, 1.89, 0.87


# b's top branch goes to Metal2 on the nearest grid column, which lies inside b's span: to its
# right (x 0.99 -> 1.20) or, mirrored, to its left (x 1.89 -> 1.68)
@pytest.mark.parametrize("xs", [COLS, MIRROR], ids=["right", "left"])
def test_metal2_avoids_blocked_column(xs):
    c = _cycle_case(xs)
    ch = channel(c)
    t = next(t for t in ch.terminals if t.net == "b" and t.side == "top")
    near = min((col for col in (T.m2_column(k) for k in range(10))
                if min(xs[1:]) <= col <= max(xs[1:])), key=lambda x: abs(x - t.x))
    free = route(ch)
    assert free.m2.get(t) == near, f"precondition: b's branch on {near}, got {free.m2}"
    c["m2_blocked"] = [near]
    ch = channel(c)
    assert ch.m2_blocked == (near,)
    res = route(ch)
    assert res.m2 and near not in res.m2.values()
    for r in res.drawing.on("Metal2"):
        assert abs(r.cx - near) > 1e-6 and T.on_m2_grid(r.cx)
    row, _ = run(c)
    assert row["result"] == "route" and (row["opens"], row["shorts"]) == ([], [])


def test_metal2_every_column_blocked():
    # the same channel with every column near it blocked must raise, naming the net
    c = _cycle_case(COLS, m2_blocked=[T.m2_column(k) for k in range(-3, 12)])
    with pytest.raises(RouteError, match=r"no free Metal2 column for (net|any of nets) .*\b[ab]\b"):
        route(channel(c))


# -- garbled case files ----------------------------------------------------------------------

GOOD = {"top": ["a", None], "bottom": [None, "a"], "tracks": 2}

GARBLED = {
    "bad_json": '{"top": ["a"], "bottom": [',
    "no_tracks": json.dumps({"top": ["a", None], "bottom": [None, "a"]}),
    "no_top": json.dumps({"bottom": [None, "a"], "tracks": 2}),
    "rows_differ": json.dumps({"top": ["a", None, None], "bottom": [None, "a"], "tracks": 2}),
    "bad_expect": json.dumps(dict(GOOD, expect="maybe")),
    "terminal_no_x": json.dumps({"terminals": [{"net": "a", "side": "top"}], "tracks": 2}),
    "not_an_object": "5",
    "tracks_zero": json.dumps(dict(GOOD, tracks=0)),
    "tracks_text": json.dumps(dict(GOOD, tracks="2")),
    "row_entry_number": json.dumps(dict(GOOD, top=[1, None])),
}

def _case_error(path):
    """True when loading the file (and making its channel) stops with a CaseError naming it."""
    try:
        channel(load(path))
    except CaseError as e:
        assert str(path) in str(e), f"CaseError without the file's name: {e}"
        return True
    except Exception:
        return False
    return False


def test_missing_case_file(tmp_path):
    path = tmp_path / "nope.json"
    with pytest.raises(CaseError, match="missing") as e:
        load(path)
    assert str(path) in str(e.value)


def test_good_case_file_loads(tmp_path):
    path = tmp_path / "good.json"
    path.write_text(json.dumps(GOOD))
    assert run(load(path))[0]["result"] == "route"


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_case_file(tmp_path, name):
    path = tmp_path / f"{name}.json"
    path.write_text(GARBLED[name])
    assert _case_error(path), f"{name}: no CaseError naming {path}"


# -- BIAS ------------------------------------------------------------------------------------

def test_bias_channel(built):
    c = built["BIAS"]
    res = c.channel
    assert res.m2 == {} and res.drawing.on("Metal2") == [] and res.m2_length == 0
    assert res.tracks_used <= len(res.channel.tracks)
    assert check_cell(c) == ([], [])


def test_span_counts_empty_tracks_between():
    # gate_column's trunks sit on its lowest and highest track: its span is 3, and a channel
    # of 2 tracks does not hold it
    c = by_name("gate_column")
    assert route(channel(c)).tracks_used == 3
    with pytest.raises(RouteError):
        route(channel(dict(c, tracks=2)))
