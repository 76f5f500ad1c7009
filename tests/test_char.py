# ---------------------------------------------------------------------------------------------
# test_char.py: the characteriser's picks, readings and sums, without ngspice
# ---------------------------------------------------------------------------------------------
import pytest

from vosum.char import deck as D
from vosum.char import run as R
from vosum.char.arcs import CELLS, Candidate, CharError, candidates, evaluate, sense, winners, worst

CELL = "FA_CSINK_X1"
TYP = D.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
INPUTS = CELLS[CELL]["inputs"]
LOG = "build/char/work/typ_1p20V_25C/FA_CSINK_X1/sweep_A_S_rise/run.log"


def candidate(side, input_edge="rise", edge="rise", related="A", pin="S"):
    return Candidate(related, pin, edge, tuple(side), input_edge)


FIRST = candidate((("B", 0), ("CI", 0)))
SECOND = candidate((("B", 1), ("CI", 1)))


# worst side state
@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_takes_the_larger_sum(order):
    delays = {FIRST: [10e-12, 30e-12, 20e-12, 40e-12], SECOND: [11e-12, 29e-12, 21e-12, 40e-12]}
    if order == "large first":
        delays = dict(reversed(delays.items()))
    assert worst(delays) == SECOND
    # the other way round: the first candidate is now the slower one
    swapped = {FIRST: delays[SECOND], SECOND: delays[FIRST]}
    assert worst(swapped) == FIRST
    assert worst(dict(reversed(swapped.items()))) == FIRST


def test_worst_of_equal_sums_does_not_follow_the_order():
    delays = {FIRST: [10e-12, 30e-12], SECOND: [30e-12, 10e-12]}
    one = worst(delays)
    other = worst(dict(reversed(delays.items())))
    assert one == other
    assert one in (FIRST, SECOND)


def test_worst_refuses_a_candidate_measured_at_fewer_points():
    with pytest.raises(CharError, match="different numbers of points"):
        worst({FIRST: [10e-12, 20e-12, 30e-12, 40e-12], SECOND: [10e-12, 20e-12, 30e-12]})
    with pytest.raises(CharError, match="different numbers of points"):
        worst({FIRST: [10e-12, 20e-12, 30e-12], SECOND: [10e-12, 20e-12, 30e-12, 40e-12]})


def test_worst_of_no_candidate_fails():
    with pytest.raises(CharError, match="no candidate"):
        worst({})


# states swept, and the slowest of them point by point
THIRD = candidate((("B", 0), ("CI", 1)), input_edge="fall")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_winners_keep_a_state_that_is_slowest_at_one_point(order):
    # FIRST has the larger sum; SECOND is the slowest at the first point only; THIRD nowhere
    delays = {FIRST: [10e-12, 90e-12, 50e-12, 60e-12], SECOND: [20e-12, 80e-12, 40e-12, 50e-12],
              THIRD: [5e-12, 70e-12, 30e-12, 40e-12]}
    if order == "reversed":
        delays = dict(reversed(delays.items()))
    assert winners(delays) == [FIRST, SECOND]


def test_winners_keep_a_state_just_past_the_margin_only():
    from vosum.char.arcs import KEEP_MARGIN
    past = {FIRST: [50e-12, 100e-12], SECOND: [50e-12 * (1 + KEEP_MARGIN) * 1.001, 10e-12]}
    under = {FIRST: [50e-12, 100e-12], SECOND: [50e-12 * (1 + KEEP_MARGIN) * 0.999, 10e-12]}
    assert winners(past) == [FIRST, SECOND]
    assert winners(under) == [FIRST]


def test_winners_of_one_state_slowest_everywhere_is_that_state():
    delays = {FIRST: [10e-12, 20e-12], SECOND: [11e-12, 21e-12]}
    assert winners(delays) == [SECOND]
    assert winners({FIRST: delays[SECOND], SECOND: delays[FIRST]}) == [FIRST]


def points(*delays):
    return [{"delay": d} for d in delays]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_slowest_takes_each_point_from_its_slower_state(order):
    swept = [(FIRST, points(10e-12, 40e-12, 30e-12)), (SECOND, points(20e-12, 30e-12, 30e-12))]
    if order == "reversed":
        swept = swept[::-1]
    picked = R.slowest(swept)
    assert [c for c, _ in picked][:2] == [SECOND, FIRST]
    assert [v["delay"] for _, v in picked] == [20e-12, 40e-12, 30e-12]


def test_slowest_refuses_states_of_different_lengths():
    with pytest.raises(CharError, match="different numbers of points"):
        R.slowest([(FIRST, points(1e-12, 2e-12)), (SECOND, points(1e-12))])


# candidates and sense of the full adder
# the adder's outputs written out here, apart from the Liberty functions that evaluate reads
ADDER = {"S": lambda a, b, ci: a ^ b ^ ci, "CO": lambda a, b, ci: int(a + b + ci >= 2)}


