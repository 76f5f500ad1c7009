# ---------------------------------------------------------------------------------------------
# test_cases_drc.py: routed channel cases through the kit's DRC deck
# ---------------------------------------------------------------------------------------------
# Every case and BIAS, 8 um apart in one top cell, in one run of the deck.
import ast
import math
import re
import subprocess

import pytest

from vosum import cases
from vosum.drawing import Drawing

from kitdrc import deck_command, report  # noqa: E402

TOP = "CASES"
STEP = 8.0            # um between cases in y: no two interact
DECK_TIMEOUT = 300    # s; a deck run past it is a failure
DRC_MISSES = cases.CASES / "DRC_MISSES"
# rules a routed channel can break, which the report must show the deck judged
JUDGED = {"M1.a", "M1.b", "M1.d", "V1.a", "V1.b", "V1.c1", "M2.a", "M2.b", "M2.d", "Gat.b", "Cnt.b"}


def drc_misses():
    """tests/cases/DRC_MISSES: name -> (set of rules, reason)."""
    assert DRC_MISSES.exists(), f"{DRC_MISSES}: missing (list no case rather than delete it)"
    out = {}
    for line in DRC_MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, rule_list, why = (line.split(" ", 2) + ["", ""])[:3]
            assert rule_list and why.strip(), f"{DRC_MISSES}: {line!r} needs name, rules and reason"
            out[name] = (set(rule_list.split(",")), why.strip())
    return out


def _layout(bias):
    """The top drawing and, per band k (y from k * STEP), the case name and its channel."""
    top, bands = Drawing(), []
    for path in cases.all_cases():
        c = cases.load(path)
        row, d = cases.run(c)
        if d is None:
            continue
        top.extend(d, 0, len(bands) * STEP)
        bands.append((c["name"], cases.channel(c)))
    top.extend(bias.drawing, 0, len(bands) * STEP)
    bands.append(("BIAS", None))
    return top, bands


@pytest.fixture(scope="module")
def deck(tmp_path_factory, built):
    base = tmp_path_factory.mktemp("cases_drc")
    top, bands = _layout(built["BIAS"])
    gds, run_dir = base / f"{TOP}.gds", base / "run"
    top.to_gds(TOP, gds)
    run_dir.mkdir()
    with open(run_dir / "run_drc.out", "w") as log:
        p = subprocess.Popen(deck_command(gds, run_dir, TOP), stdout=log, stderr=subprocess.STDOUT)
        try:
            rc = p.wait(timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            p.kill()
            p.wait()
            pytest.fail(f"the kit's deck ran past {DECK_TIMEOUT} s; see {run_dir}")
    names, found = report(run_dir, TOP)
    return rc, names, found, bands, run_dir


def test_cases_clean_in_kit_deck(deck):
    rc, names, found, bands, run_dir = deck
    assert len(bands) > 1, "no routed case"
    assert JUDGED <= names, f"the deck did not judge {sorted(JUDGED - names)}"
    by_band = {}
    for rule, ys in found:
        k = {math.floor(y / STEP + 0.25) for y in ys}
        assert len(k) == 1 and 0 <= min(k) < len(bands), f"{rule} marker at y {ys} is in no case's band"
        by_band.setdefault(bands[k.pop()][0], []).append((rule, ys))
    listed = drc_misses()
    names_here = {n for n, _ in bands}
    for name in listed:
        assert name in names_here, f"DRC_MISSES lists {name}, which is no routed case"
    dirty = {n: sorted({r for r, _ in v}) for n, v in by_band.items() if n not in listed}
    assert not dirty, f"violations {dirty}; see {run_dir}"
    for name, (rule_set, why) in listed.items():
        seen = by_band.get(name, [])
        assert seen, f"{name} is clean now: take it off {DRC_MISSES}"
        assert {r for r, _ in seen} == rule_set, f"{name}: {sorted({r for r, _ in seen})}, listed {sorted(rule_set)}"
        # the listed harness fault lies beyond the channel's edges; the router's part stays judged
        k = [n for n, _ in bands].index(name)
        ch = dict(bands)[name]
        for rule, ys in seen:
            local = [round(y - k * STEP, 6) for y in ys]
            assert all(y <= ch.y_bottom or y >= ch.y_top for y in local), \
                f"{name}: {rule} inside the channel (y {local}); see {run_dir}"
        print(f"\nDRC miss {name}: {why}")
    # the exit and the runner's log say what the report says: 0 and passed when clean, 1 and the
    # same rules when violations (of listed misses only) were found; anything else is a failed run
    log = (run_dir / "run_drc.out").read_text(errors="replace")
    if found:
        said = re.search(r"Violated rules are : (\{.*\})", log)
        assert rc == 1 and said, f"run_drc.py exit {rc}, no rule list in its log; see {run_dir / 'run_drc.out'}"
        assert ast.literal_eval(said.group(1)) == {r for r, _ in found}, said.group(0)
    else:
        assert rc == 0 and "DRC Check Passed" in log, f"run_drc.py exit {rc}; see {run_dir / 'run_drc.out'}"
