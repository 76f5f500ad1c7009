# ---------------------------------------------------------------------------------------------
# test_pinaccess_cells.py: two access columns on every built signal pin
# ---------------------------------------------------------------------------------------------
# Pins listed in tests/PINACCESS_MISSES must still miss; a fixed one leaves the list.
from pathlib import Path

from vosum import template as T
from vosum.pinaccess import columns, cell_access

MISSES = Path(__file__).parent / "PINACCESS_MISSES"


def listed():
    out = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            cell, pin, why = line.split(" ", 2)
            out[(cell, pin)] = why
    return out


def test_pin_access(built):
    short = {}
    for name, cell in built.items():
        for pin, sites in cell_access(cell).items():
            if len(columns(sites)) < T.MIN_ACCESS_POINTS:
                short[(name, pin)] = columns(sites)
    for key, why in listed().items():
        print(f"listed miss: {key[0]} {key[1]}: {why}")
    assert set(short) == set(listed()), f"short pins {short}, listed {sorted(listed())}"
