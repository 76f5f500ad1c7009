# ---------------------------------------------------------------------------------------------
# router.py: left-edge channel router with doglegs and Metal2 escapes
# ---------------------------------------------------------------------------------------------
# A gate terminal comes into the channel in GatPoly, which passes under every trunk, and meets
# its trunk with a Cont on a poly pad; so only source/drain branches constrain the tracks.
# Branches and trunks are both Metal1, so at a top terminal's column every other net's Metal1
# lies below the terminal's own trunks, and at a bottom terminal's column above them. A cycle
# of these constraints is broken by taking one terminal's branch to a Metal2 grid column
# through a Via1 on a stub of its own.
from collections import defaultdict
from dataclasses import dataclass, field

import networkx as nx

from vosum import template as T
from vosum.drawing import Drawing
from vosum.rules import R

WIRE = R.M1_a                # trunk and branch width
SPACE = R.M1_b               # Metal1 spacing
PAD_WIDTH = T.V1_PAD_W       # Via1 landing along a track
PAD_HEIGHT = T.V1_PAD_H
METAL2_WIDTH = T.M2_W
SIDES = ("top", "bottom")


class RouteError(Exception):
    def __init__(self, message, nets=()):
        super().__init__(message)
        self.nets = tuple(nets)     # the nets still in conflict, where the router names them


KINDS = ("m1", "poly")
POLY_PAD = R.Cnt_a + 2 * R.Cnt_d        # GatPoly square around a gate's Cont
CONT_END = R.Cnt_a / 2 + R.M1_c1        # a trunk ending on a gate Cont runs M1.c1 past it


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float          # centre of the terminal's Metal1 or GatPoly column
    side: str         # "top" (reaches down from y_top) or "bottom" (up from y_bottom)
    kind: str = "m1"  # "m1": source/drain Metal1; "poly": a gate's GatPoly
    width: float = R.Gat_a   # a gate's length (its poly column's width)


@dataclass
class Channel:
    name: str
    terminals: list
    y_bottom: float                    # bottom terminals' Metal1 ends here
    y_top: float                       # top terminals' Metal1 starts here
    tracks: list                       # track centres, ascending
    m2_blocked: tuple = ()             # Metal2 grid columns kept free (signal pins' access)

    def check(self):
        if not self.tracks:
            raise RouteError(f"{self.name}: no track")
        ts = list(self.tracks)
        if sorted(ts) != ts:
            raise RouteError(f"{self.name}: tracks must be ascending")
        for a, b in zip(ts, ts[1:]):
            if b - a < PAD_HEIGHT + SPACE - 1e-9:
                raise RouteError(f"{self.name}: tracks {a} and {b} are closer than a Via1 landing allows")
        if ts[0] - PAD_HEIGHT / 2 - SPACE < self.y_bottom - 1e-9 or ts[-1] + PAD_HEIGHT / 2 + SPACE > self.y_top + 1e-9:
            raise RouteError(f"{self.name}: the edge tracks leave no M1.b to the terminals' ends")
        for t in self.terminals:
            if t.side not in SIDES or t.kind not in KINDS:
                raise RouteError(f"{self.name}: terminal {t} has side {t.side!r}, kind {t.kind!r}")
        for side in SIDES:
            for kind in KINDS:
                row = sorted((t for t in self.terminals if t.side == side and t.kind == kind),
                             key=lambda t: t.x)
                for a, b in zip(row, row[1:]):
                    pitch = WIRE + SPACE if kind == "m1" else _poly_pitch(a, b)
                    if b.x - a.x < pitch - 1e-9 and (a.net != b.net or kind == "poly"):
                        raise RouteError(f"{self.name}: {side} {kind} terminals {a.net} at {a.x} and "
                                         f"{b.net} at {b.x} are closer than {pitch}")


