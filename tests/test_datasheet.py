# ---------------------------------------------------------------------------------------------
# test_datasheet.py: the cells' datasheets against second readings
# ---------------------------------------------------------------------------------------------
import re
import shutil
import struct
import subprocess
import sys

import pytest
from conftest import CELLS

from vosum.views import datasheet as D
from vosum.views import liberty, verilog

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
ADDER = "FA_CSINK_X1"
SAME_PCT = 1.0     # OpenSTA's reading of the kit's table against ours


@pytest.fixture(scope="module")
def files(root):
    return D.sources(root)


@pytest.fixture(scope="module")
def sheets(files):
    return {name: D.text(name, files) for name in CELLS}


def tree(tmp_path, files, names=CELLS):
    """A copy of every file a datasheet reads, ours and the kit's, under tmp_path."""
    copy = D.Sources(tmp_path / "repo", tmp_path / "kit")
    paths = [(files.site_lef(), copy.site_lef()), (files.root / D.LIMITS, copy.root / D.LIMITS),
             (files.kit_lef(), copy.kit_lef())]
    paths += [(files.cdl(n), copy.cdl(n)) for n in names] + [(files.lef(n), copy.lef(n)) for n in names]
    paths += [(files.liberty(c), copy.liberty(c)) for c in CORNERS]
    paths += [(files.kit_liberty(c), copy.kit_liberty(c)) for c in CORNERS]
    for source, target in paths:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return copy


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{path}: {old!r} not found"
    path.write_text(text.replace(old, new, count))


def cell_block(text, name):
    """The text of cell name in a Liberty file, read with a plain regex."""
    m = re.search(rf"^  cell \({name}\) \{{\n(.*?)^  \}}\n", text, re.M | re.S)
    assert m, f"no cell {name}"
    return m.group(1)


# Area against the LEF's SIZE line

