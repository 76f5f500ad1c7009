# ---------------------------------------------------------------------------------------------
# test_liberty.py: the kit's grid and the Liberty writer
# ---------------------------------------------------------------------------------------------
import copy
import json
import math
import re
import subprocess

import pytest

import charfixture
from vosum.views import liberty

CORNERS = tuple(charfixture.CORNERS)
TYP = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def lef(root):
    folder = root / "build" / "lef" / "cells"
    assert all((folder / f"{name}.lef").is_file() for name in ("FA_CSINK_X1", "BIAS", "TAP", "FILL")), \
        f"{folder}: the cells' LEF missing; run make"
    return folder


def written(corner, lef, records=None):
    return liberty.library_text(corner, records or charfixture.records(corner), lef, "test")


def refused(message, corner=TYP, lef=None, records=None):
    with pytest.raises(liberty.LibertyError, match=message):
        written(corner, lef, records)


def csink(corner=TYP):
    return charfixture.adder(corner)


def arc(record, related, pin):
    return next(a for a in record["arcs"] if (a["related_pin"], a["pin"]) == (related, pin))


# The kit's grid, units and conditions

def _template_by_regex(text):
    """index_1 and index_2 of the one lu_table_template over input_net_transition, read with a
    plain regex on the template block."""
    blocks = re.findall(r"lu_table_template\s*\(\s*\w+\s*\)\s*\{([^}]*)\}", text)
    found = [b for b in blocks if re.search(r"variable_1\s*:\s*input_net_transition\s*;", b)]
    assert len(found) == 1
    return [[float(v) for v in re.search(rf'{key}\s*\(\s*"([^"]*)"', found[0]).group(1).split(",")]
            for key in ("index_1", "index_2")]


@pytest.mark.parametrize("corner", CORNERS)
def test_grid_is_the_kits_template(corner):
    text = liberty.kit_path(corner).read_text()
    slews, loads = _template_by_regex(text)
    assert re.search(r'time_unit\s*:\s*"1ns"', text) and re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text)
    grid_slews, grid_loads = liberty.grid(corner)
    assert len(grid_slews) == len(slews) == 7 and len(grid_loads) == len(loads) == 7
    assert grid_slews == pytest.approx([v * 1e-9 for v in slews], rel=1e-12)
    assert grid_loads == pytest.approx([v * 1e-12 for v in loads], rel=1e-12)
    assert (slews[0], slews[-1], loads[0], loads[-1]) == (0.0186, 2.5074, 0.001, 0.3)


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_units_thresholds_and_conditions(corner):
    k = liberty.kit(corner)
    text = k.path.read_text()
    # internal energy: capacitive_load_unit x voltage_unit^2 = 1 pF x 1 V^2 = 1 pJ
    assert k.scale == {"time": 1e-9, "voltage": 1.0, "capacitance": 1e-12, "leakage": 1e-12, "energy": 1e-12}
    assert re.search(r'leakage_power_unit\s*:\s*"1pW"', text) and re.search(r'voltage_unit\s*:\s*"1V"', text)
    inv = re.search(r"cell \(sg13g2_inv_1\).*?rise_power.*?values \( \\\s*\"([^\"]*)\"", text, re.S)
    assert 0.001 < float(inv.group(1).split(",")[0]) < 0.002   # about 1.5 fJ, written in pJ
    assert {k.thresholds[f"slew_{end}_threshold_pct_{edge}"] for end in ("lower",) for edge in ("rise", "fall")} == {20}
    assert {k.thresholds[f"slew_upper_threshold_pct_{edge}"] for edge in ("rise", "fall")} == {80}
    assert {k.thresholds[f"{side}_threshold_pct_{edge}"] for side in ("input", "output") for edge in ("rise", "fall")} == {50}
    vdd = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    temp = float(re.search(r"nom_temperature\s*:\s*([-\d.]+)", text).group(1))
    assert (k.nominal["nom_voltage"], k.nominal["nom_temperature"]) == (vdd, temp)
    assert (k.conditions["voltage"], k.conditions["temperature"]) == (vdd, temp)
    assert (vdd, temp) == charfixture.CORNERS[corner][1:3]


def test_kit_of_an_unknown_corner_fails():
    with pytest.raises(liberty.LibertyError, match="the kit has no Liberty"):
        liberty.kit("nokit")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(liberty.LibertyError, match="PDK_ROOT is not set"):
        liberty.grid(TYP)