@dataclass
class Subnet:
    """A trunk between two terminal columns of a net, or the stub of a Metal2 branch."""
    net: str
    xl: float
    xr: float
    terms: tuple                      # terminals whose branch lands on it
    stub_of: Terminal = None
    vias: set = field(default_factory=set)    # Metal2 columns landing on it
    track: int = None

    @property
    def key(self):
        return (self.xl, self.xr, self.net, self.stub_of is not None)

    def metal(self):
        """x range of the trunk's own Metal1: M1.c1 past a gate Cont at an end."""
        polys = {t.x for t in self.terms if t.kind == "poly"}
        half = lambda x: CONT_END if x in polys else WIRE / 2
        lo, hi = self.xl - half(self.xl), self.xr + half(self.xr)
        for x2 in self.vias:
            lo, hi = min(lo, x2 - WIRE / 2), max(hi, x2 + WIRE / 2)
        return lo, hi

    def extent(self):
        """x range of all its Metal1, Via1 landings included."""
        lo, hi = self.metal()
        for x2 in self.vias:
            lo, hi = min(lo, x2 - PAD_WIDTH / 2), max(hi, x2 + PAD_WIDTH / 2)
        return lo, hi


@dataclass
class Result:
    channel: Channel
    drawing: Drawing
    subnets: list
    m2: dict = field(default_factory=dict)     # terminal -> Metal2 column x, where Metal2 is drawn
    tracks_used: int = 0                       # span from the lowest trunk track to the highest
    density: int = 0
    trunks: dict = field(default_factory=dict)  # net -> its Metal1 trunk rectangles

    @property
    def m2_length(self):
        return round(sum(r.h for r in self.drawing.on("Metal2")), 3)


def density(terminals):
    """Channel density: the most nets whose terminal span covers one x (the lower bound on
    Metal1 trunk tracks)."""
    by = defaultdict(list)
    for t in terminals:
        by[t.net].append(t)
    spans = [(min(t.x for t in ts), max(t.x for t in ts)) for ts in by.values() if len(ts) > 1]
    xs = sorted({t.x for t in terminals})
    return max((sum(1 for lo, hi in spans if lo <= x <= hi) for x in xs), default=0)


def _trunks(terminals):
    by = defaultdict(list)
    for t in terminals:
        by[t.net].append(t)
    subs = []
    for net in sorted(by):
        ts = by[net]
        if len(ts) < 2:
            continue          # one terminal: joined elsewhere, nothing to route here
        xs = sorted({t.x for t in ts})
        if len(xs) == 1:      # a top and a bottom terminal of one net in one column
            subs.append(Subnet(net, xs[0], xs[0], tuple(ts)))
            continue
        for a, b in zip(xs, xs[1:]):
            subs.append(Subnet(net, a, b, tuple(t for t in ts if t.x in (a, b))))
    return subs


def _near(x, s):
    """A Metal1 column of width WIRE at x comes within M1.b of subnet s's Metal1."""
    lo, hi = s.extent()
    return lo - WIRE / 2 - SPACE < x < hi + WIRE / 2 + SPACE


def _constraints(subs, terminals, m2):
    """Edge a -> b with gap k: subnet a must be on a track at least k above b's (k = 0: no
    lower; two subnets then share a track only side by side, which the packing keeps). Each
    edge records the terminals whose branch needs it."""
    g = nx.DiGraph()
    for s in subs:
        g.add_node(s.key)
    polys = [t for t in terminals if t.kind == "poly"]
    for t in polys:
        if t.side != "top":
            continue
        for u in polys:
            if u.side == "bottom" and u.net != t.net and abs(u.x - t.x) < _poly_pitch(t, u) - 1e-9:
                # poly pads of one column from both sides keep Gat.b: two tracks apart
                for a in _own(subs, t):
                    for b in _own(subs, u):
                        g.add_edge(a.key, b.key, terms={t, u}, gap=2)
    for t in terminals:
        if t.kind == "poly":
            continue
        if t in m2:
            own = [s for s in subs if s.stub_of == t]
        else:
            own = [s for s in subs if s.stub_of is None and s.net == t.net and t in s.terms]
        for s in subs:
            if s.net == t.net or not _near(t.x, s):
                continue
            for o in own:
                a, b = (o.key, s.key) if t.side == "top" else (s.key, o.key)
                if g.has_edge(a, b):
                    g[a][b]["terms"].add(t)
                else:
                    g.add_edge(a, b, terms={t}, gap=0)
    return g


