# ---------------------------------------------------------------------------------------------
# test_char_ngspice.py: the characteriser's decks against runs of their own
# ---------------------------------------------------------------------------------------------
import pytest

from vosum.char import deck as D
from vosum.char import run as R
from vosum.char.arcs import candidates
from vosum.cores import usable_cores

CELL = "FA_CSINK_X1"
CORNER = "typ_1p20V_25C"
INPUTS = ("A", "B", "CI")
SWEPT = 0.005           # a point of a sweep against the same point run alone
STATIC = 0.05           # the operating point's current against the transient's before the edge


@pytest.fixture(scope="module")
def extracted():
    """The netlists signoff extracted; a missing one fails."""
    for name in (CELL, "BIAS"):
        path = D.EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path}: missing; run signoff extract signoff/vosum.toml BIAS {CELL}"
    return D.corners()[CORNER]


def run(jobs, tmp_path, monkeypatch):
    """The jobs in tmp_path on at most two cores; the figures by job name."""
    monkeypatch.setattr(R, "WORK", tmp_path)
    found = R.run_all(jobs, min(2, usable_cores()))
    return {name: figures for (name, _, _), figures in found.items()}


def test_a_swept_point_equals_a_run_of_its_own(extracted, tmp_path, monkeypatch):
    corner = extracted
    slews, loads = R.kit_grid(CORNER)
    # three side states of A to S rising, each at another slew and load, so that a source or a
    # load left as the point before would show
    found = candidates(CELL, "A", "S")["rise"]
    points = [(found[0], slews[1], loads[1]), (found[3], slews[4], loads[5]), (found[1], slews[2], loads[3])]
    jobs = [R.Job("swept", CELL, CORNER, D.sweep_deck(CELL, corner, "three points", points), points)]
    for k, p in enumerate(points):
        jobs.append(R.Job(f"alone_{k}", CELL, CORNER, D.sweep_deck(CELL, corner, f"point {k} alone", [p]), [p]))
    figures = run(jobs, tmp_path, monkeypatch)
    swept = R.readings(jobs[0], figures["swept"], corner)
    misses = []
    for k, (job, value) in enumerate(zip(jobs[1:], swept)):
        alone = R.readings(job, figures[job.name], corner)[0]
        for key in ("delay", "transition", "supplied"):
            share = abs(value[key] - alone[key]) / abs(alone[key])
            print(f"point {k} {key}: swept {value[key]:.5g}, alone {alone[key]:.5g}, {100 * share:.3f} %")
            if share > SWEPT:
                misses.append((k, key, value[key], alone[key]))
    assert not misses
    # the three points differ, so equal figures are not one point read three times
    assert len({round(v["delay"], 15) for v in swept}) == 3


def test_leakage_per_state_matches_the_transient_before_the_edge(extracted, tmp_path, monkeypatch):
    corner = extracted
    slews, loads = R.kit_grid(CORNER)
    # 001 leaves the sum's inner node low and draws the sink's current; 000 leaks only
    vectors = (0b001, 0b000)
    found = [c for edges in candidates(CELL, "A", "S").values() for c in edges]
    points = [(next(c for c in found if c.vector(False, INPUTS) == v), slews[0], loads[0]) for v in vectors]
    jobs = [R.Job("transient", CELL, CORNER, D.sweep_deck(CELL, corner, "before the edge", points), points),
            R.Job("leakage", CELL, CORNER, D.leakage_deck(CELL, corner, "leakage per state"), [])]
    figures = run(jobs, tmp_path, monkeypatch)
    values = R.readings(jobs[0], figures["transient"], corner)
    misses = []
    for v, value in zip(vectors, values):
        op = -figures["leakage"][f"i(vdd{v})"]
        share = abs(value["static"] - op) / abs(op)
        print(f"vector {v:03b}: operating point {op:.5g} A, transient {value['static']:.5g} A, "
              f"{100 * share:.3f} %")
        if share > STATIC:
            misses.append((v, op, value["static"]))
    assert not misses
    # the two vectors are far apart, so a swapped vector would show
    assert values[0]["static"] > 10 * values[1]["static"]