def switches(c):
    """True when the adder takes the candidate's output through its edge."""
    before = c.start()
    after = dict(before, **{c.related: 1 - before[c.related]})
    y0, y1 = (ADDER[c.pin](v["A"], v["B"], v["CI"]) for v in (before, after))
    return (y0, y1) == ((0, 1) if c.edge == "rise" else (1, 0))


def test_evaluate_agrees_with_the_adder():
    for v in range(8):
        levels = {"A": v >> 2 & 1, "B": v >> 1 & 1, "CI": v & 1}
        for pin, function in CELLS[CELL]["outputs"].items():
            assert evaluate(function, levels) == ADDER[pin](*levels.values()), (pin, levels)


@pytest.mark.parametrize("related", INPUTS)
def test_sum_is_non_unate_with_four_candidates_per_edge(related):
    found = candidates(CELL, related, "S")
    assert sense(CELL, related, "S") == "non_unate"
    for edge in ("rise", "fall"):
        assert len(found[edge]) == 4, (edge, [c.state() for c in found[edge]])
        assert len({c.side + (c.input_edge,) for c in found[edge]}) == 4
        for c in found[edge]:
            assert c.edge == edge and c.related == related and c.pin == "S"
            assert switches(c), c.state()
    # both input edges make each output edge of a sum
    assert {c.input_edge for c in found["rise"]} == {"rise", "fall"}


@pytest.mark.parametrize("related", INPUTS)
def test_carry_is_positive_unate_with_two_candidates_per_edge(related):
    found = candidates(CELL, related, "CO")
    assert sense(CELL, related, "CO") == "positive_unate"
    for edge in ("rise", "fall"):
        assert len(found[edge]) == 2, (edge, [c.state() for c in found[edge]])
        for c in found[edge]:
            assert c.input_edge == edge
            assert switches(c), c.state()
            # the carry follows an input only when the other two differ
            levels = [level for _, level in c.side]
            assert sorted(levels) == [0, 1]


def test_candidate_vectors_put_the_first_input_highest():
    c = candidate((("B", 0), ("CI", 1)), input_edge="rise", edge="fall")
    assert c.vector(False, INPUTS) == 0b001
    assert c.vector(True, INPUTS) == 0b101


# ngspice logs
GOOD = """
No. of Data Rows : 211
tin_0               =  2.500000e-10
tout_0              =  2.912345e-10
point_0_window = 1.53e-09
i(vdd3) = -2.150000e-06
ngspice-45 done
"""


def test_read_log_reads_the_figures():
    figures = R.read_log(LOG, GOOD)
    assert figures == {"tin_0": 2.5e-10, "tout_0": 2.912345e-10, "point_0_window": 1.53e-9,
                       "i(vdd3)": -2.15e-6}


@pytest.mark.parametrize("line", [
    "Error: measure  tout_3  when(WHEN) : out of interval",
    " meas tran tout_3 when v(S)=0.6 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.1e-09, timestep = 1.25e-20: trouble with node \"s\"",
], ids=["error", "failed measure", "aborted transient"])
def test_read_log_fails_on_an_ngspice_error(line):
    with pytest.raises(CharError, match="ngspice reported"):
        R.read_log(LOG, GOOD + line + "\n")


def test_read_log_fails_on_a_garbled_figure():
    with pytest.raises(CharError, match="tout_3 = 1.2e-9x"):
        R.read_log(LOG, GOOD + "tout_3 = 1.2e-9x\n")


# readings of one point
RISE = candidate((("B", 0), ("CI", 0)), input_edge="rise", edge="rise")
FALL = candidate((("B", 0), ("CI", 0)), input_edge="fall", edge="fall")


def point(edge, before=None, after=None, index=2):
    """The figures ngspice gives for one good point of an output edge at typ."""
    vdd = TYP.vdd
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    values = {"tin": 0.25e-9, "tout": 0.29e-9, "ta": 0.28e-9, "tb": 0.31e-9, "settle": 0.40e-9,
              "before": start if before is None else before, "after": end if after is None else after,
              "istatic": -1e-6, "qsupply": -20e-15, "qinput": -1e-15}
    figures = {f"{name}_{index}": value for name, value in values.items()}
    figures[f"point_{index}_window"] = 2e-9
    return figures


def test_reading_of_a_good_point():
    value = R.reading(point("rise"), 2, RISE, TYP, LOG)
    assert value["delay"] == pytest.approx(0.04e-9)
    assert value["transition"] == pytest.approx(0.03e-9)
    assert value["crossing"] == pytest.approx(0.29e-9 - D.LEAD)
    assert value["settle"] == pytest.approx(0.40e-9 - D.LEAD)
    assert value["supplied"] == pytest.approx(20e-15)
    assert value["static"] == pytest.approx(1e-6)
    assert value["charge"] == pytest.approx(1e-15)