# Points of the index range

@pytest.mark.parametrize("axis", ("slew", "load"))
@pytest.mark.parametrize("end", ("first", "last"))
def test_point_just_outside_each_end_is_refused(axis, end):
    k = liberty.kit(TYP)
    slews, loads = liberty.grid(TYP)
    values = slews if axis == "slew" else loads
    edge = values[0] if end == "first" else values[-1]
    outward = -1 if end == "first" else 1
    just_in = edge * (1 + outward * liberty.SAME / 10)
    just_out = edge * (1 + outward * liberty.SAME * 10)
    point = {"slew": slews[3], "load": loads[3]}
    liberty.check_point(k, **(point | {axis: edge}), where="test")
    liberty.check_point(k, **(point | {axis: just_in}), where="test")
    with pytest.raises(liberty.LibertyError, match="outside the kit's index"):
        liberty.check_point(k, **(point | {axis: just_out}), where="test")


@pytest.mark.parametrize("bad", (None, "0.1", math.nan, math.inf))
def test_point_that_is_no_number_is_refused(bad):
    k = liberty.kit(TYP)
    with pytest.raises(liberty.LibertyError, match="is not a number"):
        liberty.check_point(k, bad, liberty.grid(TYP)[1][0], where="test")


@pytest.mark.parametrize("key, at, factor", (("slews", -1, 1 + 1e-6), ("slews", 0, 1 - 1e-6),
                                             ("loads", -1, 1 + 1e-6), ("loads", 0, 1 - 1e-6)))
def test_record_axis_past_the_kits_range_is_refused(lef, key, at, factor):
    record = csink()
    record[key][at] *= factor
    refused(f"FA_CSINK_X1: {key}: the .* is outside the kit's index", lef=lef, records=[record])


# Refusals of the writer

def test_row_one_short_is_refused(lef):
    record = csink()
    arc(record, "A", "S")["rise"]["delay"][3].pop()
    refused(r"FA_CSINK_X1: arc A to S, rise delay: row 4 has 6 values, not 7", lef=lef, records=[record])


def test_none_in_a_table_is_refused(lef):
    record = csink()
    arc(record, "CI", "CO")["fall"]["energy"][6][0] = None
    refused(r"FA_CSINK_X1: arc CI to CO, fall energy: row 7, value 1: None is not a number", lef=lef, records=[record])


def test_table_one_row_short_is_refused(lef):
    record = csink()
    arc(record, "B", "S")["fall"]["transition"].pop()
    refused(r"arc B to S, fall transition: 6 rows, not 7", lef=lef, records=[record])


def test_table_one_row_long_is_refused(lef):
    record = csink()
    table = arc(record, "B", "S")["fall"]["delay"]
    table.append(list(table[-1]))
    refused(r"arc B to S, fall delay: 8 rows, not 7", lef=lef, records=[record])


def test_missing_table_is_refused(lef):
    record = csink()
    del arc(record, "A", "CO")["rise"]["transition"]
    refused(r"arc A to CO rise: no transition", lef=lef, records=[record])


@pytest.mark.parametrize("bad", (math.nan, math.inf, -math.inf))
def test_non_finite_value_is_refused(lef, bad):
    record = csink()
    arc(record, "A", "S")["rise"]["delay"][0][0] = bad
    refused(r"arc A to S, rise delay: row 1, value 1: .* is not finite", lef=lef, records=[record])


def test_non_finite_value_in_a_json_file_is_refused(lef, tmp_path):
    # Python's JSON reader takes NaN; the writer must not
    record = csink()
    arc(record, "B", "CO")["fall"]["transition"][2][5] = math.nan
    path = tmp_path / "FA_CSINK_X1.json"
    path.write_text(json.dumps(record))
    assert "NaN" in path.read_text()
    with pytest.raises(liberty.LibertyError, match=r"arc B to CO, fall transition: row 3, value 6: nan is not finite"):
        liberty.library_text(TYP, [liberty.load(path)], lef, "test", [str(path)])


@pytest.mark.parametrize("value", (0.0, -1e-12))
def test_transition_not_above_zero_is_refused(lef, value):
    record = csink()
    arc(record, "CI", "S")["rise"]["transition"][0][0] = value
    refused(r"arc CI to S, rise transition: row 1, value 1: .* is not above zero", lef=lef, records=[record])


