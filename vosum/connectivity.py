# ---------------------------------------------------------------------------------------------
# connectivity.py: opens and shorts of a drawing's nets
# ---------------------------------------------------------------------------------------------
# Shapes that conduct into each other are joined in one graph, Activ split by its gates. Labels
# name the pieces: a net in several pieces is an open, a piece with two nets a short.
from collections import defaultdict

import networkx as nx

CONDUCTORS = ("Metal1", "Metal2", "GatPoly", "Activ")
CUTS = {"Via1": (("Metal1",), ("Metal2",)), "Cont": (("Metal1",), ("GatPoly", "Activ"))}
LABEL_LAYER = {"Metal1_text": "Metal1", "Metal2_text": "Metal2"}
BIN = 1.0          # um


class ConnectivityError(Exception):
    pass


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _inside(p, r):
    return r[0] <= p[0] <= r[2] and r[1] <= p[1] <= r[3]


def _box(r):
    return (r.x0, r.y0, r.x1, r.y1)


def _split_activ(act, polys):
    """Activ rectangles minus the gates over them (the union of GatPoly). Poly over part of
    an Activ's height is no straight gate: it is refused."""
    pieces = []
    for a in act:
        over = [p for p in polys if p[0] < a[2] and a[0] < p[2] and p[1] < a[3] and a[1] < p[3]]
        xs = sorted({a[0], a[2]} | {min(max(x, a[0]), a[2]) for p in over for x in (p[0], p[2])})
        cut = []
        for x0, x1 in zip(xs, xs[1:]):
            if x1 - x0 < 1e-9:
                continue
            ys = sorted((p[1], p[3]) for p in over if p[0] <= x0 + 1e-9 and p[2] >= x1 - 1e-9)
            if not ys:
                continue
            lo, hi = ys[0]
            for y0, y1 in ys[1:]:
                if y0 <= hi + 1e-9:
                    hi = max(hi, y1)
            if lo > a[1] + 1e-9 or hi < a[3] - 1e-9:
                raise ConnectivityError(f"GatPoly covers only part of Activ {a}'s height at x={x0}")
            cut.append((x0, x1))
        x = a[0]
        for c0, c1 in cut:
            if c0 > x + 1e-9:
                pieces.append((x, a[1], c0, a[3]))
            x = max(x, c1)
        if x < a[2] - 1e-9:
            pieces.append((x, a[1], a[2], a[3]))
    return pieces


def graph(drawing):
    nodes = []                                   # (layer, box)
    by = defaultdict(list)
    polys = [_box(r) for lay, r in drawing.rects if lay == "GatPoly"]
    for layer, r in drawing.rects:
        if layer in ("Metal1", "Metal2", "GatPoly") or layer in CUTS:
            by[layer].append(len(nodes))
            nodes.append((layer, _box(r)))
    for b in _split_activ([_box(r) for lay, r in drawing.rects if lay == "Activ"], polys):
        by["Activ"].append(len(nodes))
        nodes.append(("Activ", b))
    g = nx.Graph()
    for i, (layer, b) in enumerate(nodes):
        g.add_node(i, layer=layer, box=b)
    for layer in CONDUCTORS:
        ids = sorted(by[layer], key=lambda i: nodes[i][1][0])
        for k, i in enumerate(ids):
            bi = nodes[i][1]
            for j in ids[k + 1:]:
                bj = nodes[j][1]
                if bj[0] > bi[2]:
                    break
                if _touch(bi, bj):
                    g.add_edge(i, j)
    # shapes in columns BIN um wide, so that a cut is tried only against shapes near it
    bins = defaultdict(list)
    for layer in CONDUCTORS:
        for i in by[layer]:
            b = nodes[i][1]
            for k in range(int(b[0] // BIN), int(b[2] // BIN) + 1):
                bins[layer, k].append(i)
    for cut, (upper, lower) in CUTS.items():
        for v in by[cut]:
            bv = nodes[v][1]
            near = range(int(bv[0] // BIN), int(bv[2] // BIN) + 1)
            for side in (upper, lower):
                hits = sorted({i for lay in side for k in near for i in bins[lay, k] if _touch(bv, nodes[i][1])})
                if not hits:
                    raise ConnectivityError(f"{cut} at ({bv[0]}, {bv[1]}) has no {' or '.join(side)} with it")
                g.add_edges_from((v, i) for i in hits)
    return g


def nets(drawing, terminals=()):
    """{piece number: set of net names}. terminals: (net, layer, x, y) points that name the
    piece of that layer under them, besides the drawing's labels."""
    g = graph(drawing)
    comp_of = {}
    for n, comp in enumerate(nx.connected_components(g)):
        for i in comp:
            comp_of[i] = n
    names = defaultdict(set)
    points = [(lb.text, LABEL_LAYER[lb.layer], lb.x, lb.y) for lb in drawing.labels if lb.layer in LABEL_LAYER]
    on_layer = defaultdict(list)
    for i, data in g.nodes(data=True):
        on_layer[data["layer"]].append((i, data["box"]))
    for net, layer, x, y in list(points) + list(terminals):
        hit = [i for i, box in on_layer[layer] if _inside((x, y), box)]
        if not hit:
            raise ConnectivityError(f"{net} at ({x}, {y}) is on no {layer}")
        names[comp_of[hit[0]]].add(net)
    return names


def check(drawing, terminals=()):
    """(opens, shorts): net names found in more than one piece, and pieces holding several nets."""
    names = nets(drawing, terminals)
    pieces = defaultdict(int)
    for labels in names.values():
        for t in labels:
            pieces[t] += 1
    opens = sorted(t for t, n in pieces.items() if n > 1)
    shorts = sorted(tuple(sorted(v)) for v in names.values() if len(v) > 1)
    return opens, shorts


def cell_terminals(cell):
    """The device terminals of a built cell, as points naming nets: each S/D region's Activ
    beside its gate, and each gate's poly over the channel."""
    out = []
    for inst, m, netmap in cell.devices:
        for i, (_, reg) in enumerate(m.regions):
            if f"r{i}" not in netmap:
                raise ConnectivityError(f"{cell.name}: {inst} region r{i} has no net")
            y = (m.channel.y0 + m.channel.y1) / 2
            out.append((netmap[f"r{i}"], "Activ", (reg.x0 + reg.x1) / 2, y))
        for gte in m.gates:
            out.append((netmap["G"], "GatPoly", (gte.x0 + gte.x1) / 2, (gte.y0 + gte.y1) / 2))
    return out


def check_cell(cell):
    return check(cell.drawing, cell_terminals(cell))