@pytest.mark.parametrize("name", ["tin", "tout", "ta", "tb", "settle", "before", "after", "istatic",
                                  "qsupply", "qinput"])
def test_reading_names_the_log_and_point_of_a_missing_measure(name):
    figures = point("rise")
    del figures[f"{name}_2"]
    with pytest.raises(CharError) as error:
        R.reading(figures, 2, RISE, TYP, LOG)
    assert LOG in str(error.value) and "point 2" in str(error.value) and name in str(error.value)


def test_reading_without_a_window_fails():
    figures = point("rise")
    del figures["point_2_window"]
    with pytest.raises(CharError, match="point 2 has no window"):
        R.reading(figures, 2, RISE, TYP, LOG)


# 10 % of 1.2 V is 0.12 V; 1 mV either side of it
OFF_RAIL = [("rise", "before", 0.121, False), ("rise", "before", 0.119, True),
            ("rise", "after", 1.079, False), ("rise", "after", 1.081, True),
            ("fall", "before", 1.079, False), ("fall", "before", 1.081, True),
            ("fall", "after", 0.121, False), ("fall", "after", 0.119, True)]


@pytest.mark.parametrize("edge, which, level, taken", OFF_RAIL)
def test_reading_wants_rail_to_rail(edge, which, level, taken):
    figures = point(edge, **{which: level})
    c = RISE if edge == "rise" else FALL
    if taken:
        R.reading(figures, 2, c, TYP, LOG)
    else:
        with pytest.raises(CharError, match="not from rail to rail"):
            R.reading(figures, 2, c, TYP, LOG)


# internal energy
# Static currents: 2 uA in vector 000, 5 uA in vector 100. The window is 2 ns and the output
# crosses 50 % 0.1 ns into it; the supply gives 30 fC; the load is 5 fF at 1.2 V.
STATIC = {v: 0.0 for v in range(8)} | {0b000: 2e-6, 0b100: 5e-6}
VALUE = {"supplied": 30e-15, "crossing": 0.1e-9, "window": 2e-9}


def test_energy_of_a_rising_output():
    # A rises from 000 to 100: standing charge 2 uA x 0.1 ns + 5 uA x 1.9 ns = 9.7 fC;
    # 1.2 V x (30 - 9.7) fC = 24.36 fJ, less C V^2 = 5 fF x 1.44 V^2 = 7.2 fJ, gives 17.16 fJ.
    got = R.energy(VALUE, RISE, 5e-15, 1.2, STATIC, INPUTS)
    assert got == pytest.approx(17.16e-15, rel=1e-9)


def test_energy_of_a_falling_output():
    # A falls from 100 to 000: standing charge 5 uA x 0.1 ns + 2 uA x 1.9 ns = 4.3 fC;
    # 1.2 V x (30 - 4.3) fC = 30.84 fJ, and the supply charges no load.
    got = R.energy(VALUE, FALL, 5e-15, 1.2, STATIC, INPUTS)
    assert got == pytest.approx(30.84e-15, rel=1e-9)


# max_capacitance
LOADS = [1e-15, 23.4e-15, 39e-15, 64.8e-15]
JUST_PAST = R.SWING_NS * 1e-9 * (1 + 1e-4)
JUST_UNDER = R.SWING_NS * 1e-9 * (1 - 1e-4)


def settles(times):
    """One swept side state of an arc, with its settling time at each load."""
    return [(None, [{"settle": t} for t in times])]


def sweeps(failing, where):
    """Three arcs to S and one to CO; failing is the settling time of S's last load on the
    arc put first or last."""
    good = {("A", "S", "rise"): settles([0.3e-9, 0.8e-9, 1.2e-9, 1.5e-9]),
            ("B", "S", "fall"): settles([0.3e-9, 0.8e-9, 1.2e-9, 1.5e-9]),
            ("A", "CO", "rise"): settles([0.3e-9, 3e-9, 4e-9, 5e-9])}
    odd = {("CI", "S", "rise"): settles([0.3e-9, 0.9e-9, 1.3e-9, failing])}
    return odd | good if where == "first" else good | odd


@pytest.mark.parametrize("where", ["first", "last"])
def test_max_capacitance_refuses_just_past_two_ns(where):
    assert R.max_capacitance("S", sweeps(JUST_PAST, where), LOADS) == LOADS[2]


@pytest.mark.parametrize("where", ["first", "last"])
def test_max_capacitance_takes_just_under_two_ns(where):
    assert R.max_capacitance("S", sweeps(JUST_UNDER, where), LOADS) == LOADS[3]


