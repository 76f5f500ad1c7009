# ---------------------------------------------------------------------------------------------
# check.py: second readings of a cell's characterisation results
# ---------------------------------------------------------------------------------------------
import argparse
import json
import math
import os
import subprocess
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

from vosum.char import deck as D
from vosum.char import run as R
from vosum.char.arcs import CELLS, KEEP_MARGIN, CharError, candidates

ROOT = D.ROOT
REPORTS = ROOT / "reports"
WIDTH = 95                  # characters of a paragraph line

# Arcs read between grid points, halfway (geometric mean) between index MIDDLE and the next
# on both axes of the grid.
BETWEEN = (("A", "S"), ("CI", "CO"))
MIDDLE = 3
# An interpolated delay agrees with ngspice's when within 10 % of it; an error of units or a
# swapped index would show as a factor of 2 or more.
AGREE = 0.10

# The arc and output edge whose side states are all simulated at the middle point.
SEARCHED = ("A", "S", "rise")


# ---------------------------------------------------------------------------------------------
# results and their tables
# ---------------------------------------------------------------------------------------------
def load(cell, corner, folder=None):
    """The characteriser's results of a cell at a corner; a missing or garbled file fails."""
    path = Path(folder or R.OUT) / corner / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: missing; run python -m vosum.char.run {cell} first")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharError(f"{path}: unreadable ({error})")
    for key in ("cell", "corner", "slews", "loads", "pins", "arcs", "run"):
        if key not in data:
            raise CharError(f"{path}: no {key!r}")
    if data["cell"] != cell or data["corner"] != corner:
        raise CharError(f"{path}: holds {data['cell']} at {data['corner']}, not {cell} at {corner}")
    return data


def arc_entry(data, related, pin):
    found = [a for a in data["arcs"] if a["related_pin"] == related and a["pin"] == pin]
    if len(found) != 1:
        raise CharError(f"{data['cell']} {data['corner']}: {len(found)} arcs from {related} to {pin}")
    return found[0]


def max_capacitance(data, pin):
    found = [p for p in data["pins"] if p["name"] == pin and "max_capacitance" in p]
    if len(found) != 1:
        raise CharError(f"{data['cell']} {data['corner']}: no max_capacitance of {pin}")
    return found[0]["max_capacitance"]


def candidate_of(cell, related, pin, edge, state):
    """The candidate that the results name by its state."""
    for c in candidates(cell, related, pin)[edge]:
        if c.state() == state:
            return c
    raise CharError(f"{cell}: no side state {state!r} switches {pin} {edge} from {related}")


def bilinear(table, slews, loads, slew, load):
    """A table's value at (slew, load) between its index values, linear on both axes."""
    def bracket(axis, value, what):
        for k in range(len(axis) - 1):
            if axis[k] <= value <= axis[k + 1]:
                return k, (value - axis[k]) / (axis[k + 1] - axis[k])
        raise CharError(f"{what} {value:g} lies outside the grid, {axis[0]:g} to {axis[-1]:g}")
    if len(table) != len(slews) or any(len(row) != len(loads) for row in table):
        raise CharError(f"a table of {len(table)} rows does not fit a grid of {len(slews)} x {len(loads)}")
    i, u = bracket(slews, slew, "input transition")
    j, v = bracket(loads, load, "load")
    return ((1 - u) * (1 - v) * table[i][j] + (1 - u) * v * table[i][j + 1]
            + u * (1 - v) * table[i + 1][j] + u * v * table[i + 1][j + 1])


def ranks(values):
    """Rank of each key by its value, 1 for the largest; equal values in the order of the keys'
    names, so the ranks do not follow the order given."""
    order = sorted(values, key=lambda key: (-values[key], str(key)))
    return {key: k + 1 for k, key in enumerate(order)}


def next_load(loads, load):
    """The grid's load after load, or None at the last; a load off the grid fails."""
    matches = [k for k, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-9)]
    if not matches:
        raise CharError(f"max_capacitance {load:g} F is not a load of the grid")
    k = matches[0]
    return loads[k + 1] if k + 1 < len(loads) else None


