# ---------------------------------------------------------------------------------------------
# test_rca8_kit.py: rca8_kit's kit readings, ripple deck and delay table
# ---------------------------------------------------------------------------------------------
import importlib.util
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


# ---------------------------------------------------------------------------------------------
# kit_ripple.py: the block's ports, its deck and its delay table
# ---------------------------------------------------------------------------------------------
_spec = importlib.util.spec_from_file_location("kit_ripple", ROOT / "blocks" / "rca8_kit" / "kit_ripple.py")
kit_ripple = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_ripple)
bench = kit_ripple.bench
KitError = kit_ripple.KitError
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
RUN = {"date": "2026-12-20 22:00 UTC", "commit": "0" * 40, "describe": "0000000", "logs": "logs"}


def kit_ports(bits=8, supplies=("VSS", "VDD")):
    return ([f"kit_a[{i}]" for i in range(bits)] + [f"kit_b[{i}]" for i in range(bits)] + ["kit_ci", "kit_co"]
            + [f"kit_s[{i}]" for i in range(bits)] + list(supplies))


def cdl(tmp_path, ports, top="rca8_kit", twice=False):
    """A CDL in the form that OpenROAD's write_cdl gives: ports four to a line after the first."""
    lines = [f".SUBCKT {top} " + " ".join(ports[:5])]
    lines += ["+ " + " ".join(ports[k:k + 4]) for k in range(5, len(ports), 4)]
    lines += ["Xone kit_ci VDD VSS sg13g2_inv_1", f".ENDS {top}"]
    text = "* made up\n.INCLUDE kit.cdl\n" + "\n".join(lines * (2 if twice else 1)) + "\n"
    path = tmp_path / "rca8_kit.cdl"
    path.write_text(text)
    return path


def test_ports_in_order(tmp_path):
    ports = kit_ports()
    assert kit_ripple.subckt_ports(cdl(tmp_path, ports)) == ports


@pytest.mark.parametrize("case", ["missing", "other top", "twice", "repeated port", "no ports"])
def test_ports_refused(tmp_path, case):
    ports = kit_ports()
    path = {"missing": lambda: tmp_path / "none.cdl",
            "other top": lambda: cdl(tmp_path, ports, top="rca8_all"),
            "twice": lambda: cdl(tmp_path, ports, twice=True),
            "repeated port": lambda: cdl(tmp_path, ports + ["kit_ci"]),
            "no ports": lambda: cdl(tmp_path, [])}[case]()
    with pytest.raises(KitError):
        kit_ripple.subckt_ports(path)


def test_deck_follows_the_port_order(tmp_path):
    # the supplies in both orders: the instance line follows the CDL's
    for supplies in (("VSS", "VDD"), ("VDD", "VSS")):
        text = kit_ripple.deck(cdl(tmp_path, kit_ports(supplies=supplies)))
        xdut = next(line for line in text.splitlines() if line.startswith("xdut "))
        assert xdut.split()[-3:-1] == [bench.node(port) for port in supplies]
        assert xdut.split()[-1] == "rca8_kit"


@pytest.mark.parametrize("ports", [kit_ports(bits=7), kit_ports() + ["kit_an[0]"],
                                   kit_ports() + [f"other_{p.split('_', 1)[1]}" for p in kit_ports()[:-2]]])
def test_deck_wants_one_chain_of_eight_bits(tmp_path, ports):
    with pytest.raises((KitError, bench.BenchError)):
        kit_ripple.deck(cdl(tmp_path, ports))


def chain():
    return bench.Chain("kit", 8, False)


def bench_log(folder, corner, skip=None, wrong="0", scale=1.0):
    """A canned run.log of the ripple bench: delay k of the bench's order is 100 + k ps."""
    lines, k = ["Circuit: rca8_kit_ripple"], 0
    for state, _, _ in bench.STATES:
        for edge in bench.EDGES:
            for output in bench.outputs(chain()):
                name = bench.figure(chain(), state, edge, output) + "_ps"
                if name != skip:
                    lines.append(f"{name} = {(100 + k) * scale:.10e}")
                k += 1
    if wrong is not None:
        lines.append(f"kit_wrong = {wrong}")
    path = Path(folder) / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_rows(tmp_path):
    for corner in CORNERS:
        bench_log(tmp_path, corner, scale=2.0 if corner == CORNERS[1] else 1.0)
    text = kit_ripple.table(tmp_path, CORNERS, chain(), RUN)
    lines = text.splitlines()
    assert all(line.startswith("#") for line in lines[:3])
    assert lines[3] == kit_ripple.HEADER
    rows = [line.split(",") for line in lines[4:]]
    per_corner = len(bench.STATES) * len(bench.EDGES) * (8 + 1)
    assert len(rows) == 2 * per_corner
    assert rows[0] == [CORNERS[0], "ab10", "rise", "s0", "100.0"]
    assert rows[per_corner + 1] == [CORNERS[1], "ab10", "rise", "s1", "202.0"]


def test_table_read_by_the_ripple_report(tmp_path):
    # blocks/rca8/ripple.py sets the slower state of the kit's carry-out beside our chains
    for corner in CORNERS:
        bench_log(tmp_path / "logs", corner)
    path = tmp_path / "kit.csv"
    path.write_text(kit_ripple.table(tmp_path / "logs", CORNERS, chain(), RUN))
    ours = [kit_ripple.ripple.Row(corner, "csink", edge, output, {"ab10": 1e-9, "ab01": 2e-9}, None)
            for corner in CORNERS for edge in bench.EDGES for output in bench.outputs(chain())]
    rows = kit_ripple.ripple.kit_rows(ours, path)
    # carry-out, carry-in rising: 100 + 8 ps in ab10, 100 + 26 ps in ab01, the slower 126 ps
    assert rows[2] == f"| {CORNERS[0]} | rise | co | 2000 | 126 |"


@pytest.mark.parametrize("case", ["no log", "a delay missing", "outputs off their rail", "no level count",
                                  "garbled level count"])
def test_table_refused(tmp_path, case):
    log = {"no log": lambda: None,
           "a delay missing": lambda: bench_log(tmp_path, CORNERS[0], skip="kit_ab01_cifall_s7_ps"),
           "outputs off their rail": lambda: bench_log(tmp_path, CORNERS[0], wrong="1"),
           "no level count": lambda: bench_log(tmp_path, CORNERS[0], wrong=None),
           "garbled level count": lambda: bench_log(tmp_path, CORNERS[0], wrong="one")}[case]
    log()
    with pytest.raises((KitError, kit_ripple.ripple.RippleError)):
        kit_ripple.table(tmp_path, CORNERS[:1], chain(), RUN)