def _poly_pitch(t, u):
    """Least centre distance of two gate columns whose pads may share a track (Gat.b)."""
    return (max(t.width, POLY_PAD) + max(u.width, POLY_PAD)) / 2 + R.Gat_b


def _own(subs, t):
    return [s for s in subs if s.stub_of is None and s.net == t.net and t in s.terms]


def _to_metal2(ch, subs, t, used):
    """Move terminal t's branch to Metal2 on a free grid column: the one that adds the least
    Metal1, stub length plus trunk growth; then the nearest."""
    own = _own(subs, t)
    lo = min(s.xl for s in own)
    hi = max(s.xr for s in own)
    k0 = T.m2_index(min(lo, t.x)) - 2
    k1 = T.m2_index(max(hi, t.x)) + 3
    cols = [T.m2_column(k) for k in range(k0, k1)]
    free = [c for c in cols if c not in used and all(abs(c - b) > 1e-6 for b in ch.m2_blocked)]
    if not free:
        raise RouteError(f"{ch.name}: no free Metal2 column for net {t.net} at x={t.x}")
    x2 = min(free, key=lambda c: (round(max(0.0, lo - c, c - hi) + abs(c - t.x), 6), abs(c - t.x), c))
    for s in own:
        s.vias.add(x2)
    subs.append(Subnet(t.net, min(t.x, x2), max(t.x, x2), (t,), stub_of=t, vias={x2}))
    return x2


def _overlap(a, b):
    (lo, hi), (lo2, hi2) = a.extent(), b.extent()
    return a.net != b.net and lo < hi2 + SPACE and lo2 < hi + SPACE


def _bad_cycle(g, subs):
    """A cycle that no track order can meet: one through an edge that needs a higher track, or
    one joining two subnets that would have to share a track but overlap. Edges of gap 0 only
    ask for a track no lower, so a cycle of them puts its subnets side by side on one track."""
    by_key = {s.key: s for s in subs}
    for comp in sorted(nx.strongly_connected_components(g), key=lambda c: sorted(c)):
        if len(comp) < 2:
            continue
        h = g.subgraph(comp)
        for a, b in sorted(h.edges):
            if h[a][b]["gap"] > 0:
                back = nx.shortest_path(h, b, a)
                return [(a, b)] + list(zip(back, back[1:]))
        members = sorted(comp)
        for i, a in enumerate(members):
            for b in members[i + 1:]:
                if _overlap(by_key[a], by_key[b]):
                    there, back = nx.shortest_path(h, a, b), nx.shortest_path(h, b, a)
                    return list(zip(there, there[1:])) + list(zip(back, back[1:]))
    return None


