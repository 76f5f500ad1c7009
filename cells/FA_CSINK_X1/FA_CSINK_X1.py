# ---------------------------------------------------------------------------------------------
# FA_CSINK_X1.py: placement plan of the current-sink BBL-PT adder
# ---------------------------------------------------------------------------------------------
# Device sizes are read from FA_CSINK_X1.cdl; this file holds only the order of the devices on
# their strips. The grid router (Metal1, GatPoly, Metal2) wires them.
from vosum import template as T
from vosum.cdl import read_cdl
from vosum.cell import ROOT, Cell, CellError, device, nmos_y, pmos_y, sites_for
from vosum.devices import chain, sd_gap
from vosum.rules import R
from vosum.template import snap

NAME = "FA_CSINK_X1"
PINS = ("A", "B", "CI", "S", "CO")
# Room after each device group, in um, as `make place` found it: with less in any one gap the
# grid router does not converge within the search's bound.
ROOMS = [1.44, 1.44, 0.96, 1.44, 1.44, 0.0]

# Per group: (NMOS strip, PMOS strip), each (items, region nets, tied, bare) or None.
# items are (instance, gate net) left to right, a device of several fingers as INST.1, INST.2;
# regions hold one more net than items.
SEGMENTS = [
    # AN and CIN inverters
    (([("MN7", "A"), ("MN8", "CI")], ["AN", "VSS", "CIN"], (1,), (1,)),
     ([("MP7", "A"), ("MP8", "CI")], ["AN", "VDD", "CIN"], (1,), (1,))),
    # restorer sink in two fingers, their gates on the VBN track
    (([("MN15.1", "VBN"), ("MN15.2", "VBN")], ["VSS", "XR", "VSS"], (0, 2), (0, 2)), None),
    # inverted-sum pass network under the restorer's PMOS pair
    (([("MN9", "A"), ("MN12", "AN"), ("MN13", "CIN"), ("MN10", "CI"), ("MN11", "CIN"), ("MN14", "CI")],
      ["NA", "SI", "NB", "BN", "NA", "CARRY", "NB"], (), ()),
     ([("MP9", "SI"), ("MP10", "XR")], ["XR", "VDD", "SI"], (1,), (1,))),
    # BN inverter and the S output inverter in two fingers
    (([("MN16", "B"), ("MN17.1", "SI"), ("MN17.2", "SI")], ["BN", "VSS", "S", "VSS"], (1, 3), (1, 3)),
     ([("MP11", "B"), ("MP12.1", "SI"), ("MP12.2", "SI")], ["BN", "VDD", "S", "VDD"], (1, 3), (1, 3))),
    # private carry inverter for the pass network
    (([("MN18", "X")], ["CARRY", "VSS"], (1,), (1,)),
     ([("MP13", "X")], ["CARRY", "VDD"], (1,), (1,))),
    # carry mirror and CO inverter, along the mirror adder's Euler path
    (([("MN6", "X"), ("MN1", "B"), ("MN2", "A"), ("MN3", "CI"), ("MN4", "A"), ("MN5", "B")],
      ["CO", "VSS", "N1", "X", "N2", "VSS", "N2"], (1, 5), (1, 2, 5)),
     ([("MP6", "X"), ("MP1", "B"), ("MP2", "A"), ("MP3", "CI"), ("MP4", "A"), ("MP5", "B")],
      ["CO", "VDD", "P1", "X", "P2", "VDD", "P2"], (1, 5), (1, 2, 5))),
]


def strip_size(sizes, items, kind):
    """The one finger width of a strip's devices, and their lengths, from the CDL."""
    widths = {sizes[device(inst)][0] for inst, _ in items}
    if len(widths) != 1:
        raise CellError(f"{NAME}: the {kind} strip of {[i for i, _ in items]} mixes widths {sorted(widths)}")
    return widths.pop(), [sizes[device(inst)][1] for inst, _ in items]


def build(rooms=None, segments=None):
    rooms = ROOMS if rooms is None else rooms
    segments = SEGMENTS if segments is None else segments
    if len(rooms) != len(segments):
        raise CellError(f"{NAME}: {len(rooms)} rooms for {len(segments)} device groups")
    sub = read_cdl(ROOT / "cells" / NAME / f"{NAME}.cdl", NAME)
    sizes = {d.name: (snap(d.w / d.nf), d.l) for d in sub.devices}
    # one gate-to-contact gap on every strip, so that gates of one net line up across the rows
    gap = max(sd_gap(w, l) for w, l in sizes.values())
    x = snap(T.ACT_X0)
    plan = []
    for (nseg, pseg), room in zip(segments, rooms):
        extent = 0.0
        strips = []
        for kind, seg in (("nmos", nseg), ("pmos", pseg)):
            if seg is None:
                continue
            w, ls = strip_size(sizes, seg[0], kind)
            extent = max(extent, chain(kind, w, ls, gap=gap)[1][-1].channel.x1)
            strips.append((kind, seg, w))
        plan.append((x, strips))
        x = snap(x + extent + R.Act_b + room)
    c = Cell(NAME, sites_for(x - R.Act_b))
    wanted = []
    for x0, strips in plan:
        for kind, seg, w in strips:
            items, nets, tied, bare = seg
            y = nmos_y(w) if kind == "nmos" else pmos_y(w)
            chained = [(inst, sizes[device(inst)][1], g) for inst, g in items]
            c.place_chain(kind, w, chained, nets, x0, y, tied=tied, bare=bare, gap=gap)
            for k, (inst, g) in enumerate(items):
                if g not in ("VBN", "VBP"):
                    wanted.append((inst, "G"))
                for r in (0, 1):
                    region = k + r
                    if region not in bare and nets[region] not in ("VDD", "VSS") and \
                            (inst, f"r{r}") not in wanted and not (r == 0 and k > 0):
                        wanted.append((inst, f"r{r}"))
    c.grid_route(wanted, pins=PINS)
    return c
