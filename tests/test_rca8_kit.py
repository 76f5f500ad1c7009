# ---------------------------------------------------------------------------------------------
# test_rca8_kit.py: the kit readings of the rca8_kit flow
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLAN = ROOT / "blocks" / "rca8_kit" / "flow" / "plan.tcl"
KIT_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
TECH_LEF = KIT_LEF / "sg13g2_tech.lef"
CELL_LEF = KIT_LEF / "sg13g2_stdcell.lef"


def probe(tmp_path, lefs, call):
    """(exit code, output) of OpenROAD reading the LEFs and printing one plan.tcl reading."""
    script = tmp_path / "probe.tcl"
    script.write_text(f"source {PLAN}\n" + "".join(f"read_lef {lef}\n" for lef in lefs)
                      + f"puts \"reading [{call}]\"\n")
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def reading(output):
    found = re.findall(r"^reading (.*)$", output, flags=re.M)
    assert len(found) == 1, output
    return [float(word) for word in found[0].split()]


def inverter(text):
    """The sg13g2_inv_1 macro of a cell LEF's text."""
    found = re.search(r"^MACRO sg13g2_inv_1\n.*?^END sg13g2_inv_1\n", text, flags=re.M | re.S)
    assert found, "no sg13g2_inv_1 in the kit's cell LEF"
    return found.group(0)


def test_site_size(tmp_path):
    code, output = probe(tmp_path, [TECH_LEF, CELL_LEF], "site_size")
    assert code == 0, output
    size = re.search(r"^SITE\s+CoreSite\n.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", CELL_LEF.read_text(),
                     flags=re.M | re.S)
    assert reading(output) == pytest.approx([float(size.group(1)), float(size.group(2))])


def test_site_missing(tmp_path):
    code, output = probe(tmp_path, [TECH_LEF], "site_size")
    assert code != 0 and "no CoreSite" in output, output


def test_rail_width(tmp_path):
    code, output = probe(tmp_path, [TECH_LEF, CELL_LEF], "rail_width")
    assert code == 0, output
    vdd = re.search(r"PIN VDD\n.*?LAYER Metal1 ;\s*RECT 0 (\S+) \S+ (\S+) ;", inverter(CELL_LEF.read_text()),
                    flags=re.S)
    assert reading(output) == pytest.approx([float(vdd.group(2)) - float(vdd.group(1))])


def test_rail_missing(tmp_path):
    code, output = probe(tmp_path, [TECH_LEF], "rail_width")
    assert code != 0 and "no sg13g2_inv_1" in output, output


@pytest.mark.parametrize("cut", [0, 0.005])
def test_rail_short_of_the_cell(tmp_path, cut):
    # the inverter alone, its VDD rail as wide as the cell or ending 5 nm before its right side
    macro = inverter(CELL_LEF.read_text())
    head = re.split(r"^MACRO ", CELL_LEF.read_text(), maxsplit=1, flags=re.M)[0]
    rail = re.search(r"(PIN VDD\n.*?LAYER Metal1 ;\s*RECT 0 (\S+) )(\S+)( (\S+) ;)", macro, flags=re.S)
    edited = macro[:rail.start(3)] + f"{float(rail.group(3)) - cut:g}" + macro[rail.end(3):]
    lef = tmp_path / "inverter.lef"
    lef.write_text(head + edited + "END LIBRARY\n")
    code, output = probe(tmp_path, [TECH_LEF, lef], "rail_width")
    if cut:
        assert code != 0 and "no Metal1 VDD rail as wide as the cell" in output, output
    else:
        assert code == 0, output
        assert reading(output) == pytest.approx([float(rail.group(5)) - float(rail.group(2))])
