# ---------------------------------------------------------------------------------------------
# test_cpl_stage.py: the carry-stage study's decks, readings and steps
# ---------------------------------------------------------------------------------------------
import math
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cpl_stage as C  # noqa: E402

from vosum.char import deck as D  # noqa: E402

CORNER = D.corners()["typ_1p20V_25C"]
PAIR = {"mid": 1e-9, "load": 2e-14, "ci_ramp": 1.61e-10}


# decks made whole
def test_deck_title_first_then_models_and_parameters():
    text = C.deck("cpl_stage", CORNER, PAIR).splitlines()
    assert text[0].startswith("cpl_stage:")
    assert text[1] == ".lib cornerMOSlv.lib mos_tt"
    assert ".param ci_ramp=1.61e-10" in text
    assert f".tran {C.STEP_PS * 1e-12:g} {C.STOP_NS * 1e-9:g}" in text


@pytest.mark.parametrize("name", ["cpl_stage", "cpl_stage_alone", "cpl_stage_replay",
                                  "cpl_stage_lumped"])
def test_every_deck_wants_a_value_it_is_not_given(name):
    with pytest.raises(C.StageError, match="no value for"):
        C.deck(name, CORNER, {})


def test_a_missing_ramp_parameter_fails():
    with pytest.raises(C.StageError, match="no value for ci_ramp"):
        C.deck("cpl_stage", CORNER, {"mid": 1e-9, "load": 2e-14})


def test_a_parameter_that_is_not_a_number_fails():
    with pytest.raises(C.StageError, match="ci_ramp is nan"):
        C.deck("cpl_stage", CORNER, dict(PAIR, ci_ramp=math.nan))


def test_a_missing_deck_fails():
    with pytest.raises(C.StageError, match="missing"):
        C.deck("cpl_stage_nothing", CORNER, PAIR)


def test_a_deck_without_a_title_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "untitled.sp").write_text("* no title\nr1 a 0 1k\n")
    monkeypatch.setattr(C, "ROOT", tmp_path)
    with pytest.raises(C.StageError, match="no title"):
        C.deck("untitled", CORNER, {})


# figures of a run
def test_a_missing_figure_fails():
    with pytest.raises(C.StageError, match="no line 'stage_delay_ps = number'"):
        C.need({"vdd_v": 1.2}, ["vdd_v", "stage_delay_ps"], "run.log")


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(C.StageError, match="stage_delay_ps is inf"):
        C.need({"stage_delay_ps": math.inf}, ["stage_delay_ps"], "run.log")


@pytest.mark.parametrize("level,value,ok", [(1, 1.2 * 0.9 + 1e-6, True), (1, 1.2 * 0.9 - 1e-6, False),
                                            (0, 0.12 - 1e-6, True), (0, 0.12 + 1e-6, False)])
def test_end_level_just_inside_and_just_past_its_rail(level, value, ok):
    figs = {"vdd_v": 1.2, "co_end_v": value}
    if ok:
        C.on_rail(figs, {"co_end_v": level}, "run.log")
    else:
        with pytest.raises(C.StageError, match="off its rail"):
            C.on_rail(figs, {"co_end_v": level}, "run.log")


def test_ramp_just_inside_and_just_past_the_run():
    mid, stop = C.MID_NS * 1e-9, C.STOP_NS * 1e-9
    assert C.ramp_fits(2 * mid - 1e-15) == 2 * mid - 1e-15
    with pytest.raises(C.StageError, match="does not fit"):
        C.ramp_fits(2 * mid + 1e-15)
    late = stop - mid - 1e-12
    C.ramp_fits(2e-12 - 2e-15, late)
    with pytest.raises(C.StageError, match="does not fit"):
        C.ramp_fits(2e-12 + 2e-15, late)
    with pytest.raises(C.StageError, match="does not fit"):
        C.ramp_fits(0.0)


# the Liberty's pin capacitances
LIBERTY = """library (test) {
  capacitive_load_unit (1,pf);
  cell (FA_CPL_X1) {
    pin (CI) { direction : input; rise_capacitance : 0.008; fall_capacitance : 0.017; }
    pin (CIN) { direction : input; rise_capacitance : 0.007; fall_capacitance : 0.016; }
  }
}
"""


def test_pin_caps_read_ci_rise_and_cin_fall(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY)
    caps = C.pin_caps(path)
    assert caps == {"CI": pytest.approx(8e-15), "CIN": pytest.approx(16e-15)}


@pytest.mark.parametrize("change,match", [
    (("fall_capacitance : 0.016;", ""), "CIN has no fall_capacitance"),
    (("rise_capacitance : 0.008;", "rise_capacitance : x;"), "CI has no rise_capacitance"),
    (("(1,pf)", "(1,ff)"), "capacitive_load_unit"),
    (("FA_CPL_X1", "FA_CSINK_X1"), "no cell FA_CPL_X1")])
def test_pin_caps_fail_on_a_missing_or_garbled_value(tmp_path, change, match):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.replace(*change))
    with pytest.raises(C.StageError, match=match):
        C.pin_caps(path)


