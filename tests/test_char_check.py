# ---------------------------------------------------------------------------------------------
# test_char_check.py: the second readings' sums and picks, without ngspice
# ---------------------------------------------------------------------------------------------
import json

import pytest

from vosum.char import check as K
from vosum.char import deck as D
from vosum.char import run as R
from vosum.char.arcs import CharError, candidates

CELL = "FA_CSINK_X1"
TYP = D.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [10e-12, 40e-12, 100e-12]
LOADS = [1e-15, 10e-15, 50e-15]


def plane(slew, load):
    """A delay bilinear in slew and load, in seconds."""
    return 20e-12 + 0.5 * slew + 4e3 * load + 1e12 * slew * load


TABLE = [[plane(s, l) for l in LOADS] for s in SLEWS]


# interpolation
def test_bilinear_gives_the_table_at_its_points():
    for i, s in enumerate(SLEWS):
        for j, l in enumerate(LOADS):
            assert K.bilinear(TABLE, SLEWS, LOADS, s, l) == pytest.approx(TABLE[i][j], rel=1e-12)


@pytest.mark.parametrize("slew, load", [(20e-12, 3e-15), (70e-12, 30e-15), (63.2e-12, 7.07e-15)])
def test_bilinear_is_exact_on_a_bilinear_delay(slew, load):
    assert K.bilinear(TABLE, SLEWS, LOADS, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


@pytest.mark.parametrize("slew, load", [(100.001e-12, 5e-15), (9.999e-12, 5e-15), (50e-12, 50.001e-15),
                                        (50e-12, 0.999e-15)])
def test_bilinear_off_the_grid_fails(slew, load):
    with pytest.raises(CharError, match="outside the grid"):
        K.bilinear(TABLE, SLEWS, LOADS, slew, load)


def test_bilinear_of_a_table_that_does_not_fit_fails():
    with pytest.raises(CharError, match="does not fit"):
        K.bilinear(TABLE[:2], SLEWS, LOADS, 20e-12, 3e-15)
    with pytest.raises(CharError, match="does not fit"):
        K.bilinear([row[:2] for row in TABLE], SLEWS, LOADS, 20e-12, 3e-15)


# ranks and bounds
def test_ranks_put_the_largest_first_in_both_orders():
    assert K.ranks({"a": 1.0, "b": 3.0, "c": 2.0}) == {"b": 1, "c": 2, "a": 3}
    assert K.ranks({"c": 2.0, "b": 3.0, "a": 1.0}) == {"b": 1, "c": 2, "a": 3}


def test_ranks_of_equal_values_do_not_follow_the_order():
    assert K.ranks({"y": 2.0, "x": 2.0}) == K.ranks({"x": 2.0, "y": 2.0}) == {"x": 1, "y": 2}


def test_over_two_ns():
    assert K.over(2e-9 * (1 + 1e-4))
    assert not K.over(2e-9 * (1 - 1e-4))


def test_next_load():
    assert K.next_load(LOADS, 10e-15) == 50e-15
    assert K.next_load(LOADS, 50e-15) is None
    with pytest.raises(CharError, match="not a load of the grid"):
        K.next_load(LOADS, 20e-15)


# results files
def results(**change):
    arcs = [{"related_pin": "A", "pin": "S", "sense": "non_unate",
             "rise": {"state": "B=0 CI=0 A=rise", "delay": TABLE},
             "fall": {"state": "B=1 CI=0 A=rise", "delay": TABLE}}]
    data = {"cell": CELL, "corner": TYP.name, "slews": SLEWS, "loads": LOADS, "run": {},
            "pins": [{"name": "S", "direction": "output", "max_capacitance": 10e-15}], "arcs": arcs}
    return data | change


def write(folder, data):
    path = folder / TYP.name / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_load_reads_the_results(tmp_path):
    write(tmp_path, results())
    assert K.load(CELL, TYP.name, tmp_path)["loads"] == LOADS


def test_load_of_missing_results_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        K.load(CELL, TYP.name, tmp_path)


def test_load_of_garbled_results_fails(tmp_path):
    path = write(tmp_path, results())
    path.write_text(path.read_text()[:-10])
    with pytest.raises(CharError, match="unreadable"):
        K.load(CELL, TYP.name, tmp_path)


def test_load_of_results_without_a_table_or_of_another_cell_fails(tmp_path):
    data = results()
    del data["arcs"]
    write(tmp_path, data)
    with pytest.raises(CharError, match="no 'arcs'"):
        K.load(CELL, TYP.name, tmp_path)
    write(tmp_path, results(cell="FA_CSRC_X1"))
    with pytest.raises(CharError, match="not FA_CSINK_X1"):
        K.load(CELL, TYP.name, tmp_path)


def test_a_state_the_cell_cannot_have_fails():
    found = K.candidate_of(CELL, "A", "S", "rise", "B=0 CI=0 A=rise")
    assert found.side == (("B", 0), ("CI", 0)) and found.input_edge == "rise"
    with pytest.raises(CharError, match="no side state"):
        K.candidate_of(CELL, "A", "S", "rise", "B=0 CI=0 A=fall")
    with pytest.raises(CharError, match="no max_capacitance of CO"):
        K.max_capacitance(results(), "CO")


# readings
def test_a_delay_between_grid_points_just_past_the_bound_is_a_miss():
    slew, loads = 20e-12, (3e-15, 6e-15)
    c = K.candidate_of(CELL, "A", "S", "rise", "B=0 CI=0 A=rise")
    job = R.Job("check_between", CELL, TYP.name, "", [(c, slew, load) for load in loads])
    tables = [plane(slew, load) for load in loads]
    # the table's figure is 10 % over and under ngspice's, each just past and just under
    values = [{"delay": tables[0] / (1 + K.AGREE * 1.001)}, {"delay": tables[1] / (1 + K.AGREE * 0.999)}]
    rows = K.between_rows(CELL, results(), job, values)
    assert [r["miss"] for r in rows] == [True, False]
    values = [{"delay": tables[0] / (1 - K.AGREE * 1.001)}, {"delay": tables[1] / (1 - K.AGREE * 0.999)}]
    rows = K.between_rows(CELL, results(), job, values)
    assert [r["miss"] for r in rows] == [True, False]


def test_a_delay_between_grid_points_takes_the_slowest_named_state():
    slew, load = 20e-12, 3e-15
    first = K.candidate_of(CELL, "A", "S", "rise", "B=0 CI=0 A=rise")
    second = K.candidate_of(CELL, "A", "S", "rise", "B=0 CI=1 A=fall")
    table = plane(slew, load)
    for order in ((first, second), (second, first)):
        job = R.Job("check_between", CELL, TYP.name, "", [(c, slew, load) for c in order])
        slow = {first: table / 2, second: table}
        rows = K.between_rows(CELL, results(), job, [{"delay": slow[c]} for c in order])
        assert [(r["state"], r["miss"]) for r in rows] == [(second.state(), False)]


def states_job():
    found = candidates(CELL, "A", "S")["rise"]
    return R.Job("check_states", CELL, TYP.name, "", [(c, SLEWS[1], LOADS[1]) for c in found]), found


CHOSEN = "B=0 CI=0 A=rise"


def test_state_rows_of_a_chosen_state_slowest_at_the_middle_point():
    job, found = states_job()
    searched = {c.state(): [4e-10 if c.state() == CHOSEN else 3e-10] * 4 for c in found}
    values = [{"delay": 2e-10 if c.state() == CHOSEN else 1e-10} for c in found]
    rows = K.state_rows(results(), job, values, searched)
    assert rows[0]["state"] == CHOSEN and rows[0]["chosen"] and rows[0]["rank"] == rows[0]["search_rank"] == 1


@pytest.mark.parametrize("where", [0, -1])
def test_state_rows_of_another_state_slower_at_the_middle_point(where):
    job, found = states_job()
    others = [c.state() for c in found if c.state() != CHOSEN]
    slower = others[where]
    searched = {c.state(): [4e-10 if c.state() == CHOSEN else 3e-10] * 4 for c in found}
    middle = {CHOSEN: 2e-10, slower: 3e-10}
    values = [{"delay": middle.get(c.state(), 1e-10)} for c in found]
    rows = K.state_rows(results(), job, values, searched)
    assert rows[0]["state"] == slower and rows[0]["rank"] == 1
    mine = next(r for r in rows if r["chosen"])
    assert mine["state"] == CHOSEN and mine["rank"] == 2 and mine["search_rank"] == 1
    assert "ranks 2 of 4" in K.states_summary(TYP.name, rows, K.corner_points(results()))


@pytest.mark.parametrize("share, miss", [(1.001, True), (0.999, False)])
def test_a_chosen_state_under_the_slowest_is_a_miss_past_the_margin_only(share, miss):
    from vosum.char.arcs import KEEP_MARGIN
    job, found = states_job()
    slower = next(c.state() for c in found if c.state() != CHOSEN)
    searched = {c.state(): [4e-10 if c.state() == CHOSEN else 3e-10] * 4 for c in found}
    middle = {slower: 1e-9, CHOSEN: 1e-9 * (1 - KEEP_MARGIN * share)}
    rows = K.state_rows(results(), job, [{"delay": middle.get(c.state(), 1e-10)} for c in found], searched)
    assert K.state_gap(rows)[1] == miss
    assert bool(K.report_misses([], {TYP.name: rows}, {})) == miss


def test_state_rows_fail_when_the_results_did_not_pick_their_slowest():
    job, found = states_job()
    searched = {c.state(): [3e-10] * 4 for c in found}
    searched["B=1 CI=1 A=rise"] = [5e-10] * 4
    with pytest.raises(CharError, match="not the slowest of their own search"):
        K.state_rows(results(), job, [{"delay": 1e-10}] * len(found), searched)
    del searched["B=1 CI=1 A=rise"]
    with pytest.raises(CharError, match="different side states"):
        K.state_rows(results(), job, [{"delay": 1e-10}] * len(found), searched)


@pytest.mark.parametrize("where", [0, -1])
def test_settle_summary_names_a_state_past_two_ns(where):
    rows = [{"arc": "A to S", "edge": "rise", "state": f"state {k}", "swept": k == 1,
             "settle": [1.5e-9, 2.5e-9]} for k in range(4)]
    rows[where]["settle"] = [2e-9 * (1 + 1e-4), 2.6e-9]
    text = K.settle_summary("S", TYP.name, rows, [10e-15, 50e-15])
    assert "1 of 4 states miss 2 ns" in text and rows[where]["state"] in text
    assert "4 of 4 states miss, 1 of them swept" in text
    rows[where]["settle"] = [2e-9 * (1 - 1e-4), 2.6e-9]
    text = K.settle_summary("S", TYP.name, rows, [10e-15, 50e-15])
    assert "Every state comes within 50 mV" in text


def test_search_delays_of_a_missing_or_other_search_fail(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in (CELL, "BIAS"):
        (extracted / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setattr(D, "EXTRACTED", extracted)
    monkeypatch.setattr(R, "WORK", tmp_path)
    # the made-up grid is not the kit's, whose range the search would refuse
    monkeypatch.setattr(R, "check_points", lambda *args: None)
    data = results()
    with pytest.raises(CharError, match="run.sp: missing"):
        K.search_delays(CELL, TYP, data)
    folder = tmp_path / TYP.name / CELL / "search_A_S_rise"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* another deck\n")
    (folder / "run.log").write_text("")
    with pytest.raises(CharError, match="not the search deck"):
        K.search_delays(CELL, TYP, data)