def test_max_capacitance_stops_at_the_first_load_missed():
    arcs = {("A", "S", "rise"): settles([0.3e-9, JUST_PAST, 1.2e-9, 1.5e-9])}
    assert R.max_capacitance("S", arcs, LOADS) == LOADS[0]


def test_max_capacitance_follows_its_own_pin():
    assert R.max_capacitance("CO", sweeps(JUST_UNDER, "last"), LOADS) == LOADS[0]


@pytest.mark.parametrize("where", ["first", "last"])
def test_max_capacitance_fails_when_the_first_load_misses(where):
    arcs = sweeps(JUST_UNDER, where)
    arcs["B", "S", "fall"] = settles([JUST_PAST, 0.8e-9, 1.2e-9, 1.5e-9])
    with pytest.raises(CharError, match="no load of the grid"):
        R.max_capacitance("S", arcs, LOADS)


def test_max_capacitance_of_a_pin_with_no_arc_fails():
    with pytest.raises(CharError, match="no swept arc"):
        R.max_capacitance("S", {("A", "CO", "rise"): settles([0.3e-9] * 4)}, LOADS)


# inputs that are missing or garbled
def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(D, "EXTRACTED", tmp_path)
    with pytest.raises(CharError, match="FA_CSINK_X1.spice: extracted netlist missing"):
        D.sweep_deck(CELL, TYP, "title", [(RISE, 20e-12, 1e-15)])
    with pytest.raises(CharError, match="extracted netlist missing"):
        D.leakage_deck(CELL, TYP, "title")
    with pytest.raises(CharError, match="BIAS.spice: extracted netlist missing"):
        D.bias_deck(TYP, "title")
    # the adder alone, without the BIAS of its fixture, fails too
    (tmp_path / f"{CELL}.spice").write_text("* adder\n")
    with pytest.raises(CharError, match="BIAS.spice: extracted netlist missing"):
        D.sweep_deck(CELL, TYP, "title", [(RISE, 20e-12, 1e-15)])


def test_corners_of_a_missing_or_garbled_limits_file_fail(tmp_path):
    with pytest.raises(CharError, match="cannot read the corners"):
        D.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = \n")
    with pytest.raises(CharError, match="cannot read the corners"):
        D.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(CharError, match="no \\[\\[corner\\]\\]"):
        D.corners(empty)


def test_a_garbled_function_fails():
    with pytest.raises(CharError, match="cannot evaluate"):
        evaluate("A & $B", {"A": 1, "B": 0})
    # an input the vector does not hold
    with pytest.raises((CharError, KeyError)):
        evaluate("A & D", {"A": 1, "B": 0})


# dual rail: a complement switches with its input, so no illegal vector is ever simulated
def alters(deck_text):
    """Per point, each source's PWL values as written in its alter line."""
    points, current = [], {}
    for line in deck_text.splitlines():
        if line.startswith("alter @v"):
            name = line.split("[")[0][len("alter @v"):]
            current[name] = [float(v) for v in line.split("[ ")[1].split(" ]")[0].split()]
        elif line.startswith("tran "):
            points.append(current)
            current = {}
    return points


def test_dual_rail_decks_switch_each_complement_with_its_input(tmp_path, monkeypatch):
    cell = "FA_CPL_X1"
    monkeypatch.setattr(D, "EXTRACTED", tmp_path)
    (tmp_path / f"{cell}.spice").write_text(f"* {cell}\n")
    pairs = CELLS[cell]["complements"]
    count = 0
    for related, pin in [("A", "S"), ("B", "CON"), ("CI", "SN")]:
        for edge, found in candidates(cell, related, pin).items():
            points = [(c, 18.6e-12, 1e-15) for c in found]
            for point in alters(D.sweep_deck(cell, TYP, "dual rail", points)):
                for true, complement in pairs.items():
                    a, b = point[true.lower()], point[complement.lower()]
                    # values 1, 3 and 5 are the levels before, at and after the ramp
                    for k in (1, 3, 5):
                        assert a[k] + b[k] == pytest.approx(TYP.vdd), (related, pin, edge, true)
                count += 1
    assert count > 0


def test_dual_rail_candidates_are_over_the_true_inputs_only():
    for related, pin in [("A", "S"), ("CI", "CO")]:
        for found in candidates("FA_CPL_X1", related, pin).values():
            for c in found:
                assert {name for name, _ in c.side} | {c.related} == {"A", "B", "CI"}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_dual_rail_worst_state_in_both_orders(order):
    found = candidates("FA_CPL_X1", "A", "S")["rise"]
    slow, fast = found[0], found[1]
    delays = {slow: [30e-12, 30e-12, 30e-12, 30e-12], fast: [20e-12, 20e-12, 20e-12, 20e-12]}
    if order == "reversed":
        delays = dict(reversed(delays.items()))
    assert winners(delays) == [slow]
