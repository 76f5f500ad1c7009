# ---------------------------------------------------------------------------------------------
# test_rca8_placed.py: the placed-block check on rca8_all's DEF
# ---------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys

import pytest
from conftest import ROOT

from vosum import template as T

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import placed  # noqa: E402

DEF = ROOT / "build" / "block" / "6_final.def"
LEF = ROOT / "build" / "lef" / "cells"
SCRIPT = ROOT / "blocks" / "rca8" / "placed.py"


@pytest.fixture(scope="module")
def text():
    """The DEF that `make block` wrote; a missing one fails."""
    assert DEF.exists(), f"{DEF}: missing; run make block"
    return DEF.read_text()


@pytest.fixture(scope="module")
def design(text):
    return placed.read_def(DEF)


def check(tmp_path, text, lef=LEF):
    path = tmp_path / "6_final.def"
    path.write_text(text)
    return placed.run(path, lef)


def replace(text, old, new):
    assert old in text, f"the DEF holds no {old!r}"
    return text.replace(old, new)


def component(text, name):
    match = re.search(rf"^    - {re.escape(name)} \S+ .*;$", text, re.M)
    assert match, f"no component {name}"
    return match


def move(text, name, dx):
    """The component shifted sideways by dx database units."""
    line = component(text, name).group(0)
    moved = re.sub(r"\( (-?\d+) (-?\d+) \)", lambda m: f"( {int(m.group(1)) + dx} {m.group(2)} )", line)
    return replace(text, line, moved)


def remove(text, name):
    """The component taken out, with its count and its pins in the nets."""
    text = replace(text, component(text, name).group(0) + "\n", "")
    text = re.sub(r"^COMPONENTS (\d+) ;", lambda m: f"COMPONENTS {int(m.group(1)) - 1} ;", text, flags=re.M)
    return re.sub(rf"\( {re.escape(name)} \S+ \) ?", "", text)


def connect(text, name, pin, net):
    """The pin's own entries taken out of every net, and one put under net."""
    text = re.sub(rf"\( {re.escape(name)} {pin} \) ?", "", text)
    opening = re.search(rf"^NETS \d+ ;\n(?:.*\n)*?    - {re.escape(net)} ", text, re.M)
    assert opening, f"no net {net}"
    return text[:opening.end()] + f"( {name} {pin} ) " + text[opening.end():]


def last_bias(design):
    return f"bias_row{len(design.rows) - 1}", design.rows[-1].name


def test_built_block_passes(design):
    problems, summary = placed.run(DEF, LEF)
    assert problems == []
    assert summary == f"rca8_all placed: {len(design.rows)} rows, {len(design.components)} instances, pass"


def test_command_on_built_block():
    run = subprocess.run([sys.executable, SCRIPT, DEF, "--lef", LEF], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].endswith(", pass")


@pytest.mark.parametrize("which", ("first", "last"))
def test_bias_one_site_off_fails(tmp_path, text, design, which):
    # the column's x is the one most BIAS share, so the moved one is named whichever row it is
    name, row = ("bias_row0", design.rows[0].name) if which == "first" else last_bias(design)
    step = design.rows[0].step
    assert step == 480
    x = next(one.x for one in design.components if one.name == name)
    um = lambda v: f"{v / design.units:g} um"
    problems, summary = check(tmp_path, move(text, name, step))
    off = [line for line in problems if "BIAS column" in line]
    assert off == [f"{row}: {name} at x {um(x + step)}, {um(step)} right of the BIAS column at {um(x)}"]
    assert summary.endswith(", fail")


def test_bias_columns_without_majority_fail(tmp_path, text, design):
    # four BIAS one site right and one two sites right: two columns of four, none the most
    step = design.rows[0].step
    for r in range(4):
        text = move(text, f"bias_row{r}", step)
    text = move(text, "bias_row4", 2 * step)
    problems, _ = check(tmp_path, text)
    split = [line for line in problems if "none holding the most" in line]
    assert len(split) == len(design.rows)