def test_delay_and_energy_may_be_zero_or_negative(lef):
    # only transitions must be above zero: a fast input edge can give a negative delay, and
    # the kit itself lists negative internal energies
    record = csink()
    arc(record, "A", "S")["rise"]["delay"][0][0] = -1e-12
    arc(record, "A", "S")["rise"]["energy"][0][0] = -1e-16
    written(TYP, lef, [record])


@pytest.mark.parametrize("key", ("capacitance", "rise_capacitance", "fall_capacitance"))
@pytest.mark.parametrize("value", (0.0, -1.6e-15))
def test_input_capacitance_not_above_zero_is_refused(lef, key, value):
    record = csink()
    record["pins"][1][key] = value
    refused(rf"pin B {key}: .* is not above zero", lef=lef, records=[record])


@pytest.mark.parametrize("value", (0.0, -1e-13))
def test_max_capacitance_not_above_zero_is_refused(lef, value):
    record = csink()
    record["pins"][3]["max_capacitance"] = value
    refused(r"pin S max_capacitance: .* is not above zero", lef=lef, records=[record])


def test_negative_leakage_is_refused(lef):
    record = csink()
    record["leakage"][2]["power"] = -1e-12
    refused(r"leakage state '!A&B&!CI' power: .* is below 0", lef=lef, records=[record])


@pytest.mark.parametrize("key", ("cell", "corner", "vdd", "temp", "process", "run", "slews", "loads", "pins",
                                 "arcs", "leakage", "cell_leakage"))
def test_missing_field_is_refused(lef, key):
    record = csink()
    del record[key]
    refused(rf": no {key}$", lef=lef, records=[record])


@pytest.mark.parametrize("key", liberty.RUN_FIELDS)
def test_missing_run_field_is_refused(lef, key):
    record = csink()
    del record["run"][key]
    refused(rf"FA_CSINK_X1: run: no {key}", lef=lef, records=[record])


def test_run_field_that_would_close_the_comment_is_refused(lef):
    record = csink()
    record["run"]["command"] = "make char */"
    refused("cannot stand in a comment", lef=lef, records=[record])


def test_other_corner_is_refused(lef):
    refused(r"corner slow_1p08V_125C, not typ_1p20V_25C", lef=lef, records=[csink("slow_1p08V_125C")])


@pytest.mark.parametrize("key, value", (("vdd", 1.08), ("temp", 125)))
def test_conditions_unlike_the_kits_are_refused(lef, key, value):
    record = csink()
    record[key] = value
    refused(rf"FA_CSINK_X1: {key} {value}, and the kit's typ_1p20V_25C has", lef=lef, records=[record])


def test_unknown_sense_is_refused(lef):
    record = csink()
    arc(record, "A", "CO")["sense"] = "positive"
    refused(r"arc A to CO: sense 'positive' is not one of", lef=lef, records=[record])


def test_arc_to_no_pin_is_refused(lef):
    record = csink()
    arc(record, "A", "CO")["pin"] = "COUT"
    refused(r"arc A to COUT: needs an input and an output of the cell", lef=lef, records=[record])


def test_arc_given_twice_is_refused(lef):
    record = csink()
    record["arcs"].append(copy.deepcopy(arc(record, "A", "S")))
    refused(r"arc A to S: stated twice", lef=lef, records=[record])


def test_output_without_arc_is_refused(lef):
    record = csink()
    record["arcs"] = [a for a in record["arcs"] if a["pin"] != "CO"]
    refused(r"FA_CSINK_X1: outputs CO have no arc", lef=lef, records=[record])


def test_function_of_no_pin_is_refused(lef):
    record = csink()
    record["pins"][3]["function"] = "A^B^C"
    refused(r"function of S: 'A\^B\^C' names \['C'\]", lef=lef, records=[record])


def test_cell_given_twice_is_refused(lef):
    refused(r"FA_CSINK_X1 is given twice", lef=lef, records=[csink(), csink()])


def test_no_logic_cell_with_arcs_is_refused(lef):
    record = charfixture.no_logic(TYP, "TAP")
    record["arcs"] = [arc(csink(), "A", "S")]
    refused(r"TAP: arcs or leakage states, and no pins", lef=lef, records=[record])


