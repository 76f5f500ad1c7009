# ---------------------------------------------------------------------------------------------
# test_char_window.py: the characteriser's runs at a doubled window, without ngspice
# ---------------------------------------------------------------------------------------------
# run_batch is replaced by canned logs. The pool forks its children after the replacement, so
# they run the fake; a child's memory never returns to the test, so the fake counts runs and
# keeps each deck on disk. Cases in tests/CHAR_WINDOW_MISSES run as strict expected failures.
import multiprocessing
import os
from pathlib import Path

import pytest

from vosum.char import deck as D
from vosum.char import run as R
from vosum.char.arcs import CharError, candidates

from conftest import listed, strict_miss

CELL = "FA_CSINK_X1"
CORNER = "typ_1p20V_25C"
MISSES = listed(Path(__file__).parent / "CHAR_WINDOW_MISSES", {"progress_done", "aborted_transient"})
FOUND = candidates(CELL, "A", "S")["rise"]
# two points of unequal load, so that each has a window of its own
POINTS = [(FOUND[0], 18.6e-12, 1e-15), (FOUND[1], 329.4e-12, 64.8e-15)]
MEASURES = ("tin", "tout", "ta", "tb", "settle", "before", "after", "istatic", "qsupply", "qinput")


# canned logs: made-up figures in ngspice's own wording
def good_log(points, run):
    """Every measure of every point; run sets the figures of one log apart from another's."""
    lines = ["No. of Data Rows : 1014"]
    for i in range(len(points)):
        for k, name in enumerate(MEASURES):
            lines.append(f"{name}_{i}               =  {(k + 1) * 1e-10 + run * 1e-12 + i * 1e-13:.6e}")
        lines.append(f"point_{i}_window = {1.5e-9 * (run + 1):.6g}")
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def short_log(points, run):
    """The last point's output has not finished its edge: its four edge measures are out of
    interval, as ngspice prints them, and the points before it are good."""
    head, _, _ = good_log(points[:-1], run).rpartition("ngspice-45 done")
    i = len(points) - 1
    lines = [head.rstrip("\n"), f"tin_{i}               =  2.500000e-10"]
    for name in ("tout", "ta", "tb", "settle"):
        lines += [f"Error: measure  {name}_{i}  when(WHEN) : out of interval",
                  f" meas tran {name}_{i} when v(S)=0.6 rise=1 failed!"]
    lines += [f"after_{i}             =  8.558933e-02", f"point_{i}_window = 1.5e-09", "ngspice-45 done"]
    return "\n".join(lines) + "\n"


def with_lines(log, *extra):
    """A log with lines put in before its last line."""
    body, _, last = log.rstrip("\n").rpartition("\n")
    return "\n".join([body, *extra, last]) + "\n"


