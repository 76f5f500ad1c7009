# ---------------------------------------------------------------------------------------------
# test_gridroute.py: grid router on small grids
# ---------------------------------------------------------------------------------------------
import networkx as nx
import pytest

from vosum import gridroute as G
from vosum.router import RouteError

XS = [round(0.3 + 0.57 * i, 3) for i in range(8)]      # two nets' wires at M1 pitch apart
YS = [round(0.42 * k, 3) for k in range(3, 8)]


def joined(res, net, pins):
    g = nx.Graph()
    g.add_nodes_from(res.nets[net])
    g.add_edges_from(res.edges[net])
    want = [(p.layer, p.col, p.row) for p in pins if p.net == net]
    return all(nx.has_path(g, want[0], w) for w in want[1:])


def wall_grid():
    # W runs from the bottom row to the top row in column 3; A must cross it
    pins = [G.Pin("W", G.M1, 3, 0), G.Pin("W", G.M1, 3, 4),
            G.Pin("A", G.POLY, 1, 2), G.Pin("A", G.POLY, 5, 2)]
    return G.Grid(list(XS), list(YS), pins, name="wall")


def test_wall_is_crossed():
    grid = wall_grid()
    res = G.route(grid)
    assert joined(res, "W", grid.pins) and joined(res, "A", grid.pins)
    # A passes column 3 only in poly (or Metal2): never in Metal1 under the wall
    assert not any(n[0] == G.M1 and n[1] == 3 for n in res.nets["A"])


def test_nets_keep_their_pitch():
    grid = wall_grid()
    res = G.route(grid)
    for layer in (G.M1, G.POLY):
        held = {(c, r): net for net, nodes in res.nets.items() for lay, c, r in nodes if lay == layer}
        for (c, r), net in held.items():
            for (c2, r2), other in held.items():
                if other != net and r2 == r:
                    assert abs(XS[c] - XS[c2]) >= G.PITCH[layer] - 1e-9, (layer, c, c2, r)


def test_deterministic():
    a, b = G.route(wall_grid()), G.route(wall_grid())
    assert sorted(a.drawing.rects, key=str) == sorted(b.drawing.rects, key=str)


def test_two_nets_on_one_node_refused():
    grid = wall_grid()
    grid.pins.append(G.Pin("B", G.M1, 3, 0))
    with pytest.raises(RouteError, match="both hold"):
        G.route(grid)


def test_terminal_off_the_grid_refused():
    grid = wall_grid()
    grid.pins.append(G.Pin("B", G.M1, len(XS), 0))
    with pytest.raises(RouteError, match="off the grid"):
        G.route(grid)


def test_rows_too_close_refused():
    grid = wall_grid()
    grid.ys = [0.0, 0.3] + grid.ys[2:]
    with pytest.raises(RouteError, match="closer than a Via1 landing"):
        G.route(grid)


def test_no_room_raises():
    # three nets must each cross a wall in a grid of one poly column pair: no room for all
    xs = XS[:4]
    pins = [G.Pin("W", G.M1, 1, 0), G.Pin("W", G.M1, 1, 1),
            G.Pin("A", G.M1, 0, 0), G.Pin("A", G.M1, 3, 0),
            G.Pin("B", G.M1, 0, 1), G.Pin("B", G.M1, 3, 1)]
    grid = G.Grid(xs, YS[:2], pins, pad_rows=set(), name="tight")
    with pytest.raises(RouteError):
        G.route(grid)
