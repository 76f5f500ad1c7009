# ---------------------------------------------------------------------------------------------
# test_connectivity.py: opens, shorts and garbled input of small drawings
# ---------------------------------------------------------------------------------------------
import pytest

from vosum.connectivity import ConnectivityError, check
from vosum.drawing import Drawing


def two_wires():
    d = Drawing()
    d.box("Metal1", 0, 0, 2, 0.16)
    d.box("Metal1", 0, 1, 2, 1.16)
    d.label("Metal1_text", "A", 0.1, 0.08)
    d.label("Metal1_text", "B", 0.1, 1.08)
    return d


def test_clean():
    assert check(two_wires()) == ([], [])


def test_short_through_metal1():
    d = two_wires()
    d.box("Metal1", 1.0, 0.1, 1.16, 1.1)
    assert check(d) == ([], [("A", "B")])


def test_short_through_via_and_metal2():
    d = two_wires()
    d.box("Metal2", 1.0, 0.0, 1.2, 1.2)
    d.box("Via1", 1.005, -0.015, 1.195, 0.175)
    d.box("Via1", 1.005, 0.985, 1.195, 1.175)
    assert check(d)[1] == [("A", "B")]


def test_open():
    d = two_wires()
    d.label("Metal1_text", "A", 0.1, 1.08)
    opens, shorts = check(d)
    assert opens == ["A"] and shorts == [("A", "B")]


def test_via_without_metal_fails():
    d = two_wires()
    d.box("Via1", 5, 5, 5.19, 5.19)
    with pytest.raises(ConnectivityError, match="Via1"):
        check(d)


def test_label_off_metal_fails():
    d = two_wires()
    d.label("Metal1_text", "C", 9, 9)
    with pytest.raises(ConnectivityError, match="C at"):
        check(d)