def test_row_without_bias_fails(tmp_path, text):
    problems, summary = check(tmp_path, remove(text, "bias_row4"))
    assert "ROW_4: holds no BIAS" in problems
    assert "ROW_4: gap of 10 sites after TAP_EDGE_ROW_4_Left_13, before csrc_bit2" in problems
    assert summary.endswith(", fail")


def test_second_bias_in_a_row_fails(tmp_path, text):
    text = replace(text, "- bias_row3 BIAS + FIXED ( 3360 20160 ) FS", "- bias_row3 BIAS + FIXED ( 3360 15120 ) N")
    problems, _ = check(tmp_path, text)
    assert "ROW_2: holds 2 BIAS, bias_row2 and bias_row3" in problems
    assert "ROW_3: holds no BIAS" in problems


def test_vbn_pin_on_another_net_fails(tmp_path, text):
    problems, summary = check(tmp_path, connect(text, "csink_bit3", "VBN", "VBP"))
    assert problems == ["ROW_1: csink_bit3 pin VBN on VBN and VBP, not VBN alone"]
    assert summary.endswith(", fail")


def test_vbn_pin_on_no_net_fails(tmp_path, text):
    text = re.sub(r"\( csink_bit3 VBN \) ?", "", replace(text, "( * VBN ) ", ""))
    problems, _ = check(tmp_path, text)
    assert "ROW_1: csink_bit3 pin VBN on no net, not VBN alone" in problems


@pytest.mark.parametrize("name, line", (
    ("FILLER_0_150", "ROW_0: gap of 1 site after FILLER_0_149, before FILLER_0_151"),
    ("TAP_EDGE_ROW_0_Left_9", "ROW_0: gap of 2 sites at the row's first site, before bias_row0"),
    ("TAP_EDGE_ROW_0_Right_0", "ROW_0: gap of 2 sites after FILLER_0_183, at the row's last site"),
))
def test_gap_in_a_row_fails(tmp_path, text, name, line):
    problems, summary = check(tmp_path, remove(text, name))
    assert problems == [line]
    assert summary.endswith(", fail")


def test_fill_one_site_over_its_neighbour_fails(tmp_path, text, design):
    problems, _ = check(tmp_path, move(text, "FILLER_0_150", design.rows[0].step))
    # both stand at one x; the lower name is taken as the first
    assert problems == ["ROW_0: gap of 1 site after FILLER_0_149, before FILLER_0_150",
                        "ROW_0: FILLER_0_151 overlaps FILLER_0_150 by 1 site"]


@pytest.mark.parametrize("side", ("left", "right"))
def test_end_cap_one_site_out_of_the_row_fails(tmp_path, text, design, side):
    step = design.rows[0].step
    if side == "left":
        problems, _ = check(tmp_path, move(text, "TAP_EDGE_ROW_0_Left_9", -step))
        assert problems == ["ROW_0: TAP_EDGE_ROW_0_Left_9 starts before the row's first site by 1 site",
                            "ROW_0: gap of 1 site after TAP_EDGE_ROW_0_Left_9, before bias_row0"]
    else:
        problems, _ = check(tmp_path, move(text, "TAP_EDGE_ROW_0_Right_0", step))
        assert problems == ["ROW_0: gap of 1 site after FILLER_0_183, before TAP_EDGE_ROW_0_Right_0",
                            "ROW_0: TAP_EDGE_ROW_0_Right_0 runs 1 site past the row's last site"]


def test_instance_between_rows_fails(tmp_path, text):
    text = replace(text, "- csink_bit0 FA_CSINK_X1 + FIXED ( 8160 5040 )", "- csink_bit0 FA_CSINK_X1 + FIXED ( 8160 5100 )")
    problems, _ = check(tmp_path, text)
    assert problems == ["no row: csink_bit0 at (8.16 um, 5.1 um) stands in no row",
                        "ROW_0: gap of 45 sites after bias_row0, before csink_bit1"]


