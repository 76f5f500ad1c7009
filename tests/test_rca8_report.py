# ---------------------------------------------------------------------------------------------
# test_rca8_report.py: the rca8_all report and its second reading
# ---------------------------------------------------------------------------------------------
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build" / "block"
LEF = ROOT / "build" / "lef"

# report.py reads the DEF through placed.py, its neighbour
sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
_spec = importlib.util.spec_from_file_location("rca8_report", ROOT / "blocks" / "rca8" / "report.py")
report = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(report)
ReportError = report.ReportError
PlacedError = report.PlacedError

UM = 1000       # database units per um of the made-up DEFs


def block_file(name):
    """A file of the folder make block wrote; a missing one fails."""
    path = BLOCK / name
    assert path.is_file(), f"{path}: missing; run make block first"
    return path


@pytest.fixture
def block_copy(tmp_path):
    """A copy of the folder make block wrote, without the report's own outputs."""
    block_file(report.FINAL_DEF)
    copy = tmp_path / "block"
    shutil.copytree(BLOCK, copy, ignore=shutil.ignore_patterns("*.odb", report.REPORT, report.PICTURE))
    return copy


def net_def(wires, units=UM):
    """A DEF of one routed net; wires are NETS statements after ROUTED or NEW."""
    lines = ["VERSION 5.8 ;", "DESIGN t ;", f"UNITS DISTANCE MICRONS {units} ;",
             "DIEAREA ( 0 0 ) ( 2000000 2000000 ) ;", "NETS 1 ;", "    - n ( PIN n ) ( u1 A ) + USE SIGNAL"]
    lines += [f"      {'+ ROUTED' if k == 0 else 'NEW'} {wire}" for k, wire in enumerate(wires)]
    lines[-1] += " ;"
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def vertical(layer, x, length_um, y=0):
    return f"{layer} ( {x} {y} ) ( * {y + round(length_um * UM)} )"


