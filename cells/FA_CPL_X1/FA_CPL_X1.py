# ---------------------------------------------------------------------------------------------
# FA_CPL_X1.py: placement plan of the CPL full adder
# ---------------------------------------------------------------------------------------------
# Device sizes are read from FA_CPL_X1.cdl; this file holds only the order of the devices on
# their strips and the room between them. The grid router (Metal1, GatPoly, Metal2) wires them.
# Ten signal pins share the channel's middle rows, so the router holds their Metal2 access
# columns from every net instead of only pricing them; with prices alone it took them.
from vosum.cell import grouped_cell

NAME = "FA_CPL_X1"
PINS = ("A", "AN", "B", "BN", "CI", "CIN", "S", "SN", "CO", "CON")
# Room after each device group, in um.
ROOMS = [1.44, 1.44, 1.44, 1.44, 1.44, 0.0]

SEGMENTS = [
    # XOR of A and B under its cross-coupled PMOS
    (([("MN1", "A"), ("MN4", "AN"), ("MN3", "A"), ("MN2", "AN")], ["PP", "BN", "NP", "B", "PP"], (), ()),
     ([("MP1", "NP"), ("MP2", "PP")], ["PP", "VDD", "NP"], (1,), (1,))),
    # P and PN inverters
    (([("MN5", "NP"), ("MN6", "PP")], ["P", "VSS", "PN"], (1,), (1,)),
     ([("MP5", "NP"), ("MP6", "PP")], ["P", "VDD", "PN"], (1,), (1,))),
    # carry multiplexer and half the sum's, one Euler trail, under the carry's cross-coupled PMOS
    (([("MN8", "PN"), ("MN7", "P"), ("MN15", "P"), ("MN16", "PN"), ("MN9", "P"), ("MN10", "PN")],
      ["A", "PC", "CI", "NS", "CIN", "NC", "AN"], (), ()),
     ([("MP3", "NC"), ("MP4", "PC")], ["PC", "VDD", "NC"], (1,), (1,))),
    # the rest of the sum multiplexer under the sum's cross-coupled PMOS
    (([("MN14", "PN"), ("MN13", "P")], ["CI", "PS", "CIN"], (), ()),
     ([("MP7", "NS"), ("MP8", "PS")], ["PS", "VDD", "NS"], (1,), (1,))),
    # S and SN inverters
    (([("MN17", "NS"), ("MN18", "PS")], ["S", "VSS", "SN"], (1,), (1,)),
     ([("MP13", "NS"), ("MP14", "PS")], ["S", "VDD", "SN"], (1,), (1,))),
    # CO and CON inverters
    (([("MN11", "NC"), ("MN12", "PC")], ["CO", "VSS", "CON"], (1,), (1,)),
     ([("MP11", "NC"), ("MP12", "PC")], ["CO", "VDD", "CON"], (1,), (1,))),
]


def build(rooms=None, segments=None):
    return grouped_cell(NAME, SEGMENTS if segments is None else segments,
                        ROOMS if rooms is None else rooms, PINS, hold_access=True)