def test_empty_row_fails(tmp_path, text, design):
    # a row above the last, in the die, that no instance stands in
    top = design.rows[-1]
    line = re.search(rf"^ROW {top.name} .*\n", text, re.M).group(0)
    height = top.y - design.rows[-2].y
    extra = line.replace(f"ROW {top.name} ", "ROW ROW_EMPTY ").replace(f" {top.y} {top.orient} ", f" {top.y + height} FS ")
    problems, _ = check(tmp_path, replace(text, line, line + extra))
    assert problems == ["ROW_EMPTY: holds no instance", "ROW_EMPTY: holds no BIAS"]


def shift_row(text, design, name, dy=0, orient=None):
    """A row moved up by dy with its instances, or turned to orient with them."""
    row = next(row for row in design.rows if row.name == name)
    turned = {row.orient: orient, placed.MIRROR_Y[row.orient]: placed.MIRROR_Y.get(orient)}
    line = re.search(rf"^ROW {name} \S+ {row.x} {row.y} {row.orient} .*$", text, re.M).group(0)
    text = replace(text, line, line.replace(f" {row.y} {row.orient} ", f" {row.y + dy} {orient or row.orient} "))
    for one in design.components:
        if one.y == row.y:
            old = component(text, one.name).group(0)
            new = old.replace(f" {one.y} ) {one.orient} ", f" {one.y + dy} ) {turned.get(one.orient) or one.orient} ")
            text = replace(text, old, new)
    return text


def test_row_one_track_above_the_one_below_fails(tmp_path, text, design):
    track = round(T.TRACK * design.units)
    problems, _ = check(tmp_path, shift_row(text, design, "ROW_8", dy=track))
    assert problems == [f"ROW_8: {T.TRACK:g} um above the top of ROW_7"]


def test_row_overlapping_the_one_below_fails(tmp_path, text, design):
    track = round(T.TRACK * design.units)
    problems, _ = check(tmp_path, shift_row(text, design, "ROW_8", dy=-track))
    assert problems == [f"ROW_8: overlaps ROW_7 by {T.TRACK:g} um"]


def test_rows_not_flipped_in_turn_fail(tmp_path, text, design):
    problems, _ = check(tmp_path, shift_row(text, design, "ROW_8", orient="FS"))
    assert problems == ["ROW_8: FS over FS in ROW_7; the rows do not flip in turn"]