def written(tmp_path, text, name="t.def"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------------------------
# Second reading on the block make built
# ---------------------------------------------------------------------------------------------
def test_def_reading_agrees_with_router_log():
    measured = report.routed_wire(block_file(report.FINAL_DEF))
    logged = report.read_route_log(block_file(report.ROUTE_LOG)).wire
    assert sum(logged.values()) > 0 and sum(measured.values()) > 0, "no routed wire to compare"
    assert report.wire_misses(measured, logged) == []


def test_block_segment_doubled_reads_over(tmp_path):
    logged = report.read_route_log(block_file(report.ROUTE_LOG)).wire
    lines = block_file(report.FINAL_DEF).read_text().splitlines()
    segment = re.compile(r"^\s*(?:\+ ROUTED|NEW) (\S+) \( (\d+) (\d+)(?: \d+)? \) \( (\S+) (\S+)(?: \d+)? \)\s*(;?)$")
    # the least-wired layer, so that one segment is a large share of it
    layer = min((name for name, um in logged.items() if um > 0), key=logged.get)
    found = []
    for k, line in enumerate(lines):
        match = segment.match(line)
        if match and match.group(1) == layer:
            x0, y0 = int(match.group(2)), int(match.group(3))
            x1 = x0 if match.group(4) == "*" else int(match.group(4))
            y1 = y0 if match.group(5) == "*" else int(match.group(5))
            found.append((abs(x1 - x0) + abs(y1 - y0), k))
    length, k = max(found)
    assert length / UM > 2 * report.WIRE_BOUND * logged[layer], f"{layer}: no segment long enough to test"
    original = lines[k].rstrip(" ;")
    copy = re.sub(r"^(\s*)(?:\+ ROUTED|NEW)", r"\1NEW", original)
    lines[k:k + 1] = [original, copy + (" ;" if lines[k].rstrip().endswith(";") else "")]
    doubled = report.routed_wire(written(tmp_path, "\n".join(lines) + "\n"))
    misses = report.wire_misses(doubled, logged)
    assert [m[0] for m in misses] == [layer]
    assert misses[0][1] > misses[0][2] * (1 + report.WIRE_BOUND)


# ---------------------------------------------------------------------------------------------
# Second reading: the bound, both ways and on each layer alone
# ---------------------------------------------------------------------------------------------
def test_segment_doubled_just_past_bound_reads_over(tmp_path):
    logged = {"Metal2": 1000, "Metal3": 0}
    whole = [vertical("Metal2", 0, 949), vertical("Metal2", 480, 51)]
    assert report.wire_misses(report.routed_wire(written(tmp_path, net_def(whole))), logged) == []
    doubled = report.routed_wire(written(tmp_path, net_def(whole + [whole[1]])))
    assert doubled["Metal2"] == pytest.approx(1051)
    assert [m[0] for m in report.wire_misses(doubled, logged)] == ["Metal2"]


def test_segment_doubled_just_inside_bound_agrees(tmp_path):
    logged = {"Metal2": 1000}
    whole = [vertical("Metal2", 0, 951), vertical("Metal2", 480, 49)]
    doubled = report.routed_wire(written(tmp_path, net_def(whole + [whole[1]])))
    assert doubled["Metal2"] == pytest.approx(1049)
    assert report.wire_misses(doubled, logged) == []


def test_segment_lost_just_past_bound_reads_under(tmp_path):
    logged = {"Metal2": 1000}
    lost = report.routed_wire(written(tmp_path, net_def([vertical("Metal2", 0, 949)])))
    assert [m[0] for m in report.wire_misses(lost, logged)] == ["Metal2"]
    kept = report.routed_wire(written(tmp_path, net_def([vertical("Metal2", 0, 951)])))
    assert report.wire_misses(kept, logged) == []


@pytest.mark.parametrize("doubled, other", [("Metal2", "Metal3"), ("Metal3", "Metal2")])
def test_doubled_layer_alone_is_named(tmp_path, doubled, other):
    wires = [vertical("Metal2", 0, 400), f"Metal3 ( 0 0 ) ( {300 * UM} * )"]
    logged = {"Metal2": 400, "Metal3": 300}
    extra = wires[0] if doubled == "Metal2" else wires[1]
    measured = report.routed_wire(written(tmp_path, net_def(wires + [extra])))
    assert [m[0] for m in report.wire_misses(measured, logged)] == [doubled]
    assert measured[other] == pytest.approx(logged[other])


def test_unit_error_reads_off(tmp_path):
    wires = [vertical("Metal2", 0, 500)]
    halved = report.routed_wire(written(tmp_path, net_def(wires, units=2 * UM)))
    assert halved["Metal2"] == pytest.approx(250)
    assert [m[0] for m in report.wire_misses(halved, {"Metal2": 500})] == ["Metal2"]


def test_layer_missing_from_log_is_a_miss():
    assert report.wire_misses({"Metal6": 10.0}, {"Metal2": 0}) == [("Metal6", 10.0, None)]


def test_router_truncation_agrees():
    assert report.wire_misses({"Metal4": 13.97, "Metal5": 0.6}, {"Metal4": 13, "Metal5": 0}) == []
    assert [m[0] for m in report.wire_misses({"Metal5": 1.0}, {"Metal5": 0})] == ["Metal5"]


# ---------------------------------------------------------------------------------------------
# DEF reader
# ---------------------------------------------------------------------------------------------
def test_def_points_stars_extensions_vias_patches(tmp_path):
    wires = ["Metal3 ( 0 0 0 ) ( 10000 * ) ( * 4000 0 )",
             "Metal2 ( 10000 4000 ) Via2_YX",
             "Metal2 ( 0 0 ) RECT ( -100 -570 100 0 )",
             "Metal2 ( 0 0 ) ( 0 2000 ) VIRTUAL ( 5000 2000 ) ( 5000 3000 )",
             "Metal4 MASK 1 ( 0 0 ) ( * 1000 )"]
    measured = report.routed_wire(written(tmp_path, net_def(wires)))
    assert measured == pytest.approx({"Metal3": 14.0, "Metal2": 3.0, "Metal4": 1.0})


def test_special_nets_are_not_read(tmp_path):
    text = net_def([vertical("Metal2", 0, 5)]).replace(
        "NETS 1 ;", "SPECIALNETS 1 ;\n    - VDD + ROUTED Metal1 300 ( 0 0 ) ( 90000 0 ) ;\nEND SPECIALNETS\nNETS 1 ;")
    assert report.routed_wire(written(tmp_path, text)) == pytest.approx({"Metal2": 5.0})


@pytest.mark.parametrize("wire, says", [
    ("Metal2 ( 0 0 ) Via1_XY ( 0 5000 )", "past a via"),
    ("Metal2 ( 0 0 ) ( 5000 5000 )", "not orthogonal"),
    ("Metal2 ( * 0 ) ( 0 5000 )", "opens with"),
    ("Metal2 ( 0 ) ( 0 5000 )", "not x y"),
    ("Metal2 ( 0 zero ) ( 0 5000 )", "no coordinate"),
])
def test_garbled_wire_fails(tmp_path, wire, says):
    path = written(tmp_path, net_def([wire]))
    with pytest.raises(ReportError, match=says):
        report.routed_wire(path)


def test_def_without_units_or_nets_fails(tmp_path):
    text = net_def([vertical("Metal2", 0, 5)])
    with pytest.raises(ReportError, match="t.def: no UNITS"):
        report.routed_wire(written(tmp_path, text.replace("UNITS DISTANCE MICRONS 1000 ;\n", "")))
    with pytest.raises(ReportError, match="t.def: no NETS"):
        report.routed_wire(written(tmp_path, text.replace("END NETS", "")))


def test_def_without_diearea_fails(tmp_path):
    text = re.sub(r"^DIEAREA.*\n", "", block_file(report.FINAL_DEF).read_text(), flags=re.M)
    with pytest.raises(PlacedError, match="6_final.def: no DIEAREA"):
        report.read_def(written(tmp_path, text, report.FINAL_DEF))


def test_def_with_short_components_fails(tmp_path):
    text = block_file(report.FINAL_DEF).read_text()
    text = re.sub(r"^\s*- csink_bit0 .*\n", "", text, count=1, flags=re.M)
    with pytest.raises(PlacedError, match=r"t.def:\d+: COMPONENTS 223 holds 222 entries"):
        report.read_def(written(tmp_path, text))


def test_missing_def_fails(tmp_path):
    with pytest.raises(PlacedError, match="absent.def: DEF missing"):
        report.read_def(tmp_path / "absent.def")


def test_main_names_the_broken_def(block_copy):
    path = block_copy / report.FINAL_DEF
    path.write_text(re.sub(r"^DIEAREA.*\n", "", path.read_text(), flags=re.M))
    with pytest.raises(SystemExit, match="report.py: .*6_final.def: no DIEAREA"):
        report.main([str(block_copy), "--lef", str(LEF)])
    assert not (block_copy / report.REPORT).exists()


# the sections that the DEF reader needs and the floorplan does not read, left empty
EMPTY_NETS = ("SPECIALNETS 0 ;", "END SPECIALNETS", "NETS 0 ;", "END NETS", "END DESIGN")


@pytest.mark.parametrize("order", [1, -1])
def test_core_is_the_box_of_the_rows_in_either_order(tmp_path, order):
    rows = ["ROW ROW_0 vosum_site 2400 5040 N DO 186 BY 1 STEP 480 0 ;",
            "ROW ROW_1 vosum_site 2400 10080 FS DO 186 BY 1 STEP 480 0 ;"][::order]
    text = "\n".join(["VERSION 5.8 ;", "DESIGN t ;", "UNITS DISTANCE MICRONS 1000 ;",
                      "DIEAREA ( 0 0 ) ( 94080 20160 ) ;", *rows, "COMPONENTS 1 ;",
                      "    - t0 TAP + FIXED ( 2400 5040 ) N ;", "END COMPONENTS", *EMPTY_NETS])
    figures = report.floorplan(report.read_def(written(tmp_path, text)), LEF)
    assert figures.core == pytest.approx((89.28, 10.08))
    assert figures.die == pytest.approx((94.08, 20.16))
    assert (figures.rows, figures.sites) == (2, [186])


def test_rows_with_a_gap_fail(tmp_path):
    text = "\n".join(["DESIGN t ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 94080 30240 ) ;",
                      "ROW ROW_0 vosum_site 2400 5040 N DO 186 BY 1 STEP 480 0 ;",
                      "ROW ROW_1 vosum_site 2400 15120 N DO 186 BY 1 STEP 480 0 ;",
                      "COMPONENTS 0 ;", "END COMPONENTS", *EMPTY_NETS])
    with pytest.raises(ReportError, match="gaps"):
        report.floorplan(report.read_def(written(tmp_path, text)), LEF)


@pytest.mark.parametrize("order", [1, -1])
def test_row_on_another_site_fails(tmp_path, order):
    rows = ["ROW ROW_0 vosum_site 2400 5040 N DO 186 BY 1 STEP 480 0 ;",
            "ROW ROW_1 CoreSite 2400 10080 FS DO 186 BY 1 STEP 480 0 ;"][::order]
    text = "\n".join(["DESIGN t ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 94080 20160 ) ;",
                      *rows, "COMPONENTS 0 ;", "END COMPONENTS", *EMPTY_NETS])
    with pytest.raises(ReportError, match="t.def: row ROW_1 is on site CoreSite, not vosum_site"):
        report.floorplan(report.read_def(written(tmp_path, text)), LEF)


# ---------------------------------------------------------------------------------------------
# Router log
# ---------------------------------------------------------------------------------------------
def test_block_log_figures():
    route = report.read_route_log(block_file(report.ROUTE_LOG))
    assert route.vias_total == sum(route.vias.values()) > 0
    assert route.threads >= 1 and route.violations >= 0
    assert set(route.wire) >= {"Metal2", "Metal3"}


def test_log_without_wire_summary_fails(tmp_path):
    text = block_file(report.ROUTE_LOG).read_text()
    cut = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("Total wire length"))
    with pytest.raises(ReportError, match="3_route.log: no wire length summary"):
        report.read_route_log(written(tmp_path, cut, report.ROUTE_LOG))


