# ---------------------------------------------------------------------------------------------
# test_rca8_spef.py: the block's SPEF writer and a second reading
# ---------------------------------------------------------------------------------------------
import re
import subprocess
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import rca8  # noqa: E402
import ripple  # noqa: E402
import spef  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
BLOCK = ROOT / "build" / "block"
LIBERTY = ROOT / "lib" / "vosum_typ_1p20V_25C.lib"
FF = 1e-15


# -- spef.value ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, farad", [
    ("1.5f", 1.5e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3),
    ("7meg", 7e6), ("7MEG", 7e6), ("8", 8.0), ("8.7526e-16", 8.7526e-16), ("2.5E+3f", 2.5e-12),
    ("2fF", 2e-15)])
def test_value_reads_each_scale(text, farad):
    assert spef.value(text, "here") == pytest.approx(farad, rel=1e-12)


# ngspice's other scale factors, each with the value ngspice gives it
@pytest.mark.parametrize("text, farad", [("1a", 1e-18), ("1g", 1e9), ("1t", 1e12), ("1mil", 25.4e-6)])
def test_value_reads_the_other_ngspice_scales(text, farad):
    assert spef.value(text, "here") == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "x1f", "1.2.3f", "1,5f", "--1f"])
def test_garbled_value_fails(text):
    with pytest.raises(spef.SpefError, match="here: cannot read the value"):
        spef.value(text, "here")


# -- spef.net_caps on small netlists ---------------------------------------------------------
# Values are powers of two, so that each total tells which capacitors it took.
FIXTURE = """\
* fixture, two subcircuits
.subckt other A B
C90 A B 64f
.ends other
.subckt top A B C VSS
C1 A 0 1f
C2 A
+ B 2f
C3 B gnd 4f
C4 B C 8f
C5 C VSS 16f
X1 A B other
.ends top
.subckt after A
C91 A 0 128f
.ends after
"""


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_net_caps_of_one_subckt(tmp_path):
    caps = spef.net_caps(netlist(tmp_path, FIXTURE), "top")
    assert set(caps) == {"A", "B", "C", "VSS"}
    assert caps["A"] == pytest.approx(3 * FF)       # C1 and the continued C2
    assert caps["B"] == pytest.approx(14 * FF)      # C2, C3 and C4
    assert caps["C"] == pytest.approx(24 * FF)      # C4 and C5
    assert caps["VSS"] == pytest.approx(16 * FF)


def test_net_caps_of_the_other_subckt(tmp_path):
    assert spef.net_caps(netlist(tmp_path, FIXTURE), "other") == pytest.approx({"A": 64 * FF, "B": 64 * FF})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="missing"):
        spef.net_caps(tmp_path / "none.spice", "top")


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no .subckt nokit"):
        spef.net_caps(netlist(tmp_path, FIXTURE), "nokit")


def test_capacitor_with_too_few_fields_fails(tmp_path):
    text = FIXTURE.replace("C4 B C 8f", "C4 B 8f")
    with pytest.raises(spef.SpefError, match=r"cell.spice:\d+: cannot read the capacitor 'C4 B 8f'"):
        spef.net_caps(netlist(tmp_path, text), "top")


@pytest.mark.parametrize("farad", ["-8f", "-1e-21"])
def test_negative_capacitor_fails(tmp_path, farad):
    text = FIXTURE.replace("C4 B C 8f", f"C4 B C {farad}")
    with pytest.raises(spef.SpefError, match=f"negative capacitance {farad}"):
        spef.net_caps(netlist(tmp_path, text), "top")


def test_zero_capacitor_is_read(tmp_path):
    caps = spef.net_caps(netlist(tmp_path, FIXTURE.replace("C4 B C 8f", "C4 B C 0")), "top")
    assert caps["B"] == pytest.approx(6 * FF) and caps["C"] == pytest.approx(16 * FF)


def test_garbled_capacitor_value_fails(tmp_path):
    text = FIXTURE.replace("C4 B C 8f", "C4 B C 8,0f")
    with pytest.raises(spef.SpefError, match="cannot read the value '8,0f'"):
        spef.net_caps(netlist(tmp_path, text), "top")