def test_instance_off_the_site_grid_fails(tmp_path, text, design):
    problems, _ = check(tmp_path, move(text, "FILLER_0_150", design.rows[0].step // 2))
    assert "ROW_0: FILLER_0_150 is 0.24 um off the site grid" in problems


def test_instance_flipped_against_its_row_fails(tmp_path, text):
    text = replace(text, "- csink_bit0 FA_CSINK_X1 + FIXED ( 8160 5040 ) N",
                   "- csink_bit0 FA_CSINK_X1 + FIXED ( 8160 5040 ) FS")
    problems, _ = check(tmp_path, text)
    assert problems == ["ROW_0: csink_bit0 is FS in a row of N"]


def test_unplaced_instance_fails(tmp_path, text):
    text = replace(text, "+ SOURCE DIST + PLACED ( 74400 5040 ) N", "+ UNPLACED")
    problems, _ = check(tmp_path, text)
    assert problems == ["no row: FILLER_0_150 is not placed",
                        "ROW_0: gap of 1 site after FILLER_0_149, before FILLER_0_151"]


def test_row_outside_the_die_fails(tmp_path, text, design):
    x0, y0, x1, y1 = design.die
    short = design.rows[0].end - design.rows[0].step
    text = replace(text, f"DIEAREA ( {x0} {y0} ) ( {x1} {y1} )", f"DIEAREA ( {x0} {y0} ) ( {short} {y1} )")
    problems, _ = check(tmp_path, text)
    assert problems == [f"{row.name}: reaches outside the die area" for row in design.rows]


def test_net_naming_no_component_fails(tmp_path, text):
    text = connect(remove(text, "TAP_EDGE_ROW_0_Right_0"), "TAP_EDGE_ROW_0_Right_0", "VBN", "VBN")
    problems, _ = check(tmp_path, text)
    assert any(line.startswith("no row: net VBN names TAP_EDGE_ROW_0_Right_0, which is no component")
               for line in problems)


def test_missing_def_fails(tmp_path):
    with pytest.raises(placed.PlacedError, match=re.escape(str(tmp_path / "none.def"))):
        placed.run(tmp_path / "none.def", LEF)


@pytest.mark.parametrize("cut", ("half", "components"))
def test_truncated_def_fails(tmp_path, text, cut):
    end = len(text) // 2 if cut == "half" else text.index("    - bias_row4")
    path = tmp_path / "cut.def"
    path.write_text(text[:end])
    with pytest.raises(placed.PlacedError, match=re.escape(str(path))):
        placed.run(path, LEF)


def test_command_fails_on_truncated_def(tmp_path, text):
    path = tmp_path / "cut.def"
    path.write_text(text[:len(text) // 2])
    run = subprocess.run([sys.executable, SCRIPT, path, "--lef", LEF], capture_output=True, text=True)
    assert run.returncode == 1
    assert str(path) in run.stderr and "pass" not in run.stdout


def test_count_that_disagrees_fails(tmp_path, text, design):
    text = replace(text, component(text, "FILLER_0_150").group(0) + "\n", "")
    count = len(design.components)
    with pytest.raises(placed.PlacedError, match=f"COMPONENTS {count} holds {count - 1} entries"):
        check(tmp_path, text)


@pytest.mark.parametrize("part", ("COMPONENTS", "ROW"))
def test_def_without_components_or_rows_fails(tmp_path, text, part):
    if part == "COMPONENTS":
        text = re.sub(r"^COMPONENTS \d+ ;\n(?:.*\n)*?END COMPONENTS\n", "", text, flags=re.M)
    else:
        text = re.sub(r"^ROW .*\n", "", text, flags=re.M)
    with pytest.raises(placed.PlacedError, match=rf"6_final.def: no {part}"):
        check(tmp_path, text)


def test_unreadable_component_line_fails(tmp_path, text):
    text = replace(text, "PLACED ( 74400 5040 )", "PLACED ( 74400 five )")
    with pytest.raises(placed.PlacedError, match=r"6_final.def:\d+: cannot read the placement of FILLER_0_150"):
        check(tmp_path, text)


def test_lef_without_size_fails(tmp_path, text):
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    fill = lef / "FILL.lef"
    fill.write_text(re.sub(r"^\s*SIZE .*\n", "", fill.read_text(), flags=re.M))
    with pytest.raises(placed.PlacedError, match=re.escape(f"{fill}: no SIZE line for FILL")):
        check(tmp_path, text, lef)


@pytest.mark.parametrize("sign", (1, -1))
def test_cells_of_two_heights_fail(tmp_path, text, sign):
    # FILL a track taller, then a track shorter, than the others
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    fill = lef / "FILL.lef"
    other = T.H + sign * T.TRACK
    fill.write_text(replace(fill.read_text(), f"BY {T.H:g} ;", f"BY {other:g} ;"))
    problems, _ = check(tmp_path, text, lef)
    heights = ", ".join(f"{height:g} um" for height in sorted((T.H, other)))
    assert problems == [f"no row: the cells have 2 heights, {heights}"]


def test_missing_lef_fails(tmp_path, text):
    lef = tmp_path / "lef"
    shutil.copytree(LEF, lef)
    (lef / "TAP.lef").unlink()
    with pytest.raises(placed.PlacedError, match=re.escape(f"{lef / 'TAP.lef'}: LEF of TAP missing")):
        check(tmp_path, text, lef)


# ---------------------------------------------------------------------------------------------
# DEF reader, also the block report's
# ---------------------------------------------------------------------------------------------
def read(tmp_path, text):
    path = tmp_path / "6_final.def"
    path.write_text(text)
    return placed.read_def(path)


def test_rows_keep_their_site(design):
    assert {row.site for row in design.rows} == {"vosum_site"}


@pytest.mark.parametrize("units", (0, -1000))
def test_units_not_positive_fail(tmp_path, text, units):
    text = re.sub(r"^UNITS DISTANCE MICRONS \d+ ;", f"UNITS DISTANCE MICRONS {units} ;", text, flags=re.M)
    with pytest.raises(placed.PlacedError, match=rf"6_final.def:\d+: UNITS DISTANCE MICRONS {units} is not"):
        read(tmp_path, text)


def test_one_unit_of_units_reads(tmp_path, text):
    text = re.sub(r"^UNITS DISTANCE MICRONS \d+ ;", "UNITS DISTANCE MICRONS 1 ;", text, flags=re.M)
    assert read(tmp_path, text).units == 1


def die_line(text):
    match = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text, re.M)
    assert match, "the DEF holds no DIEAREA of two corners"
    return match.group(0), [int(v) for v in match.groups()]


@pytest.mark.parametrize("order", ("lower first", "upper first"))
def test_die_corners_in_either_order(tmp_path, text, design, order):
    line, (x0, y0, x1, y1) = die_line(text)
    corners = f"( {x0} {y0} ) ( {x1} {y1} )" if order == "lower first" else f"( {x1} {y1} ) ( {x0} {y0} )"
    assert read(tmp_path, replace(text, line, f"DIEAREA {corners} ;")).die == design.die


@pytest.mark.parametrize("width, fails", ((0, True), (1, False)))
def test_die_of_no_width_fails(tmp_path, text, width, fails):
    line, (x0, y0, _, y1) = die_line(text)
    text = replace(text, line, f"DIEAREA ( {x0} {y0} ) ( {x0 + width} {y1} ) ;")
    if fails:
        with pytest.raises(placed.PlacedError, match=r"6_final.def:\d+: the die area .* is empty"):
            read(tmp_path, text)
    else:
        assert read(tmp_path, text).die == (x0, y0, x0 + width, y1)


def test_die_of_four_corners_fails(tmp_path, text):
    line, (x0, y0, x1, y1) = die_line(text)
    text = replace(text, line, f"DIEAREA ( {x0} {y0} ) ( {x0} {y1} ) ( {x1} {y1} ) ( {x1} {y0} ) ;")
    with pytest.raises(placed.PlacedError, match=r"6_final.def:\d+: cannot read the die area .* as two corners"):
        read(tmp_path, text)


def test_second_component_of_one_name_fails(tmp_path, text):
    line = component(text, "FILLER_0_150").group(0)
    text = replace(text, line, line.replace("FILLER_0_150", "FILLER_0_149"))
    with pytest.raises(placed.PlacedError, match=r"6_final.def:\d+: a second component FILLER_0_149"):
        read(tmp_path, text)


@pytest.mark.parametrize("header", ("COMPONENTS", "NETS"))
def test_section_without_count_fails(tmp_path, text, header):
    text = re.sub(rf"^{header} \d+ ;", f"{header} ;", text, flags=re.M)
    with pytest.raises(placed.PlacedError, match=rf"6_final.def:\d+: the header '{header}' is not {header} and a count"):
        read(tmp_path, text)


def test_unreadable_def_fails(tmp_path):
    folder = tmp_path / "6_final.def"
    folder.mkdir()
    with pytest.raises(placed.PlacedError, match=re.escape(f"{folder}: unreadable")):
        placed.read_def(folder)