def test_log_of_unfinished_router_fails(tmp_path):
    text = block_file(report.ROUTE_LOG).read_text()
    cut = text[:text.index("Complete detail routing")]
    with pytest.raises(ReportError, match="3_route.log: no 'Complete detail routing'"):
        report.read_route_log(written(tmp_path, cut, report.ROUTE_LOG))


def test_log_without_violation_count_fails(tmp_path):
    text = re.sub(r"Number of violations = \d+", "", block_file(report.ROUTE_LOG).read_text())
    with pytest.raises(ReportError, match="no 'Number of violations"):
        report.read_route_log(written(tmp_path, text, report.ROUTE_LOG))


def test_up_via_rows_that_do_not_add_up_fail(tmp_path):
    text = block_file(report.ROUTE_LOG).read_text()
    text = re.sub(r"(\n\s+Metal1\s+)(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1), text)
    with pytest.raises(ReportError, match="up-via rows add to"):
        report.read_route_log(written(tmp_path, text, report.ROUTE_LOG))


def test_multi_cut_up_via_rows(tmp_path):
    text = "\n".join(["Using 2 thread(s).", "Number of violations = 0.", "Complete detail routing.",
                      "Total wire length = 10 um.", "Total wire length on LAYER Metal2 = 10 um.",
                      "Total number of vias = 12.", "Up-via summary (total 12):", "",
                      "        single-cut     multi-cut    total", "-" * 40,
                      "  Metal1     6 ( 75.0%)    2 ( 25.0%)    8",
                      "  Metal2     4 (100.0%)    0 (  0.0%)    4", "-" * 40,
                      "            10 ( 83.3%)    2 ( 16.7%)   12", ""])
    route = report.read_route_log(written(tmp_path, text))
    assert route.vias == {"Metal1": 8, "Metal2": 4}


def test_kit_cut_layers():
    cuts = report.cut_layers(report.tech_lef_path())
    assert cuts["Metal1"] == ("Via1", "Metal2")
    assert cuts["Metal5"] == ("TopVia1", "TopMetal1")


# ---------------------------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------------------------
def test_missing_seconds_fails(block_copy):
    (block_copy / "3_route.seconds").unlink()
    with pytest.raises(ReportError, match="3_route.seconds: missing"):
        report.step_seconds(block_copy)


@pytest.mark.parametrize("text", ["", "fast", "-1.0", "nan"])
def test_garbled_seconds_fail(block_copy, text):
    (block_copy / "2_pdn.seconds").write_text(text)
    with pytest.raises(ReportError, match="2_pdn.seconds"):
        report.step_seconds(block_copy)


def test_unknown_step_fails(block_copy):
    (block_copy / "7_extra.seconds").write_text("1.0\n")
    with pytest.raises(ReportError, match="7_extra"):
        report.step_seconds(block_copy)


# ---------------------------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------------------------
VIOLATION = ("violation type: Short\n"
             "\tsrcs: net:csink_a[0] net:csink_b[0] iterm:csink_bit0/A\n"
             "\tbbox = (11.2000, 42.7400) - (11.4000, 43.0000) on Layer Metal2\n")


def test_violations_are_read(tmp_path):
    second = VIOLATION.replace("Short", "Metal2 spacing").replace("iterm:csink_bit0/A", "iterm:cpl_bit7/SN bterm:cpl_co")
    found = report.read_violations(written(tmp_path, VIOLATION + second, report.ROUTE_DRC))
    assert [(v.kind, v.layer, v.pins, v.others) for v in found] == [
        ("Short", "Metal2", [("csink_bit0", "A")], []),
        ("Metal2 spacing", "Metal2", [("cpl_bit7", "SN")], ["bterm:cpl_co"])]
    assert found[0].nets == ["csink_a[0]", "csink_b[0]"] and found[0].box == (11.2, 42.74, 11.4, 43.0)


def test_violation_lists_cell_and_pin(block_copy):
    (block_copy / report.ROUTE_DRC).write_text(VIOLATION)
    log = block_copy / report.ROUTE_LOG
    text = log.read_text()
    last = text.rindex("Number of violations = ")
    log.write_text(text[:last] + re.sub(r"= \d+", "= 1", text[last:], count=1))
    out = report.report(block_copy, LEF)
    assert "ended with 1 violations" in out
    assert "| Short | Metal2 |" in out and "csink_bit0 (FA_CSINK_X1) A" in out


def test_violations_that_the_log_does_not_count_fail(block_copy):
    route = report.read_route_log(block_copy / report.ROUTE_LOG)
    (block_copy / report.ROUTE_DRC).write_text(VIOLATION * (route.violations + 1))
    with pytest.raises(ReportError, match="route_drc.rpt"):
        report.report(block_copy, LEF)


def test_garbled_violation_fails(tmp_path):
    path = written(tmp_path, VIOLATION.replace("\tbbox", "\tbox"), report.ROUTE_DRC)
    with pytest.raises(ReportError, match="route_drc.rpt: violation"):
        report.read_violations(path)


# ---------------------------------------------------------------------------------------------
# Whole report
# ---------------------------------------------------------------------------------------------
def test_report_of_the_block(block_copy):
    out = report.report(block_copy, LEF)
    head = out.split("## 1.")[0]
    for word in ("commit", "git describe --always --dirty", "os.sched_getaffinity", "`make block`"):
        assert word in head
    assert [int(n) for n in re.findall(r"^## (\d)\.", out, re.M)] == [1, 2, 3, 4, 5]
    assert (block_copy / report.PICTURE).stat().st_size > 0
    assert "| all steps |" in out and "| FA_CSRC_X1 | 8 |" in out


def test_report_without_gds_fails(block_copy):
    (block_copy / report.FINAL_GDS).unlink()
    with pytest.raises(ReportError, match="6_final.gds: missing"):
        report.report(block_copy, LEF)


def test_main_names_the_missing_file(block_copy):
    (block_copy / "5_merge.seconds").unlink()
    with pytest.raises(SystemExit, match="5_merge.seconds: missing"):
        report.main([str(block_copy), "--lef", str(LEF)])
    assert not (block_copy / report.REPORT).exists()
