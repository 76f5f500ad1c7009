# ---------------------------------------------------------------------------------------------
# test_fault_targets.py: planted layout faults hit their net's only path
# ---------------------------------------------------------------------------------------------
# Each joint a fault removes exists in the clean build, and taking it out opens its net.
import pytest

from vosum.connectivity import check_cell
from vosum.gridroute import POLY, contacts_to
from vosum.router import RouteError


def gate_node(cell, inst):
    g = cell.channel.grid
    m = next(m for i, m, _ in cell.devices if i == inst)
    col = min(range(len(g.xs)), key=lambda k: abs(g.xs[k] - m.gates[0].cx))
    return (POLY, col, len(g.ys) - 1 if m.kind == "pmos" else 0)


def without(cell, drop):
    kept = list(cell.drawing.rects)
    cell.drawing.rects = [(lay, r) for lay, r in kept if not drop(lay, r)]
    try:
        return check_cell(cell)
    finally:
        cell.drawing.rects = kept


@pytest.mark.parametrize("net,inst,count", [("SI", "MP9", None), ("XR", "MP10", 1)])
def test_gate_contacts_are_the_only_joint(built, net, inst, count):
    # fault 2 cuts SI from MP9's gate, fault 3 the only contact of the pull-up MP10's gate
    fa = built["FA_CSINK_X1"]
    spots = contacts_to(fa.channel, net, gate_node(fa, inst))
    assert spots and (count is None or len(spots) == count), spots
    assert check_cell(fa) == ([], [])
    opens, _ = without(fa, lambda lay, r: lay == "Cont" and any(r.x0 < x < r.x1 and r.y0 < y < r.y1
                                                                  for x, y in spots))
    assert net in opens


def test_bn_metal2_is_its_only_path(built):
    # fault 5 drops the router's Metal2 of BN: BN has some, and without it BN opens
    fa = built["FA_CSINK_X1"]
    g = fa.channel.grid
    nodes = [(g.xs[c], g.ys[r]) for layer, c, r in fa.channel.nets["BN"] if layer == "m2"]
    assert nodes, "precondition: BN has router Metal2 in FA_CSINK_X1"
    m2 = [r for lay, r in fa.drawing.rects if lay == "Metal2" and
          any(abs(r.cx - x) < 1e-6 and r.y0 <= y <= r.y1 for x, y in nodes)]
    opens, _ = without(fa, lambda lay, r: (lay == "Metal2" and r in m2) or
                       (lay == "Via1" and any(r.overlaps(m) for m in m2)))
    assert "BN" in opens


def test_contacts_to_refuses_a_node_off_the_net(built):
    fa = built["FA_CSINK_X1"]
    with pytest.raises(RouteError, match="no poly node"):
        contacts_to(fa.channel, "XR", gate_node(fa, "MP9"))