@pytest.mark.parametrize("name", CELLS)
def test_area_is_the_lef_size_line(files, sheets, name):
    width, height = map(float, re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", files.lef(name).read_text(), re.M).groups())
    site = float(re.search(r"SIZE\s+(\S+)\s+BY", files.site_lef().read_text()).group(1))
    c = D.gather(name, files)
    assert abs(c.macro.width * c.macro.height - width * height) < 1e-9
    row = f"| {width:g} | {height:g} | {round(width / site)} | {round(width * height, 6):g} |"
    assert row in sheets[name], row


@pytest.mark.parametrize("name", CELLS)
def test_device_count_is_the_cdl_read_by_regex(files, sheets, name):
    lines = re.findall(r"^M\S+\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\b", files.cdl(name).read_text(), re.M)
    if not lines:
        assert "holds no device" in sheets[name]
        return
    counts = [lines.count("sg13_lv_nmos"), lines.count("sg13_lv_pmos")]
    assert re.search(rf"^\| sg13_lv_nmos \| {counts[0]} \|.*\n\| sg13_lv_pmos \| {counts[1]} \|.*\n"
                     rf"\| all \| {sum(counts)} \|", sheets[name], re.M)


# Leakage against the Liberty read by a regex

def _liberty_cells(files, corner):
    return re.findall(r"^  cell \((\w+)\) \{", files.liberty(corner).read_text(), re.M)


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_states_are_the_liberty_read_by_regex(files, corner):
    text = files.liberty(corner).read_text()
    unit = re.search(r'leakage_power_unit : "1([pnu])W"', text).group(1)
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}[unit]
    names = _liberty_cells(files, corner)
    assert ADDER in names and "BIAS" in names
    for name in names:
        block = cell_block(text, name)
        states = [(when, float(value) * scale) for value, when in
                  re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";\s*\}', block)]
        cell_leakage = float(re.search(r"cell_leakage_power : (\S+);", block).group(1)) * scale
        e = D.gather(name, files).entries[corner]
        assert [w for w, _ in e.states] == [w for w, _ in states]
        for (_, got), (_, want) in zip(e.states, states):
            assert abs(got - want) <= 1e-9 * want
        assert abs(e.cell_leakage - cell_leakage) <= 1e-9 * cell_leakage


def test_the_adder_has_standing_states_and_leaking_ones(sheets):
    # the four states with S = 1 hold SI low, and the restorer's sink then conducts
    rows = [line for line in sheets[ADDER].splitlines() if line.startswith("| `") and "&" in line]
    assert len(rows) == 8
    standing = [r for r in rows if "standing current" in r]
    assert len(standing) == 4
    assert all(r.count("uW, standing current") == 2 for r in standing)
    assert all(r.count(" nW") == 2 for r in rows if r not in standing)


# The kit figure against OpenSTA

def _opensta_xor(files, corner, slew_ns, load_pf, folder):
    """{edge: ns} of sg13g2_xor2_1's non_unate A to X arc, as OpenSTA's report_dcalc gives it
    for one instance with that input transition and load."""
    (folder / "xor.v").write_text("module top (a, b, x);\n  input a, b;\n  output x;\n"
                                  f"  {D.KIT_XOR} u1 (.A(a), .B(b), .X(x));\nendmodule\n")
    (folder / "xor.tcl").write_text(f"read_liberty {files.kit_liberty(corner)}\nread_verilog xor.v\n"
                                    f"link_design top\nset_input_transition {slew_ns} [get_ports {{a b}}]\n"
                                    f"set_load {load_pf} [get_ports x]\n"
                                    "report_dcalc -from u1/A -to u1/X -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-exit", "xor.tcl"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    sections = re.split(r"^Arc sense: ", run.stdout, flags=re.M)
    found = [s for s in sections if s.startswith("non_unate")]
    assert len(found) == 1, run.stdout
    delays = {"rise": set(), "fall": set()}
    for edge, value in re.findall(r"^A [v^] -> X ([v^])\n.*?^Delay = (\S+)", found[0], re.M | re.S):
        delays["rise" if edge == "^" else "fall"].add(float(value))
    assert all(len(v) == 1 for v in delays.values()), delays
    return {edge: v.pop() for edge, v in delays.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_xor_delay_is_opensta_reading(files, sheets, tmp_path, corner):
    c = D.gather(ADDER, files)
    points = c.kit[corner]["xor"]
    scale = c.kit[corner]["library"].scale
    slew_ns = points["rise"].slew / scale["time"]
    load_pf = points["rise"].load / scale["capacitance"]
    sta = _opensta_xor(files, corner, slew_ns, load_pf, tmp_path)
    print(f"{corner}: datasheet {points['rise'].value:.6f} / {points['fall'].value:.6f} ns, "
          f"OpenSTA {sta['rise']:.6f} / {sta['fall']:.6f} ns")
    for edge in D.EDGES:
        assert abs(points[edge].value - sta[edge]) <= SAME_PCT / 100 * sta[edge]
        row = f"| {D.KIT_XOR}, A to X, cell_{edge} (ps) |"
        line = next(l for l in sheets[ADDER].splitlines() if l.startswith(row))
        column = 2 + CORNERS.index(corner)
        assert line.split("|")[column].strip() == D.ps(points[edge].value * scale["time"])


def test_worst_arc_is_the_largest_of_the_verilog_readers_delays(files, sheets):
    for corner in CORNERS:
        library = liberty.read_liberty(files.liberty(corner))
        paths = verilog.delays(library, ADDER)
        largest = max(float(found[edge][0]) for _, _, found in paths for edge in found)
        arc = D.gather(ADDER, files).entries[corner].arc
        assert abs(arc.delay - largest * 1e-9) <= 1e-15
        assert f"| delay (ps) |" in sheets[ADDER]


# Worst, least and greatest in both orders

def _library(text):
    group = liberty.parse(text, "made-up")
    scale = {"time": 1e-9, "capacitance": 1e-12, "voltage": 1.0, "leakage": 1e-12, "energy": 1e-12}
    return D.Library("typ", "made-up.lib", group, scale, 1.2, 25.0)


def _grid(value):
    rows = ", ".join('"' + ", ".join(str(value if (i, j) == (1, 1) else 0.01) for j in range(3)) + '"' for i in range(3))
    return f'index_1 ("0.1, 0.2, 0.4"); index_2 ("0.001, 0.01, 0.1"); values ({rows});'


def _cell(first, second):
    timings = ""
    powers = ""
    for related, value in (("A", first), ("B", second)):
        timings += (f'timing () {{ related_pin : "{related}"; cell_rise (t) {{ {_grid(value)} }} '
                    f'cell_fall (t) {{ {_grid(0.05)} }} rise_transition (t) {{ {_grid(0.2)} }} '
                    f'fall_transition (t) {{ {_grid(0.2)} }} }}\n')
        powers += (f'internal_power () {{ related_pin : "{related}"; rise_power (p) {{ {_grid(0.03)} }} '
                   f'fall_power (p) {{ {_grid(0.01)} }} }}\n')
    return f"library (x) {{\n cell (c) {{\n pin (S) {{\n direction : output;\n{timings}{powers} }}\n }}\n}}\n"


@pytest.mark.parametrize("first, second, related", [(0.9, 0.7, "A"), (0.7, 0.9, "B")])
def test_worst_arc_is_the_larger_in_both_orders(first, second, related):
    library = _library(_cell(first, second))
    arc = D.worst_arc(library.group.named("cell", "c"), library, "made-up")
    assert (arc.related, arc.edge, arc.delay) == (related, "rise", pytest.approx(max(first, second) * 1e-9))
    assert (arc.slew, arc.load) == (pytest.approx(0.2e-9), pytest.approx(0.01e-12))


def test_a_grid_without_a_middle_point_fails():
    text = _cell(0.9, 0.7).replace('index_1 ("0.1, 0.2, 0.4")', 'index_1 ("0.1, 0.2")', 1)
    text = text.replace('values ("0.01, 0.01, 0.01", "0.01, 0.9, 0.01", "0.01, 0.01, 0.01")',
                        'values ("0.01, 0.01, 0.01", "0.01, 0.9, 0.01")', 1)
    library = _library(text)
    with pytest.raises(D.DatasheetError, match="2 x 3 grid has no middle point"):
        D.worst_arc(library.group.named("cell", "c"), library, "made-up")


@pytest.mark.parametrize("first, second, cell", [(5.0, 7.0, "b"), (7.0, 5.0, "a")])
def test_largest_kit_leakage_in_both_orders(first, second, cell):
    library = _library(f"library (x) {{\n cell (a) {{ cell_leakage_power : 1; leakage_power () {{ value : {first}; }} }}\n"
                       f" cell (b) {{ cell_leakage_power : {second}; }}\n}}\n")
    assert D.largest_leakage(library) == (pytest.approx(7e-12), cell)


# The standing-current bound, at it and just past it

@pytest.mark.parametrize("step, marked", [(0.0, False), (0.01, True)])
def test_a_state_just_past_the_kits_largest_leakage_is_standing(tmp_path, files, step, marked):
    copy = tree(tmp_path, files, (ADDER,))
    corner = CORNERS[0]
    watts, _ = D.largest_leakage(D.read_library(files.kit_liberty(corner), corner))
    value = f"{watts / 1e-12 + step:.2f}"      # the Liberty's leakage unit is 1 pW
    path = copy.liberty(corner)
    text = path.read_text()
    # only ADDER's state: the other adders of the Liberty have the same one
    start = text.index(f"cell ({ADDER})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block, count = re.subn(r'value : \S+;(\s*when : "!A&!B&!CI";)', rf"value : {value};\1", text[start:end])
    assert count == 1
    path.write_text(text[:start] + block + text[end:])
    row = next(l for l in D.text(ADDER, copy).splitlines() if l.startswith("| `!A&!B&!CI`"))
    assert ("standing current" in row.split("|")[2]) == marked, row


# Sites of the LEF

@pytest.mark.parametrize("step, fails", [(0.0, False), (0.005, True)])
def test_a_width_off_the_site_fails(tmp_path, files, step, fails):
    # 0.005 um is the drawing grid, the least step a LEF of ours can take
    copy = tree(tmp_path, files, (ADDER,))
    path = copy.lef(ADDER)
    width, height = re.search(r"SIZE (\S+) BY (\S+) ;", path.read_text()).groups()
    edit(path, f"SIZE {width} BY", f"SIZE {float(width) + step:g} BY")
    if fails:
        with pytest.raises(D.DatasheetError, match=rf"{re.escape(str(path))}.*not a whole number"):
            D.text(ADDER, copy)
    else:
        assert f"| {width} | {height} | {round(float(width) / 0.48)} |" in D.text(ADDER, copy)


# Missing and garbled files

def _missing(copy, which):
    return {"CDL": copy.cdl(ADDER), "LEF": copy.lef(ADDER), "site LEF": copy.site_lef(),
            "Liberty": copy.liberty(CORNERS[1]), "kit LEF": copy.kit_lef(),
            "kit Liberty": copy.kit_liberty(CORNERS[0])}[which]


@pytest.mark.parametrize("which", ["CDL", "LEF", "site LEF", "Liberty", "kit LEF", "kit Liberty"])
def test_a_missing_file_fails_naming_it(tmp_path, files, which):
    copy = tree(tmp_path, files, (ADDER,))
    path = _missing(copy, which)
    path.unlink()
    with pytest.raises(D.DatasheetError, match=re.escape(str(path))):
        D.text(ADDER, copy)


GARBLED = {
    "CDL": (lambda c: c.cdl(ADDER), "MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.2u", "MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.2x"),
    "CDL without .ENDS": (lambda c: c.cdl(ADDER), ".ENDS", "* end"),
    "LEF": (lambda c: c.lef(ADDER), "SIZE 21.6 BY 5.04 ;", "SIZE 21.6 BY five ;"),
    "LEF without its MACRO end": (lambda c: c.lef(ADDER), f"END {ADDER}\n", "END\n"),
    "LEF pin": (lambda c: c.lef(ADDER), "PIN CO\n    DIRECTION OUTPUT ;", "PIN CO\n    DIRECTION INPUT ;"),
    "Liberty number": (lambda c: c.liberty(CORNERS[0]), 'values ( \\\n            "0.', 'values ( \\\n            "O.'),
    "Liberty group": (lambda c: c.liberty(CORNERS[1]), "  cell (FA_CSINK_X1) {", "  cell (FA_CSINK_X1) { {"),
    "Liberty unit": (lambda c: c.liberty(CORNERS[0]), 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1pJ";'),
    "kit Liberty": (lambda c: c.kit_liberty(CORNERS[1]), "cell (sg13g2_xor2_1) {", "cell (sg13g2_xor2_1) {{"),
    "kit LEF": (lambda c: c.kit_lef(), "FOREIGN sg13g2_xnor2_1 0 0 ;\n  SIZE 3.84 BY", "FOREIGN sg13g2_xnor2_1 0 0 ;\n  SIZE 3.84"),
}


@pytest.mark.parametrize("which", GARBLED)
def test_a_garbled_file_fails_naming_it(tmp_path, files, which):
    copy = tree(tmp_path, files, (ADDER,))
    where, old, new = GARBLED[which]
    edit(where(copy), old, new)
    with pytest.raises(D.DatasheetError, match=re.escape(str(where(copy)))):
        D.text(ADDER, copy)


def test_a_cell_in_one_liberty_only_fails(tmp_path, files):
    copy = tree(tmp_path, files, (ADDER,))
    path = copy.liberty(CORNERS[1])
    path.write_text(path.read_text().replace(f"cell ({ADDER})", "cell (FA_OTHER_X1)"))
    with pytest.raises(D.DatasheetError, match=rf"{re.escape(str(path))}: no cell {ADDER}"):
        D.text(ADDER, copy)


def test_our_grid_point_off_the_kits_fails(tmp_path, files):
    copy = tree(tmp_path, files, (ADDER,))
    path = copy.liberty(CORNERS[0])
    text = path.read_text()
    block = cell_block(text, ADDER)
    path.write_text(text.replace(block, block.replace("0.174, 0.3294, 0.6408", "0.174, 0.33, 0.6408")))
    with pytest.raises(D.DatasheetError, match="not the same grid point"):
        D.text(ADDER, copy)


def test_the_command_fails_with_the_file_named(tmp_path, root):
    run = subprocess.run([sys.executable, "-m", "vosum.views.datasheet", "NOCELL", "--out", str(tmp_path)],
                         cwd=root, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "datasheet: " in run.stderr and "cells/NOCELL/NOCELL.cdl" in run.stderr
    assert not list(tmp_path.iterdir())


# With and without the Liberty

def test_a_cell_in_the_liberty_has_the_worst_arc_table(sheets):
    assert "## 5. Worst arc" in sheets[ADDER]
    assert re.search(r"^\| arc \| [A-Z]+ to S \| [A-Z]+ to S \|$", sheets[ADDER], re.M)
    assert "yet" not in sheets[ADDER]


def test_a_cell_not_in_the_liberty_says_so(tmp_path, files):
    copy = tree(tmp_path, files, (ADDER,))
    for corner in CORNERS:
        path = copy.liberty(corner)
        text = path.read_text()
        path.write_text(text.replace(f"  cell ({ADDER}) {{\n{cell_block(text, ADDER)}  }}\n", ""))
    sheet = D.text(ADDER, copy)
    assert f"hold no {ADDER} yet" in sheet
    assert "Worst arc" not in sheet and "standing current" not in sheet and "capacitance at" not in sheet
    assert "## 5. The kit beside it" in sheet and "| sites | 45 of 0.48 um | 29 of 0.48 um |" in sheet


def test_bias_states_its_standing_power(sheets):
    assert re.search(r"give BIAS a cell_leakage_power of \S+ uW at typ_1p20V_25C and \S+ uW at "
                     r"slow_1p08V_125C\. This is the standing power", sheets["BIAS"])


# Deterministic

def test_two_runs_write_the_same_bytes(tmp_path, root, sheets):
    outs = []
    for run in ("first", "second"):
        out = tmp_path / run
        done = subprocess.run([sys.executable, "-m", "vosum.views.datasheet", *CELLS, "--out", str(out)],
                              cwd=root, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stderr
        outs.append({name: (out / f"{name}.md").read_bytes() for name in CELLS})
        assert all((out / f"{name}.png").stat().st_size > 0 for name in CELLS)
    assert outs[0] == outs[1]
    assert outs[0] == {name: sheets[name].encode() for name in CELLS}


# The picture

def test_picture_is_the_cells_layout(tmp_path, files):
    path = tmp_path / "FILL.png"
    D.picture("FILL", files, path)
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", head[16:24])
    # one site of 0.48 x 5.04 um, with the wells and implants around it
    assert height > 4 * width > 0


def test_picture_of_a_missing_layout_fails(tmp_path, files):
    copy = D.Sources(tmp_path, files.kit)
    with pytest.raises(D.DatasheetError, match=re.escape(str(copy.gds("FILL")))):
        D.picture("FILL", copy, tmp_path / "FILL.png")
