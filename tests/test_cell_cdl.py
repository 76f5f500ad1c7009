# ---------------------------------------------------------------------------------------------
# test_cell_cdl.py: drawn devices against the CDL, fingers included
# ---------------------------------------------------------------------------------------------
import pytest

from vosum.cdl import read_cdl
from vosum.cell import Cell, CellError, check_against_cdl
from vosum.devices import chain

CDL = """.SUBCKT T A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=2
.ENDS
"""


def drawn(fingers, width=0.4, gates=None):
    """A cell holding MN1 as the named fingers of one strip: Y | A | VSS | A | Y ..."""
    cell = Cell("T", 4)
    _, devs = chain("nmos", width, [0.13] * len(fingers))
    for k, (name, m) in enumerate(zip(fingers, devs)):
        left, right = ("Y", "VSS") if k % 2 == 0 else ("VSS", "Y")
        cell.devices.append((name, m, {"r0": left, "r1": right, "G": (gates or {}).get(name, "A")}))
    for port in ("A", "Y"):
        cell.pins[port] = []
    return cell


@pytest.fixture
def sub(tmp_path):
    path = tmp_path / "T.cdl"
    path.write_text(CDL)
    return read_cdl(path, "T")


def test_two_fingers_make_the_device(sub):
    check_against_cdl(drawn(["MN1.1", "MN1.2"]), sub)


@pytest.mark.parametrize("fingers,width,gates,words", [
    (["MN1.1", "MN1.3"], 0.4, None, "placed as"),
    (["MN1"], 0.8, None, "nf=1"),
    (["MN1.1", "MN1.2"], 0.3, None, "W=0.6"),
    (["MN1.1", "MN1.2"], 0.4, {"MN1.2": "B"}, "nets"),
])
def test_fingers_that_differ_fail(sub, fingers, width, gates, words):
    with pytest.raises(CellError, match=words):
        check_against_cdl(drawn(fingers, width, gates), sub)


def test_a_finger_of_another_length_fails(sub):
    cell = drawn(["MN1.1", "MN1.2"])
    inst, m, nets = cell.devices[1]
    m.l = 0.15
    with pytest.raises(CellError, match="L="):
        check_against_cdl(cell, sub)