# fake ngspice
@pytest.fixture
def fake(tmp_path, monkeypatch):
    """run_batch replaced by a script {job name: [log, ...]}, the n-th run of a job given the
    n-th log; an entry may also be (exit code, log). Returns the script to fill."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in (CELL, "BIAS"):
        (extracted / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setattr(D, "EXTRACTED", extracted)
    monkeypatch.setattr(R, "WORK", tmp_path / "work")
    script = {}

    def run_batch(folder, text, limit_s):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        n = len(list(folder.glob("deck_*.sp")))
        (folder / f"deck_{n}.sp").write_text(text)
        (folder / f"pid_{n}").write_text(str(os.getpid()))
        logs = script[folder.name]
        assert n < len(logs), f"{folder.name}: no canned log for run {n + 1}"
        entry = logs[n]
        return entry if isinstance(entry, tuple) else (0, entry)

    monkeypatch.setattr(R, "run_batch", run_batch)
    return script


def job_folder(name):
    return R.WORK / CORNER / CELL / name


def decks(name):
    """The deck text of each run of a job, in the order run."""
    found = sorted(job_folder(name).glob("deck_*.sp"), key=lambda p: int(p.stem.split("_")[1]))
    return [p.read_text() for p in found]


def windows(text, points):
    """Per point of a deck, its window after the input ramp, from the tran stop time."""
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert len(stops) == len(points)
    return [stop - D.LEAD - slew / D.SLEW_SPAN for stop, (_, slew, _) in zip(stops, points)]


def job(name, points=POINTS):
    corner = D.corners()[CORNER]
    title = f"{CELL} {CORNER}: {name}"
    return R.Job(name, CELL, CORNER, D.sweep_deck(CELL, corner, title, points), points, title)


def run(jobs, progress=None, again_runs=None):
    """run_all on one core. Only a forked pool child runs the fake; a child started afresh
    would import the real run_batch and start ngspice, so any other start method fails."""
    assert multiprocessing.get_start_method() == "fork", \
        f"the pool starts its children by {multiprocessing.get_start_method()}, so they would not run the fake"
    return R.run_all(jobs, 1, progress, again_runs)


def check_windows(name, points, widens):
    """The job's decks in order: the first at the window of timing, each later one that
    window times its widen."""
    texts = decks(name)
    assert len(texts) == len(widens)
    first = windows(texts[0], points)
    for (_, slew, load), window in zip(points, first):
        _, start, stop = D.timing(slew, load)
        assert window == pytest.approx(stop - start - slew / D.SLEW_SPAN, rel=1e-5)
    for text, widen in zip(texts, widens):
        assert windows(text, points) == pytest.approx([widen * w for w in first], rel=1e-5)


# one window more
def run_short_once(fake):
    """A sweep of two points short once, beside a search of one point good at once."""
    one = [POINTS[0]]
    fake["sweep"] = [short_log(POINTS, 0), good_log(POINTS, 1)]
    fake["search"] = [good_log(one, 0)]
    progress, again_runs = [0, 3], {}
    found = run([job("sweep"), job("search", one)], progress, again_runs)
    return found, progress, again_runs


def test_a_short_job_runs_again_with_twice_the_window(fake):
    found, progress, again_runs = run_short_once(fake)
    assert len(decks("sweep")) == 2 and len(decks("search")) == 1
    check_windows("sweep", POINTS, [1, 2])
    # the runs were made in a pool child, which ran the fake
    pids = {int(p.read_text()) for p in job_folder("sweep").glob("pid_*")}
    assert pids and os.getpid() not in pids
    # the figures and the log kept are those of the second run
    assert found["sweep", CELL, CORNER] == R.read_log("second", good_log(POINTS, 1))
    assert found["search", CELL, CORNER] == R.read_log("first", good_log([POINTS[0]], 0))
    assert (job_folder("sweep") / "run.log").read_text() == good_log(POINTS, 1)
    # the run again adds its two transients to the plan and to the count by cell and corner
    assert progress[1] == 3 + 2
    assert again_runs == {(CELL, CORNER): 2}


@pytest.mark.parametrize("case", [pytest.param("progress_done", marks=strict_miss(MISSES, "progress_done"))])
def test_progress_ends_with_every_run_done(fake, case):
    _, progress, _ = run_short_once(fake)
    assert progress[0] == progress[1], f"{progress[0]} of {progress[1]} runs at the end"


# the bound of three windows
def test_a_job_short_in_three_windows_fails(fake):
    # a fourth run would be good, so a bound one past three windows would pass
    fake["sweep"] = [short_log(POINTS, 0), short_log(POINTS, 1), short_log(POINTS, 2), good_log(POINTS, 3)]
    with pytest.raises(CharError) as error:
        run([job("sweep")])
    assert str(job_folder("sweep") / "run.log") in str(error.value)
    assert "4 times the first" in str(error.value)
    check_windows("sweep", POINTS, [1, 2, 4])


def test_a_job_good_in_the_third_window_passes(fake):
    fake["sweep"] = [short_log(POINTS, 0), short_log(POINTS, 1), good_log(POINTS, 2)]
    progress, again_runs = [0, 2], {}
    found = run([job("sweep")], progress, again_runs)
    check_windows("sweep", POINTS, [1, 2, 4])
    assert found["sweep", CELL, CORNER] == R.read_log("third", good_log(POINTS, 2))
    assert progress[1] == 3 * 2
    assert again_runs == {(CELL, CORNER): 2 * 2}


# logs that are not only short
ABORTED = ['doAnalyses: TRAN:  Timestep too small; time = 2.0005e-10, timestep = 2.42487e-26: '
           'trouble with node "xdut.x"', "tran simulation(s) aborted"]


@pytest.mark.parametrize("extra, code, message", [
    pytest.param(["Error: measure  tout_0  when(WHEN) : no such vector as 'v(s)'",
                  " meas tran tout_0 when v(s)=0.6 rise=1 failed!"], 0, "ngspice reported", id="another_error"),
    pytest.param(ABORTED, 0, "ngspice reported", marks=strict_miss(MISSES, "aborted_transient"), id="aborted_transient"),
    pytest.param([], 1, "ngspice exited with 1", id="exit_code"),
])
def test_a_short_log_with_another_failure_fails_at_once(fake, extra, code, message):
    # the same log in every window, as a run that fails for another reason gives
    log = with_lines(short_log(POINTS, 0), *extra)
    fake["sweep"] = [(code, log)] * R.WINDOW_TRIES
    with pytest.raises(CharError, match=message) as error:
        run([job("sweep")])
    assert str(job_folder("sweep")) in str(error.value)
    assert len(decks("sweep")) == 1


@pytest.mark.parametrize("line", [
    "Error: measure  tin_1  when(WHEN) : out of interval",
    "Error: measure  before_1  find(AT) : out of interval",
], ids=["tin", "before"])
def test_an_out_of_interval_line_of_another_measure_fails(fake, line):
    fake["sweep"] = [with_lines(short_log(POINTS, 0), line)] * R.WINDOW_TRIES
    with pytest.raises(CharError, match="ngspice reported"):
        run([job("sweep")])
    assert len(decks("sweep")) == 1


def test_an_operating_point_with_a_short_line_fails(fake):
    corner = D.corners()[CORNER]
    log = "\n".join([f"i(vdd{v}) = -{v + 1}.000000e-09" for v in range(8)]
                    + ["Error: measure  tout_0  when(WHEN) : out of interval", "ngspice-45 done"]) + "\n"
    fake["leakage"] = [log] * R.WINDOW_TRIES
    leakage = R.Job("leakage", CELL, CORNER, D.leakage_deck(CELL, corner, "leakage per state"), [])
    with pytest.raises(CharError, match="ngspice reported"):
        run([leakage])
    assert len(decks("leakage")) == 1