def over(settle):
    """True when an output needs longer than the full-swing bound to come within 50 mV."""
    return settle > R.SWING_NS * 1e-9


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
def plan(cell, corner, data):
    """The check's jobs at one corner: points between the grid, every side state of the
    searched arc at the middle point, and every state of each output at two loads."""
    slews, loads = data["slews"], data["loads"]
    jobs = []
    slew = math.sqrt(slews[MIDDLE] * slews[MIDDLE + 1])
    load = math.sqrt(loads[MIDDLE] * loads[MIDDLE + 1])
    points = []
    for related, pin in BETWEEN:
        entry = arc_entry(data, related, pin)
        for edge in ("rise", "fall"):
            for state in entry[edge]["state"].split("; "):
                points.append((candidate_of(cell, related, pin, edge, state), slew, load))
    jobs.append(R.Job("check_between", cell, corner.name,
                      D.sweep_deck(cell, corner, f"{cell} {corner.name}: delays between grid points", points),
                      points))
    related, pin, edge = SEARCHED
    points = [(c, slews[MIDDLE], loads[MIDDLE]) for c in candidates(cell, related, pin)[edge]]
    jobs.append(R.Job("check_states", cell, corner.name,
                      D.sweep_deck(cell, corner, f"{cell} {corner.name}: side states of {related} to {pin} "
                                                 f"{edge} at the middle point", points), points))
    for pin in CELLS[cell]["outputs"]:
        chosen = max_capacitance(data, pin)
        tried = [chosen] + [value for value in [next_load(loads, chosen)] if value is not None]
        points = [(c, slews[0], value) for value in tried for related in CELLS[cell]["inputs"]
                  for edge in ("rise", "fall") for c in candidates(cell, related, pin)[edge]]
        jobs.append(R.Job(f"check_settle_{pin}", cell, corner.name,
                          D.sweep_deck(cell, corner, f"{cell} {corner.name}: {pin} settling in every state",
                                       points), points))
    return jobs


def search_delays(cell, corner, data):
    """Each candidate's delays at the four corner points, from the characteriser's own search
    of the searched arc; its deck must be the one this tree writes."""
    related, pin, edge = SEARCHED
    name = f"search_{related}_{pin}_{edge}"
    job = next(j for j in R.search_jobs(cell, corner, data["slews"], data["loads"]) if j.name == name)
    folder = R.WORK / corner.name / cell / name
    for path in (folder / "run.sp", folder / "run.log"):
        if not path.is_file():
            raise CharError(f"{path}: missing; run python -m vosum.char.run {cell} first")
    if (folder / "run.sp").read_text() != job.text:
        raise CharError(f"{folder / 'run.sp'}: not the search deck that this tree writes")
    log = folder / "run.log"
    values = R.readings(job, R.read_log(log, log.read_text()), corner)
    delays = {}
    for (c, _, _), value in zip(job.points, values):
        delays.setdefault(c.state(), []).append(value["delay"])
    return delays


# ---------------------------------------------------------------------------------------------
# readings
# ---------------------------------------------------------------------------------------------
def between_rows(cell, data, job, values):
    """Per arc and edge, the slowest of its swept states in ngspice against the table."""
    slowest = {}
    for (c, slew, load), value in zip(job.points, values):
        key = (c.related, c.pin, c.edge, slew, load)
        if key not in slowest or value["delay"] > slowest[key][1]["delay"]:
            slowest[key] = (c, value)
    rows = []
    for (related, pin, edge, slew, load), (c, value) in slowest.items():
        entry = arc_entry(data, related, pin)[edge]
        table = bilinear(entry["delay"], data["slews"], data["loads"], slew, load)
        share = (table - value["delay"]) / value["delay"]
        rows.append({"arc": f"{related} to {pin}", "edge": edge, "state": c.state(), "slew": slew,
                     "load": load, "ngspice": value["delay"], "table": table, "share": share,
                     "miss": abs(share) > AGREE})
    return rows


def state_rows(data, job, values, searched):
    """Per side state, its delays at the search's corner points and at the middle point, and
    its ranks by both; searched maps each state to its corner delays."""
    related, pin, edge = SEARCHED
    chosen = arc_entry(data, related, pin)[edge]["state"].split("; ")
    delays = {c.state(): value["delay"] for (c, _, _), value in zip(job.points, values)}
    if set(searched) != set(delays):
        raise CharError("the search and the middle point simulated different side states")
    sums = {state: sum(values) for state, values in searched.items()}
    middle_rank, search_rank = ranks(delays), ranks(sums)
    if search_rank[chosen[0]] != 1:
        raise CharError(f"the results name {chosen[0]} first, which is not the slowest of their own search")
    return [{"state": state, "corners": searched[state], "sum": sums[state], "search_rank": search_rank[state],
             "delay": delays[state], "rank": middle_rank[state], "chosen": state in chosen}
            for state in sorted(delays, key=lambda s: middle_rank[s])]