def test_pin_caps_of_a_missing_liberty_fail(tmp_path):
    with pytest.raises(C.StageError, match="missing"):
        C.pin_caps(tmp_path / "none.lib")


# OpenSTA's lines
STA_TEXT = "\n".join(f"{name} = {k + 1}e-10" for k, name in enumerate(C.STA_NAMES))


def test_sta_lines_read():
    found = C.read_sta(STA_TEXT, "sta.log")
    assert found["stage1_arrival_s"] == pytest.approx(1e-10)
    assert set(found) == set(C.STA_NAMES)


@pytest.mark.parametrize("text,match", [
    (STA_TEXT.replace("cin_paths = 4e-10\n", ""), "no line for cin_paths"),
    (STA_TEXT + "\nstage1_arrival_s = 1e-10", "stage1_arrival_s twice"),
    (STA_TEXT.replace("= 1e-10", "= fast"), "cannot read"),
    (STA_TEXT.replace("= 1e-10", "= -1e-10"), "stage1_arrival_s is -1e-10"),
    (STA_TEXT + "\nError: no such pin", "cannot read"),
    ("", "no line for")])
def test_sta_lines_missing_repeated_or_garbled_fail(text, match):
    with pytest.raises(C.StageError, match=match):
        C.read_sta(text, "sta.log")


# the steps from OpenSTA to the pair
def result(pair2=422.5):
    return {"corner": "typ_1p20V_25C",
            "pair": {"stage1_delay_ps": 231.7, "stage2_delay_ps": pair2},
            "alone": {"co1_transition": {"stage_delay_ps": 319.5},
                      "measured_transitions": {"stage_delay_ps": 351.4},
                      "measured_skew": {"stage_delay_ps": 345.8}},
            "lumped": {"liberty": {"stage_delay_ps": 207.0}, "equivalent": {"stage_delay_ps": 221.9}},
            "sta": {"stage1_arrival_s": 203.1e-12, "stage2_arrival_s": 514.5e-12,
                    "alone_arrival_s": 317.4e-12}}


def test_steps_run_from_opensta_to_the_pair():
    (first_name, first), (second_name, second) = C.steps(result())
    assert (first_name, second_name) == ("first", "second")
    assert first[0][1] == pytest.approx(203.1) and first[-1][1] == 231.7
    assert second[0][1] == pytest.approx(311.4) and second[-1][1] == 422.5


def test_step_changes_add_up_to_the_gap_whichever_way_it_goes():
    for pair2 in (422.5, 300.0):
        text = C.tables(result(pair2))
        rows = [line for line in text.splitlines() if line.startswith("| ") and "step" not in line]
        second = rows[4:]
        total = sum(float(row.split("|")[4]) for row in second[1:])
        assert total == pytest.approx(pair2 - 311.4, abs=0.3)


# the recorded waveforms and their ramps
WAVES = "0 0 1.2\n1e-10 0.6 0.6\n2e-10 1.2 0\n"


def test_waves_read_as_rows():
    assert C.read_waves(WAVES, "pair_waves.txt") == [(0, 0, 1.2), (1e-10, 0.6, 0.6), (2e-10, 1.2, 0)]


@pytest.mark.parametrize("text,match", [
    ("0 0 1.2\n1e-10 0.6\n", "not a time and two voltages"),
    ("0 0 1.2\n1e-10 high 0.6\n", "not a time and two voltages"),
    ("0 0 1.2\n1e-10 nan 0.6\n", "not a time and two voltages"),
    ("0 0 1.2\n0 0.6 0.6\n", "does not follow"),
    ("0 0 1.2\n", "fewer than two rows"),
    ("", "fewer than two rows")])
def test_waves_garbled_or_short_fail(text, match):
    with pytest.raises(C.StageError, match=match):
        C.read_waves(text, "pair_waves.txt")


@pytest.mark.parametrize("t,rising,value", [(0.0, True, 0.0), (0.9e-10, True, 0.0), (1e-10, True, 0.6),
                                            (1.05e-10, True, 0.9), (1.2e-10, True, 1.2),
                                            (0.0, False, 1.2), (1.05e-10, False, 0.3), (1.2e-10, False, 0.0)])
def test_ramp_crosses_half_at_its_time_and_stays_on_its_rails(t, rising, value):
    assert C.ramp_at(t, 1e-10, 2e-11, 1.2, rising) == pytest.approx(value)


@pytest.mark.parametrize("column", [1, 2])
def test_waves_text_replaces_one_column_only(column):
    rows = C.read_waves(WAVES, "pair_waves.txt")
    out = C.read_waves(C.waves_text(rows, column, 1e-10, 1e-10, 1.2), "ramped")
    other = 3 - column
    assert [r[other] for r in out] == pytest.approx([r[other] for r in rows])
    ramp = [C.ramp_at(r[0], 1e-10, 1e-10, 1.2, column == 1) for r in rows]
    assert [r[column] for r in out] == pytest.approx(ramp)