# -- spef.routed_caps on a block of two instances --------------------------------------------
# x_a -> u0.A, u0.Y -> n1 -> u1.A, u1.Y -> x_s; A holds 1 fF of inner wiring, Y 2 fF.
def two_buffers():
    rows = [rca8.Instance(f"u{k}", "BUF", {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS", "VBN": "VBN"})
            for k, (a, y) in enumerate((("x_a", "n1"), ("n1", "x_s")))]
    return rca8.Block("two", inputs=[("x_a", 0)], outputs=[("x_s", 0)], instances=rows)


CELL_CAPS = {"BUF": {"A": 1 * FF, "Y": 2 * FF, "VDD": 9 * FF, "VSS": 9 * FF, "VBN": 9 * FF}}


def test_routed_caps_take_the_pins_away():
    block_caps = {"x_a": 5 * FF, "n1": 10 * FF, "x_s": 6 * FF, "VDD": 50 * FF}
    caps = spef.routed_caps(two_buffers(), block_caps, CELL_CAPS)
    assert caps == pytest.approx({"x_a": 4 * FF, "n1": 7 * FF, "x_s": 4 * FF})


def test_pins_just_past_the_tolerance_fail():
    # n1's pins hold 3 fF inside the cells
    block_caps = {"x_a": 5 * FF, "n1": 3 * FF - spef.SPLIT_TOLERANCE - 0.001 * FF, "x_s": 6 * FF}
    with pytest.raises(spef.SpefError, match="net n1: its pins' inner wiring, 3.00 fF, exceeds"):
        spef.routed_caps(two_buffers(), block_caps, CELL_CAPS)


def test_pins_just_within_the_tolerance_clamp_to_zero():
    block_caps = {"x_a": 5 * FF, "n1": 3 * FF - spef.SPLIT_TOLERANCE + 0.001 * FF, "x_s": 6 * FF}
    assert spef.routed_caps(two_buffers(), block_caps, CELL_CAPS)["n1"] == 0.0


def test_net_missing_from_the_block_fails():
    with pytest.raises(spef.SpefError, match="net n1 has no capacitance in the block's extraction"):
        spef.routed_caps(two_buffers(), {"x_a": 5 * FF, "x_s": 6 * FF}, CELL_CAPS)


def test_pin_missing_from_a_cell_fails():
    cell_caps = {"BUF": {"A": 1 * FF}}
    with pytest.raises(spef.SpefError, match="BUF: pin Y has no capacitance in the cell's extraction"):
        spef.routed_caps(two_buffers(), {"x_a": 5 * FF, "n1": 10 * FF, "x_s": 6 * FF}, cell_caps)


# -- second reading on the real build --------------------------------------------------------
# csink_carry4 joins csink_bit3's CO to csink_bit4's CI; cpl_carryn4 joins the complements.
NETS = {"csink_carry4": ("FA_CSINK_X1", ("CO", "CI")), "cpl_carryn4": ("FA_CPL_X1", ("CON", "CIN"))}
CAPACITOR = re.compile(r"^C\w*\s+(\S+)\s+(\S+)\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


def summed(path, subckt):
    """Farads on each net, read by this test alone: one subcircuit, capacitor values in plain
    numbers as Magic writes them; any other capacitor line fails."""
    text = path.read_text()
    assert re.findall(r"^\.subckt (\S+)", text, re.M | re.I) == [subckt], f"{path}: not one .subckt {subckt}"
    assert not re.search(r"^\+", text, re.M), f"{path}: continuation lines, which this reading does not join"
    out = {}
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            match = CAPACITOR.match(line)
            assert match, f"{path}: capacitor line {line!r} not in plain numbers"
            for net in {match.group(1), match.group(2)}:
                out[net] = out.get(net, 0.0) + float(match.group(3))
    return out


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The SPEF of the block's extraction, written by spef.py's command line as make ripple does."""
    netlist = EXTRACTED / f"{rca8.TOP}.spice"
    assert netlist.is_file(), f"{netlist}: missing; run signoff extract signoff/rca8.toml {rca8.TOP}"
    out = tmp_path_factory.mktemp("spef") / f"{rca8.TOP}.spef"
    done = subprocess.run([sys.executable, str(ROOT / "blocks" / "rca8" / "spef.py"), str(netlist),
                           "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def d_net(path, net):
    found = re.findall(rf"^\*D_NET {re.escape(net)} (\S+)$", path.read_text(), re.M)
    assert len(found) == 1, f"{path}: {len(found)} *D_NET lines for {net}"
    return float(found[0])


@pytest.mark.parametrize("net", NETS)
def test_second_reading_of_a_carry_net(written, net):
    cell, pins = NETS[net]
    block = summed(EXTRACTED / f"{rca8.TOP}.spice", rca8.TOP)
    inner = summed(EXTRACTED / f"{cell}.spice", cell)
    routed = (block[net] - sum(inner[pin] for pin in pins)) / FF
    assert routed > 0
    assert d_net(written, net) == pytest.approx(routed, abs=0.01)


def run_sta(spef_path, nets, work):
    """OpenSTA reads the block, the typical Liberty and one SPEF, and reports nets in fF."""
    script = work / "nets.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {BLOCK / f'{rca8.TOP}.v'}",
        f"link_design {rca8.TOP}",
        f"read_spef {spef_path}",
        "set_cmd_units -capacitance fF"] + [f"report_net -digits 4 {net}" for net in nets]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                          capture_output=True, text=True, timeout=ripple.STA_LIMIT_S)
    return done


def wire_caps(text):
    """Each reported net's wire capacitance: one value, or its least and greatest."""
    found = re.findall(r"^Net (\S+)\n(?:.*\n)*? Wire capacitance: ([\d.]+)(?:-([\d.]+))?$", text, re.M)
    return {net: (float(least), float(greatest or least)) for net, least, greatest in found}


def test_opensta_reads_the_spef_alike(written, tmp_path):
    done = run_sta(written, NETS, tmp_path)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    assert not re.search(r"warning|error", done.stdout, re.I), done.stdout
    found = wire_caps(done.stdout)
    assert sorted(found) == sorted(NETS), done.stdout
    for net in NETS:
        assert found[net] == pytest.approx((d_net(written, net),) * 2, abs=1e-4), net


def test_opensta_warns_of_a_net_it_cannot_find(written, tmp_path):
    # the check above would catch a SPEF net that the Verilog lacks
    wrong = tmp_path / "wrong.spef"
    wrong.write_text(written.read_text().replace("*D_NET csink_carry4 ", "*D_NET csink_carry99 "))
    done = run_sta(wrong, ["csink_carry4"], tmp_path)
    assert re.search(r"^Warning \d+: .*net csink_carry99 not found", done.stdout, re.M), done.stdout