def settle_rows(data, job, values):
    """Per candidate, its settling time at the chosen load and at the next."""
    rows = {}
    for (c, _, _), value in zip(job.points, values):
        entry = arc_entry(data, c.related, c.pin)[c.edge]
        row = rows.setdefault((c.related, c.edge, c.state()), {
            "arc": f"{c.related} to {c.pin}", "edge": c.edge, "state": c.state(),
            "swept": entry["state"] == c.state(), "settle": []})
        row["settle"].append(value["settle"])
    return list(rows.values())


# ---------------------------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------------------------
def para(text):
    return textwrap.fill(" ".join(text.split()), WIDTH)


def ps(value):
    return f"{value * 1e12:.1f}"


def ns(value):
    return f"{value * 1e9:.3f}"


def ff(value):
    return f"{value * 1e15:.2f}"


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise CharError(f"git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout.strip()


def section_run(cell, facts, results):
    cpus = ", ".join(str(n) for n in facts["cpus"])
    out = ["## 1. Run", "", para(
        f"This report was written on {facts['date']} by vosum/char/check.py with the command "
        f"`{facts['command']}`. The tree was at commit {facts['commit']} (`git describe --always "
        f"--dirty` gives {facts['describe']}). The process could use {len(facts['cpus'])} cores "
        f"(CPUs {cpus}), and ran as many ngspice processes at a time, each on one thread. It "
        f"made {facts['transients']} transients of its own, in decks kept under "
        f"build/char/work/CORNER/{cell}/check_*/."), "", para(
        f"The check reads the characteriser's results build/char/CORNER/{cell}.json. The table "
        f"below gives the run that wrote each, from the file's own run facts; the seconds are "
        f"those of the characteriser's whole run, every corner together."), "",
        "| corner | written | commit | cores | transients | seconds |", "|---|---|---|---|---|---|"]
    for corner, data in results.items():
        run = data["run"]
        out.append(f"| {corner} | {run['date']} | {run['commit']} | {run['cores']} | {run['transients']} "
                   f"| {run['seconds']} |")
    return out


def section_between(cell, rows, results):
    grids = {(tuple(data["slews"]), tuple(data["loads"])) for data in results.values()}
    if len(grids) != 1:
        raise CharError("the corners' results hold different grids")
    slews, loads = next(iter(grids))
    misses = [r for r in rows if r["miss"]]
    worst_row = max(rows, key=lambda r: abs(r["share"]))
    out = ["## 2. Delay between grid points", "", para(
        f"Each arc below was simulated in every side state its results name, and the slowest "
        f"taken (the side state column names it), at an input "
        f"transition and a load halfway between index {MIDDLE + 1} and index {MIDDLE + 2} of the "
        f"grid (counted from 1), the geometric mean of the two values on each axis: between "
        f"{ps(slews[MIDDLE])} and {ps(slews[MIDDLE + 1])} ps and between {ff(loads[MIDDLE])} and "
        f"{ff(loads[MIDDLE + 1])} fF, on a grid that both corners share. The delay that "
        f"ngspice gives there is set against the bilinear interpolation of the results' delay "
        f"table, linear on both axes as a timing tool reads it. The difference is the "
        f"interpolated delay less ngspice's, in percent of ngspice's; a reading agrees when "
        f"within {AGREE * 100:.0f} %. The next table gives every reading."), "",
        "| corner | arc | output edge | side state | input transition (ps) | load (fF) | ngspice (ps) "
        "| interpolated (ps) | difference (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['arc']} | {r['edge']} | {r['state']} | {ps(r['slew'])} | "
                   f"{ff(r['load'])} | {ps(r['ngspice'])} | {ps(r['table'])} | {r['share'] * 100:+.2f} |")
    out.append("")
    largest = (f"The largest difference is {worst_row['share'] * 100:+.2f} %, {worst_row['arc']} "
               f"{worst_row['edge']} at {worst_row['corner']}.")
    if misses:
        listed = "; ".join(f"{r['arc']} {r['edge']} at {r['corner']}, {r['share'] * 100:+.2f} %" for r in misses)
        out.append(para(f"{largest} {len(misses)} of {len(rows)} readings miss the {AGREE * 100:.0f} % "
                        f"bound, which is far under a factor of 2. The readings that miss are {listed}."))
    else:
        out.append(para(f"{largest} Every reading agrees within {AGREE * 100:.0f} %, far under the "
                        f"factor of 2 that an error of units or a swapped index would give."))
    return out


def corner_points(data):
    """The search's four corner points (slew, load), in the order of its deck."""
    slews, loads = data["slews"], data["loads"]
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def section_states(states, results):
    related, pin, edge = SEARCHED
    out = [f"## 3. Side state of {related} to {pin}, output {edge}", "", para(
        f"The characteriser sweeps the side state of an arc whose delays at the grid's four "
        f"corner points add up to the most, and every state that is the slowest at one of those "
        f"points; each table point takes the slowest of the swept states. For {related} to "
        f"{pin} with {pin} {edge}, every "
        f"candidate state was simulated once more at the middle point of the grid (index "
        f"{MIDDLE + 1} on both axes). The tables below list each state with its delays at the "
        f"four corner points from the characteriser's search log, their sum and its rank by "
        f"that sum, then its delay at the middle point and its rank there, the slowest at the "
        f"middle point first. The states marked yes are those the results name.")]
    for corner, rows in states.items():
        data = results[corner]
        points = corner_points(data)
        chosen = next(r for r in rows if r["chosen"])
        heads = " | ".join(f"{ps(slew)} ps, {ff(load)} fF" for slew, load in points)
        out += ["", para(f"The next table is for {corner}; its delays are in ps, and the middle point "
                         f"is {ps(data['slews'][MIDDLE])} ps and {ff(data['loads'][MIDDLE])} fF."), "",
                f"| side state | {heads} | sum | search rank | middle point | middle rank | chosen |",
                "|---|" + "---|" * len(points) + "---|---|---|---|---|"]
        for r in rows:
            delays = " | ".join(ps(value) for value in r["corners"])
            out.append(f"| {r['state']} | {delays} | {ps(r['sum'])} | {r['search_rank']} | {ps(r['delay'])} | "
                       f"{r['rank']} | {'yes' if r['chosen'] else 'no'} |")
        out += ["", para(states_summary(corner, rows, points))]
    return out


def states_summary(corner, rows, points):
    """What the table of one corner shows, in sentences."""
    chosen = next(r for r in rows if r["chosen"])
    slowest = rows[0]
    if chosen["rank"] == 1:
        text = f"At {corner} the chosen state {chosen['state']} is also the slowest at the middle point."
    else:
        gap = (slowest["delay"] - chosen["delay"]) / slowest["delay"]
        text = (f"At {corner} the chosen state {chosen['state']} ranks {chosen['rank']} of {len(rows)} at "
                f"the middle point. The slowest there is {slowest['state']} at {ps(slowest['delay'])} ps, "
                f"so the results' delay at that point is {ps(slowest['delay'] - chosen['delay'])} ps or "
                f"{gap * 100:.1f} % under the worst state's.")
    under = []
    swept = [r for r in rows if r["chosen"]]
    for k, (slew, load) in enumerate(points):
        worst_row = max(rows, key=lambda r: (r["corners"][k], r["state"]))
        best = max(r["corners"][k] for r in swept)
        if not worst_row["chosen"] and worst_row["corners"][k] > best:
            share = 1 - best / worst_row["corners"][k]
            under.append(f"at {ps(slew)} ps and {ff(load)} fF the swept states give {ps(best)} ps against "
                         f"{ps(worst_row['corners'][k])} ps of {worst_row['state']}, {share * 100:.1f} % under")
    if under:
        text += (f" Of the four corner points, the swept states miss the slowest at {len(under)}. "
                 + " ".join(f"{line[0].upper()}{line[1:]}." for line in under))
    else:
        text += " The swept states hold the slowest at each of the four corner points."
    return text


def section_settle(settles, results):
    out = ["## 4. max_capacitance in every side state", "", para(
        f"The results give each output the largest load of the grid at which every swept edge, "
        f"driven by the fastest input transition, comes within {D.SETTLE_V * 1000:.0f} mV of its "
        f"rail within {R.SWING_NS:g} ns of the start of the input ramp. The sweeps hold the side "
        f"states that the search kept for each arc and output edge. Here every state that "
        f"switches the output, from every input and for both edges, was simulated at that load and at the next load of the grid, "
        f"with the fastest input transition, and its time to within {D.SETTLE_V * 1000:.0f} mV "
        f"of the rail read from the start of the input ramp. A state marked swept is one "
        f"that the results swept; a time above {R.SWING_NS:g} ns is marked with an asterisk.")]
    for (corner, pin), rows in settles.items():
        data = results[corner]
        chosen = max_capacitance(data, pin)
        after = next_load(data["loads"], chosen)
        columns = [chosen] + ([after] if after is not None else [])
        heads = " | ".join(f"at {ff(value)} fF (ns)" for value in columns)
        out += ["", para(
            f"At {corner} the results give {pin} a max_capacitance of {ff(chosen)} fF"
            + (f"; the next load of the grid is {ff(after)} fF." if after is not None else
               ", the last load of the grid, so there is no next load to try.")
            + f" The fastest input transition is {ps(data['slews'][0])} ps. The next table gives "
              f"the {len(rows)} states that switch {pin}."), "",
            f"| arc | output edge | side state | swept | {heads} |",
            "|---|---|---|---|" + "---|" * len(columns)]
        for r in rows:
            times = " | ".join(ns(t) + (" *" if over(t) else "") for t in r["settle"])
            out.append(f"| {r['arc']} | {r['edge']} | {r['state']} | {'yes' if r['swept'] else 'no'} | {times} |")
        out += ["", para(settle_summary(pin, corner, rows, columns))]
    return out


def settle_summary(pin, corner, rows, columns):
    at_chosen = [r for r in rows if over(r["settle"][0])]
    slowest = max(rows, key=lambda r: r["settle"][0])
    text = (f"At the chosen load the slowest state is {slowest['state']} ({slowest['arc']} "
            f"{slowest['edge']}, {ns(slowest['settle'][0])} ns). ")
    if at_chosen:
        names = "; ".join(f"{r['arc']} {r['edge']} {r['state']}, {ns(r['settle'][0])} ns" for r in at_chosen)
        text += (f"{len(at_chosen)} of {len(rows)} states miss {R.SWING_NS:g} ns at {ff(columns[0])} fF, so "
                 f"{pin}'s max_capacitance at {corner} holds only for the swept states. The states that "
                 f"miss are {names}. ")
    else:
        text += f"Every state comes within {D.SETTLE_V * 1000:.0f} mV within {R.SWING_NS:g} ns at {ff(columns[0])} fF. "
    if len(columns) == 1:
        return text
    at_next = [r for r in rows if over(r["settle"][1])]
    swept = [r for r in at_next if r["swept"]]
    if not at_next:
        return text + f"At {ff(columns[1])} fF every state still comes within the bound."
    text += f"At {ff(columns[1])} fF {len(at_next)} of {len(rows)} states miss, {len(swept)} of them swept"
    if swept:
        return text + ", so the swept states themselves refuse the next load."
    return text + ", none of them swept, so the results' stop there does not come from these readings."


def section_findings(between, states, settles):
    items = []
    misses = [r for r in between if r["miss"]]
    largest = max(abs(r["share"]) for r in between)
    text = f"Between grid points the interpolated delay is within {largest * 100:.2f} % of ngspice's"
    if misses:
        items.append(f"{text}, and {len(misses)} of {len(between)} readings miss the {AGREE * 100:.0f} % bound.")
    else:
        items.append(f"{text}, inside the {AGREE * 100:.0f} % bound.")
    for corner, rows in states.items():
        chosen, slowest = next(r for r in rows if r["chosen"]), rows[0]
        text = (f"At {corner} the side state chosen for {SEARCHED[0]} to {SEARCHED[1]} {SEARCHED[2]} "
                f"ranks {chosen['rank']} of {len(rows)} at the middle point")
        gap, miss = state_gap(rows)
        if chosen["rank"] == 1:
            items.append(f"{text}.")
        elif miss:
            items.append(f"{text}, {gap * 100:.1f} % under the slowest state there. This is a miss of "
                         f"the results, whose delay table for that arc is too fast at that point.")
        else:
            items.append(f"{text}, {gap * 100:.1f} % under the slowest state there, within the "
                         f"{KEEP_MARGIN * 100:.0f} % by which the search leaves a slower state unswept.")
    for (corner, pin), rows in settles.items():
        n = sum(over(r["settle"][0]) for r in rows)
        text = f"At {corner}, {n} of {len(rows)} states of {pin} miss {R.SWING_NS:g} ns at its max_capacitance"
        items.append(f"{text}, a miss of the results." if n else f"{text}.")
    out = ["## 5. Findings", "", para("The list below says what each reading shows."), ""]
    for k, item in enumerate(items, 1):
        out.append(para(f"{k}. {item}"))
    return out


def state_gap(rows):
    """How far the slowest swept state falls under the slowest state at the middle point, as a
    share of the slowest; a miss only past the margin within which the search sweeps no state."""
    chosen, slowest = next(r for r in rows if r["chosen"]), rows[0]
    gap = (slowest["delay"] - chosen["delay"]) / slowest["delay"]
    return gap, gap > KEEP_MARGIN


def report_misses(between, states, settles):
    """Every reading that misses, in words, for the command's exit status."""
    out = [f"{r['corner']}: {r['arc']} {r['edge']} between grid points, {r['share'] * 100:+.2f} %"
           for r in between if r["miss"]]
    for corner, rows in states.items():
        chosen = next(r for r in rows if r["chosen"])
        if state_gap(rows)[1]:
            out.append(f"{corner}: {SEARCHED[0]} to {SEARCHED[1]} {SEARCHED[2]}, chosen state ranks "
                       f"{chosen['rank']} at the middle point")
    for (corner, pin), rows in settles.items():
        out += [f"{corner}: {pin} {r['arc']} {r['edge']} {r['state']} misses {R.SWING_NS:g} ns at "
                f"max_capacitance ({ns(r['settle'][0])} ns)" for r in rows if over(r["settle"][0])]
    return out


def check(cell, corner_names, argv):
    """Run the check's decks, write the report; returns its path and the misses."""
    all_corners = D.corners()
    results, jobs = {}, []
    for name in corner_names:
        if name not in all_corners:
            raise CharError(f"unknown corner {name!r}; the specification's are {', '.join(all_corners)}")
        results[name] = load(cell, name)
        jobs += plan(cell, all_corners[name], results[name])
    searched = {name: search_delays(cell, all_corners[name], results[name]) for name in corner_names}
    found = R.run_all(jobs)
    between, states, settles = [], {}, {}
    for job in jobs:
        corner = all_corners[job.corner]
        data = results[job.corner]
        values = R.readings(job, found[job.name, job.cell, job.corner], corner)
        if job.name == "check_between":
            between += [dict(r, corner=job.corner) for r in between_rows(cell, data, job, values)]
        elif job.name == "check_states":
            states[job.corner] = state_rows(data, job, values, searched[job.corner])
        else:
            settles[job.corner, job.name.removeprefix("check_settle_")] = settle_rows(data, job, values)
    facts = {"date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
             "command": " ".join(["python -m vosum.char.check", *argv]),
             "commit": git("rev-parse", "HEAD"), "describe": git("describe", "--always", "--dirty"),
             "cpus": sorted(os.sched_getaffinity(0)), "transients": sum(len(job.points) for job in jobs)}
    lines = [f"# Second readings of the {cell} characterisation", ""]
    lines += section_run(cell, facts, results) + [""]
    lines += section_between(cell, between, results) + [""]
    lines += section_states(states, results) + [""]
    lines += section_settle(settles, results) + [""]
    lines += section_findings(between, states, settles)
    path = REPORTS / f"char_check_{cell}.md"
    path.write_text("\n".join(lines) + "\n")
    return path, report_misses(between, states, settles)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="second readings of a cell's characterisation results")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", default=None)
    args = parser.parse_args(argv)
    try:
        if args.cell not in CELLS:
            raise CharError(f"{args.cell} is not a characterised cell")
        path, misses = check(args.cell, args.corners or list(D.corners()), argv)
    except CharError as error:
        sys.exit(f"check: {error}")
    print(f"wrote {path.relative_to(ROOT)}")
    for line in misses:
        print(f"check: miss: {line}")
    if misses:
        sys.exit(f"check: {len(misses)} readings miss; the report lists them")


if __name__ == "__main__":
    main()