def route(ch, max_m2=None):
    """Route a channel; returns a Result, or raises RouteError naming what could not be routed."""
    ch.check()
    terminals = sorted(ch.terminals, key=lambda t: (t.x, t.side, t.net))
    subs = _trunks(terminals)
    m2 = {}
    limit = len(terminals) if max_m2 is None else max_m2
    while True:
        g = _constraints(subs, terminals, m2)
        cycle = _bad_cycle(g, subs)
        if cycle is None:
            try:
                _assign(ch, subs, g)
                break
            except RouteError as e:
                # too many tracks: shorten the longest chain of constraints
                path = _longest(g)
                edges, why = list(zip(path, path[1:])), e
        else:
            edges, why = cycle, None
        cands = sorted({t for a, b in edges for t in g[a][b]["terms"] if t not in m2 and t.kind == "m1"},
                       key=lambda t: (t.x, t.side, t.net))
        if len(m2) >= limit or not cands:
            if why is not None:
                raise why
            nets = sorted({k[2] for e in edges for k in e})
            raise RouteError(f"{ch.name}: cyclic constraints among nets {nets} need more than "
                             f"{len(m2)} Metal2 branches")
        t = _pick(ch, subs, terminals, m2, cands)
        m2[t] = _to_metal2(ch, subs, t, set(m2.values()))
    d, trunks = _draw(ch, subs, terminals, m2)
    # the span from the lowest track to the highest, which is what the channel must hold
    used = max(s.track for s in subs) - min(s.track for s in subs) + 1 if subs else 0
    drawn = {t: x2 for t, x2 in m2.items() if len(_via_tracks(subs, t, x2)) > 1}
    return Result(ch, d, subs, drawn, used, density(terminals), trunks)


def _via_tracks(subs, t, x2):
    return sorted({s.track for s in subs if s.net == t.net and x2 in s.vias})


def _longest(g):
    """The constraint chain that needs the most tracks (edges weighted by their gap, at least
    one where the two subnets cannot share a track)."""
    w = nx.DiGraph()
    dag = nx.condensation(g)
    m = dag.graph["mapping"]
    for a, b, d in g.edges(data=True):
        if m[a] != m[b]:
            w.add_edge(a, b, weight=max(1, d["gap"]))
    if w.number_of_edges() == 0:
        return []
    return nx.dag_longest_path(w, weight="weight") if nx.is_directed_acyclic_graph(w) else []


def _pick(ch, subs, terminals, m2, cands):
    """One step of look-ahead: the candidate after whose move to Metal2 the fewest subnets
    still sit in a cycle that no track order meets; then the shortest stub; then leftmost."""
    best = None
    for t in cands:
        trial = [Subnet(s.net, s.xl, s.xr, s.terms, s.stub_of, set(s.vias)) for s in subs]
        m = dict(m2)
        try:
            m[t] = _to_metal2(ch, trial, t, set(m2.values()))
        except RouteError:
            continue
        g = _constraints(trial, terminals, m)
        bad = 0
        while True:
            c = _bad_cycle(g, trial)
            if c is None or bad > len(trial):
                break
            bad += 1
            g.remove_edges_from(c[:1])
        score = (bad, abs(m[t] - t.x), t.x, t.side, t.net)
        if best is None or score < best[0]:
            best = (score, t)
    if best is None:
        raise RouteError(f"{ch.name}: no free Metal2 column for any of nets {sorted({t.net for t in cands})}")
    return best[1]


def _assign(ch, subs, g):
    """Constrained left-edge from the top track down, on groups of subnets that must share a
    track (cycles of gap-0 edges)."""
    by_key = {s.key: s for s in subs}
    dag = nx.condensation(g)
    groups = {n: [by_key[k] for k in sorted(dag.nodes[n]["members"])] for n in dag.nodes}
    gap = defaultdict(int)
    for a, b, data in g.edges(data=True):
        ga, gb = dag.graph["mapping"][a], dag.graph["mapping"][b]
        if ga != gb:
            gap[ga, gb] = max(gap[ga, gb], data["gap"])
    order = sorted(groups, key=lambda n: min((s.xl, s.xr, s.net) for s in groups[n]))
    placed = {}
    for tr in range(len(ch.tracks) - 1, -1, -1):
        row = []
        changed = True
        while changed:
            changed = False
            for n in order:
                if n in placed or any(p not in placed or placed[p] < tr + gap[p, n]
                                      for p in dag.predecessors(n)):
                    continue
                ext = [(s.extent(), s.net) for s in groups[n]]
                if any(net != n2 and lo < hi2 + SPACE and lo2 < hi + SPACE
                       for (lo, hi), net in ext for lo2, hi2, n2 in row):
                    continue
                for s in groups[n]:
                    s.track = tr
                placed[n] = tr
                row.extend((lo, hi, net) for (lo, hi), net in ext)
                changed = True
        if len(placed) == len(groups):
            return
    nets = sorted({s.net for n in groups if n not in placed for s in groups[n]})
    raise RouteError(f"{ch.name}: nets {nets} do not fit in {len(ch.tracks)} tracks")