def test_cell_without_lef_is_refused(tmp_path):
    refused(r"FA_CSINK_X1: LEF .* missing", lef=tmp_path, records=[csink()])


def test_garbled_json_is_refused(tmp_path):
    path = tmp_path / "FA_CSINK_X1.json"
    path.write_text('{"cell": "FA_CSINK_X1", "arcs": [')
    with pytest.raises(liberty.LibertyError, match="cannot read JSON"):
        liberty.load(path)
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.load(tmp_path / "none.json")


def test_json_that_is_no_object_is_refused(lef):
    refused(r"record 1: not a JSON object", lef=lef, records=[[csink()]])


# The written Liberty, read back

def _table(group, kind):
    found = group.all(kind)
    assert len(found) == 1, f"{kind}: {len(found)} tables"
    rows = [[float(v) for v in row.split(",")] for row in found[0].get("values")]
    return found[0], rows


@pytest.mark.parametrize("corner", CORNERS)
def test_written_liberty_reads_back_in_liberty_units(lef, corner):
    records = charfixture.records(corner)
    text = written(corner, lef, records)
    library = liberty.parse(text, "written")
    k = liberty.kit(corner)
    approx = dict(rel=1e-5)
    # ns, pF, pJ (pF x V^2) and pW, as the kit
    assert library.names == [f"vosum_{corner}"]
    assert (library.get("time_unit"), library.get("capacitive_load_unit"), library.get("leakage_power_unit"),
            library.get("voltage_unit")) == ("1ns", ["1", "pf"], "1pW", "1V")
    assert float(library.get("nom_voltage")) == k.nominal["nom_voltage"]
    assert library.named("operating_conditions", library.get("default_operating_conditions")) is not None
    for record in records:
        cell = library.named("cell", record["cell"])
        size = re.search(r"SIZE (\S+) BY (\S+) ;", (lef / f"{record['cell']}.lef").read_text())
        assert float(cell.get("area")) == pytest.approx(float(size[1]) * float(size[2]), rel=1e-9)
        assert float(cell.get("cell_leakage_power")) == pytest.approx(record["cell_leakage"] * 1e12, **approx)
        states = {g.get("when"): float(g.get("value")) for g in cell.all("leakage_power")}
        assert states == {s["when"]: pytest.approx(s["power"] * 1e12, **approx) for s in record["leakage"]}
        assert len(cell.all("pin")) == len(record["pins"])
        for pin in record["pins"]:
            group = cell.named("pin", pin["name"])
            assert group.get("direction") == pin["direction"]
            if pin["direction"] == "input":
                for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert float(group.get(key)) == pytest.approx(pin[key] * 1e12, **approx)
                continue
            assert group.get("function") == pin["function"]
            assert float(group.get("max_capacitance")) == pytest.approx(pin["max_capacitance"] * 1e12, **approx)
        for a in record["arcs"]:
            pin = cell.named("pin", a["pin"])
            timing = [g for g in pin.all("timing") if g.get("related_pin") == a["related_pin"]]
            power = [g for g in pin.all("internal_power") if g.get("related_pin") == a["related_pin"]]
            assert len(timing) == len(power) == 1
            assert (timing[0].get("timing_sense"), timing[0].get("timing_type")) == (a["sense"], "combinational")
            for edge in ("rise", "fall"):
                for kind, table, scale in ((f"cell_{edge}", "delay", 1e9), (f"{edge}_transition", "transition", 1e9)):
                    group, rows = _table(timing[0], kind)
                    assert rows == [pytest.approx([v * scale for v in row], **approx) for row in a[edge][table]]
                    assert [float(v) for v in group.get("index_1")[0].split(",")] == pytest.approx([v * 1e9 for v in record["slews"]], **approx)
                    assert [float(v) for v in group.get("index_2")[0].split(",")] == pytest.approx([v * 1e12 for v in record["loads"]], **approx)
                group, rows = _table(power[0], f"{edge}_power")
                assert rows == [pytest.approx([v * 1e12 for v in row], **approx) for row in a[edge]["energy"]]


