# ---------------------------------------------------------------------------------------------
# test_coload.py: the CO-load bench tells a shared carry from a private one
# ---------------------------------------------------------------------------------------------
# benches/coload.sp on the schematic at the slow corner: the committed cell, whose pass network
# takes a private copy of the carry, and a copy whose pass network takes CO itself, as before
# the private inverter. The bench must pass the first and fail the second against the 5 % row.
import re

import pytest

from vosum import sizing as S
from vosum.cell import ROOT
from vosum.spice import subckt

CELL = "FA_CSINK_X1"
CORNER = "slow_1p08V_125C"
BOUND_PCT = S.bound("csink_s_co_load")


def deck(cell_text):
    return S.with_models(CORNER, (ROOT / "benches" / "coload.sp").read_text(), [cell_text])


def shared_carry(text):
    """The pass devices that take CARRY take CO instead."""
    out, count = re.subn(r"^(XMN1[14] \S+ \S+) CARRY ", r"\1 CO ", text, flags=re.M)
    assert count == 2, text
    return out


@pytest.mark.parametrize("variant,passes", [("private", True), ("shared", False)])
def test_bench_sees_the_co_load(tmp_path, variant, passes):
    text = subckt(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)
    if variant == "shared":
        text = shared_carry(text)
    figs = S.run_deck(tmp_path, deck(text))
    pct = figs["csink_s_co_load_pct"]
    print(f"{variant} carry: CI to S changes by {pct:.1f} % between 2 fF and 300 fF on CO")
    assert (pct <= BOUND_PCT) == passes, pct
