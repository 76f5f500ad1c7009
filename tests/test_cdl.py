# ---------------------------------------------------------------------------------------------
# test_cdl.py: CDL reader on BIAS and on garbled copies
# ---------------------------------------------------------------------------------------------
import re

import pytest

from vosum.cdl import CdlError, read_cdl
from vosum.rules import GRID, R
from vosum.template import snap


@pytest.fixture(scope="module")
def bias_cdl(root):
    return root / "cells" / "BIAS" / "BIAS.cdl"


def test_bias(bias_cdl):
    sub = read_cdl(bias_cdl, "BIAS")
    assert sub.ports == ["VBN", "VBP", "VDD", "VSS"]
    assert sub.directions == {"VBN": "OUTPUT", "VBP": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    assert [(d.name, d.model, d.w, d.l, d.nf) for d in sub.devices] == [
        ("MND", "sg13_lv_nmos", 0.15, 0.13, 1), ("MPR", "sg13_lv_pmos", 0.15, 0.70, 1),
        ("MNR", "sg13_lv_nmos", 0.15, 2.00, 1), ("MPD", "sg13_lv_pmos", 0.60, 0.13, 1)]
    mnd = sub.devices[0]
    assert (mnd.d, mnd.g, mnd.s, mnd.b) == ("VBN", "VBN", "VSS", "VSS")


def _garble(bias_cdl, tmp_path, old, new):
    """A copy of BIAS.cdl with old replaced by new; its path and the line number of the change."""
    text = bias_cdl.read_text()
    assert text.count(old) == 1, old
    line = text[:text.index(old)].count("\n") + 1
    path = tmp_path / "BIAS.cdl"
    path.write_text(text.replace(old, new))
    return path, line


MND = "MND VBN VBN VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1"
GARBLED = {
    "unknown model": (MND, MND.replace("sg13_lv_nmos", "sg13_hv_nmos"), "sg13_hv_nmos"),
    "W under Act.a": (MND, MND.replace("w=0.15u", f"w={snap(R.Act_a - GRID)}u"), "Act.a"),
    "L under Gat.a": (MND, MND.replace("l=0.13u", f"l={snap(R.Gat_a - GRID)}u"), "Gat.a"),
    "W per finger under Act.a": (MND, MND.replace("ng=1", "ng=2"), "Act.a"),
    "W off grid": (MND, MND.replace("w=0.15u", "w=0.152u"), "grid"),
    "unreadable length": (MND, MND.replace("l=0.13u", "l=0.2x"), "0.2x"),
    "no W": (MND, MND.replace(" w=0.15u", ""), "no w"),
    "m other than 1": (MND, MND.replace("m=1", "m=2"), "m other than 1"),
    "too few terminals": (MND, "MND VBN VBN VSS sg13_lv_nmos", "D G S B"),
    "bare parameter": (MND, MND + " fast", "fast"),
    "unknown PININFO kind": ("VBN:O VBP:O", "VBN:X VBP:O", "PININFO"),
    "non-MOS element": (MND, MND + "\nR1 VBN VSS 1k", "R1"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_fails_naming_file_and_line(bias_cdl, tmp_path, case):
    old, new, says = GARBLED[case]
    path, line = _garble(bias_cdl, tmp_path, old, new)
    if case == "non-MOS element":
        line += 1
    with pytest.raises(CdlError, match=re.escape(f"{path}:{line}:") + ".*" + re.escape(says)):
        read_cdl(path, "BIAS")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.cdl"
    with pytest.raises(CdlError, match=re.escape(str(path))):
        read_cdl(path, "BIAS")


def test_no_such_subckt_fails(bias_cdl):
    with pytest.raises(CdlError, match=re.escape(str(bias_cdl)) + ".*NOPE"):
        read_cdl(bias_cdl, "NOPE")


def test_missing_ends_fails(bias_cdl, tmp_path):
    path, _ = _garble(bias_cdl, tmp_path, ".ENDS", "* no end")
    with pytest.raises(CdlError, match=re.escape(str(path)) + ".*no .ENDS"):
        read_cdl(path, "BIAS")


def test_repeated_device_fails(bias_cdl, tmp_path):
    path, _ = _garble(bias_cdl, tmp_path, "MPR VBN", "MND VBN")
    with pytest.raises(CdlError, match="repeats device names"):
        read_cdl(path, "BIAS")


def test_continuation_and_units(bias_cdl, tmp_path):
    # a '+' line joins its device; n scales to um as u does
    path, _ = _garble(bias_cdl, tmp_path, MND, MND.replace(" w=0.15u", "\n+ w=150n"))
    assert read_cdl(path, "BIAS").devices[0].w == 0.15


def test_only_its_subckt_is_read(bias_cdl, tmp_path):
    # a garbled line of another subckt does not stop the reading of BIAS
    path = tmp_path / "two.cdl"
    path.write_text(".SUBCKT OTHER A\nR1 A 0 1k\n.ENDS\n" + bias_cdl.read_text())
    assert len(read_cdl(path, "BIAS").devices) == 4