def test_no_logic_cells_as_the_kit_lists_them(lef):
    library = liberty.parse(written(TYP, lef), "written")
    fill, tap, bias = (library.named("cell", name) for name in ("FILL", "TAP", "BIAS"))
    assert (fill.get("is_filler_cell"), fill.get("dont_use"), fill.get("dont_touch")) == ("true", "true", "true")
    assert (tap.get("is_tap_cell"), tap.get("dont_use"), tap.get("dont_touch")) == ("true", "true", "true")
    assert (bias.get("dont_use"), bias.get("dont_touch"), bias.get("is_filler_cell")) == ("true", "true", None)
    assert not (fill.groups or tap.groups or bias.groups)
    assert float(bias.get("cell_leakage_power")) == pytest.approx(charfixture.STANDING["BIAS"] * 1e12)


def test_first_lines_name_the_command_and_the_runs(lef):
    records = charfixture.records(TYP)
    records[0]["run"] |= {"command": "make char", "commit": "abc1234", "date": "2026-12-20 18:00 UTC",
                          "cores": 2, "transients": 732, "seconds": 300.0}
    head = written(TYP, lef, records).split("library (")[0]
    assert "Generated by vosum/views/liberty.py" in head.splitlines()[3]
    assert "FA_CSINK_X1: make char, 732 transients" in head
    # a rebuild elsewhere must write the same file, so no commit, date or time enters it
    assert not any(word in head for word in ("abc1234", "2026-12-20", "300.0"))


# The command and the kit's readers

def _write_fixture(tmp_path, corner):
    paths = []
    for record in charfixture.records(corner):
        path = tmp_path / corner / f"{record['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))
        paths.append(str(path))
    return paths


def test_command_writes_through_a_temporary_file(root, lef, tmp_path):
    out = tmp_path / "lib" / f"vosum_{TYP}.lib"
    paths = _write_fixture(tmp_path, TYP)
    assert liberty.main([TYP, *paths, "--out", str(out), "--lef", str(lef)]) == 0
    good = out.read_text()
    assert f"python -m vosum.views.liberty {TYP}" in good
    assert sorted(p.name for p in out.parent.iterdir()) == [out.name]
    # a refused run leaves the earlier file as it was
    record = json.loads((tmp_path / TYP / "FA_CSINK_X1.json").read_text())
    arc(record, "A", "S")["rise"]["delay"][0][0] = None
    (tmp_path / TYP / "FA_CSINK_X1.json").write_text(json.dumps(record))
    assert liberty.main([TYP, *paths, "--out", str(out), "--lef", str(lef)]) == 1
    assert out.read_text() == good


def _tool(args, cwd):
    run = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_it_without_warning(lef, tmp_path, corner):
    path = tmp_path / f"vosum_{corner}.lib"
    path.write_text(written(corner, lef))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    code, text = _tool(["sta", "-no_init", "-exit", str(script)], tmp_path)
    assert code == 0, text
    assert not re.search(r"(?im)^\[?(warning|error)", text), text
    assert "CELLS 4" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_it(lef, tmp_path, corner):
    path = tmp_path / f"vosum_{corner}.lib"
    path.write_text(written(corner, lef))
    code, text = _tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0 and "warning" not in text.lower(), text


def test_opensta_check_sees_a_broken_liberty(lef, tmp_path):
    # the reader test above fails on a Liberty that OpenSTA complains about
    path = tmp_path / "broken.lib"
    path.write_text(written(TYP, lef).replace("timing_sense : non_unate;", "timing_sense : sideways;", 1))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    _, text = _tool(["sta", "-no_init", "-exit", str(script)], tmp_path)
    assert re.search(r"(?im)^\[?(warning|error)", text), text


# The parser

def test_parser_refuses_an_open_group():
    with pytest.raises(liberty.LibertyError, match=r"open:5: group cell \(a\) is not closed"):
        liberty.parse("library (x) {\n  cell (a) {\n    area : 1;\n  \n", "open")


def test_parser_refuses_a_stray_character():
    with pytest.raises(liberty.LibertyError, match=r"bad:2: cannot read"):
        liberty.parse('library (x) {\n  area : 1; \\ x\n}\n', "bad")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="Liberty file missing"):
        liberty.read_liberty(tmp_path / "none.lib")



def test_parser_refuses_a_second_library():
    with pytest.raises(liberty.LibertyError, match="expected one top-level group"):
        liberty.parse("library (x) {\n}\nlibrary (y) {\n}\n", "two")