def _draw(ch, subs, terminals, m2):
    d = Drawing()
    ys = ch.tracks
    hw = WIRE / 2
    trunks = defaultdict(list)
    for s in subs:
        lo, hi = s.metal()
        y = ys[s.track]
        trunks[s.net].append(d.box("Metal1", lo, y - hw, hi, y + hw))
    # Metal2 columns with their Via1 landings
    for t, x2 in m2.items():
        vias = [ys[k] for k in _via_tracks(subs, t, x2)]
        if len(vias) < 2:
            continue          # stub and trunk on one track: joined in Metal1
        for y in vias:
            # the landing runs on to a branch of its own net that is nearer than M1.b, so no
            # notch is left between them
            lo, hi = x2 - PAD_WIDTH / 2, x2 + PAD_WIDTH / 2
            for u in terminals:
                if u.net == t.net and u.kind == "m1" and lo - SPACE - hw < u.x < hi + SPACE + hw:
                    lo, hi = min(lo, u.x - hw), max(hi, u.x + hw)
            d.box("Metal1", lo, y - PAD_HEIGHT / 2, hi, y + PAD_HEIGHT / 2)
            d.box("Via1", x2 - R.V1_a / 2, y - R.V1_a / 2, x2 + R.V1_a / 2, y + R.V1_a / 2)
        # endcaps M2.c1 past the end vias, and at least M2.d of area
        lo2, hi2 = vias[0] - R.V1_a / 2 - R.M2_c1, vias[-1] + R.V1_a / 2 + R.M2_c1
        short = max(0.0, R.Mn_d / METAL2_WIDTH - (hi2 - lo2))
        d.box("Metal2", x2 - METAL2_WIDTH / 2, lo2 - short / 2, x2 + METAL2_WIDTH / 2, hi2 + short / 2)
    # Metal1 branches from the channel edges to the terminals' trunks or stubs; gates in GatPoly
    for t in terminals:
        if t.kind == "poly":
            tys = [ys[s.track] for s in _own(subs, t)]
            if not tys:
                continue
            y = min(tys) if t.side == "top" else max(tys)
            half = max(t.width, POLY_PAD) / 2
            if t.side == "top":
                d.box("GatPoly", t.x - t.width / 2, y, t.x + t.width / 2, ch.y_top)
            else:
                d.box("GatPoly", t.x - t.width / 2, ch.y_bottom, t.x + t.width / 2, y)
            # one pad over all its tracks: two pads a track apart would leave a Gat.b notch
            d.box("GatPoly", t.x - half, min(tys) - POLY_PAD / 2, t.x + half, max(tys) + POLY_PAD / 2)
            for y in tys:
                d.box("Cont", t.x - R.Cnt_a / 2, y - R.Cnt_a / 2, t.x + R.Cnt_a / 2, y + R.Cnt_a / 2)
            continue
        if t in m2:
            tys = [ys[s.track] for s in subs if s.stub_of == t]
        else:
            tys = [ys[s.track] for s in subs if s.stub_of is None and s.net == t.net and t in s.terms]
        if not tys:
            continue
        if t.side == "top":
            d.box("Metal1", t.x - hw, min(tys) - hw, t.x + hw, ch.y_top)
        else:
            d.box("Metal1", t.x - hw, ch.y_bottom, t.x + hw, max(tys) + hw)
    return d, dict(trunks)
