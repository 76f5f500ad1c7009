# ---------------------------------------------------------------------------------------------
# run.py: characterisation runs, their readings and each cell's results
# ---------------------------------------------------------------------------------------------
import argparse
import json
import math
import multiprocessing
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from vosum.char import deck as D
from vosum.char.arcs import CELLS, NO_LOGIC, CharError, arcs, candidates, sense, winners, worst
from vosum.cores import usable_cores
from vosum.spice import run_batch
from vosum.views import liberty

ROOT = D.ROOT
OUT = ROOT / "build" / "char"
WORK = OUT / "work"
RUN_LIMIT_S = 900            # one ngspice process; one past it has hung
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*Error\b|simulation\(s\) aborted|doAnalyses|out of interval|meas\w*\s.*fail",
                   re.M | re.I)
LEVEL_SHARE = 0.1           # an output must start and end within 10 % of its rails
# A job whose output has not finished its edge inside the window runs again with the window
# twice as long, at most twice more: FA_CSRC_X1 at the slow corner needs more than
# FA_CSINK_X1, on whose edges the window was measured.
WINDOW_TRIES = 3
SHORT = re.compile(r"measure\s+(?:tout|ta|tb|settle)_\d+\s+when\(WHEN\) : out of interval")
SWING_NS = 2.0              # the full-swing rows read the outputs 2 ns after an input change


@dataclass
class Job:
    name: str                # folder under WORK
    cell: str
    corner: str
    text: str
    points: list             # [(candidate, slew, load)]; empty for an operating point
    title: str = ""
    widen: int = 1

    def wider(self):
        """The same points with the window after each ramp twice as long."""
        corner = D.corners()[self.corner]
        widen = self.widen * 2
        return Job(self.name, self.cell, self.corner,
                   D.sweep_deck(self.cell, corner, self.title, self.points, widen), self.points,
                   self.title, widen)


def kit_grid(corner):
    """Input transitions and loads (s, F) of the kit's 7 x 7 table grid at a corner."""
    try:
        return liberty.grid(corner)
    except liberty.LibertyError as error:
        raise CharError(str(error))


def check_points(corner, points, where):
    """Every point of a job inside the kit's index range; one past it is refused."""
    try:
        facts = liberty.kit(corner)
        for _, slew, load in points:
            liberty.check_point(facts, slew, load, where)
    except liberty.LibertyError as error:
        raise CharError(str(error))


def read_log(path, text):
    """Every 'name = number' line of a log; an ngspice error or a garbled figure fails."""
    if ERROR.search(text):
        raise CharError(f"{path}: ngspice reported an error or a measure that did not trigger")
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise CharError(f"{path}: cannot read the figure line {line.strip()!r}")
    return out


def run_job(job):
    """One ngspice process in its own folder, one thread; returns the job and its figures."""
    folder = WORK / job.corner / job.cell / job.name
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    try:
        code, text = run_batch(folder, job.text, RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise CharError(f"{folder / 'run.sp'}: ngspice did not finish")
    log.write_text(text)
    if code != 0:
        raise CharError(f"{log}: ngspice exited with {code}")
    failed = [line for line in text.splitlines() if re.search(r"^\s*Error\b", line)]
    # an aborted transient leaves only out-of-interval measures behind it, as a short window does
    aborted = re.search(r"doAnalyses|simulation\(s\) aborted", text)
    if job.points and failed and not aborted and all(SHORT.search(line) for line in failed):
        return job, None
    return job, read_log(log, text)


def run_all(jobs, cores=None, progress=None, again_runs=None):
    """Jobs on a pool of the cores this process may use, with a progress line; progress is
    [runs done, runs planned] over every pass of the characterisation, and again_runs counts
    the transients of jobs run again with a wider window, by cell and corner."""
    cores = cores or usable_cores()
    progress = progress or [0, sum(max(1, len(job.points)) for job in jobs)]
    results, pending = {}, list(jobs)
    while pending:
        again = []
        with multiprocessing.Pool(min(cores, len(pending)) or 1) as pool:
            for job, figures in pool.imap_unordered(run_job, pending):
                if figures is None:
                    if job.widen >= 2 ** (WINDOW_TRIES - 1):
                        raise CharError(f"{WORK / job.corner / job.cell / job.name / 'run.log'}: an output "
                                        f"has not finished its edge in a window {job.widen} times the first")
                    again.append(job.wider())
                    progress[0] += len(job.points)
                    progress[1] += len(job.points)
                    if again_runs is not None:
                        again_runs[job.cell, job.corner] = again_runs.get((job.cell, job.corner), 0) + len(job.points)
                    print(f"char: {job.cell} {job.corner} {job.name} again, window x{job.widen * 2}",
                          file=sys.stderr, flush=True)
                    continue
                progress[0] += max(1, len(job.points))
                results[job.name, job.cell, job.corner] = figures
                print(f"char: {progress[0]} of {progress[1]} runs", file=sys.stderr, flush=True)
        pending = again
    return results


def reading(figures, index, candidate, corner, where):
    """Times, charges and levels of point index, checked: the output must go rail to rail."""
    def get(name):
        key = f"{name}_{index}"
        if key not in figures:
            raise CharError(f"{where}: point {index} ({candidate.state()}) has no {name}")
        return figures[key]
    vdd = corner.vdd
    before, after = get("before"), get("after")
    start_level = 0 if candidate.edge == "rise" else vdd
    end_level = vdd - start_level
    if abs(before - start_level) > LEVEL_SHARE * vdd or abs(after - end_level) > LEVEL_SHARE * vdd:
        raise CharError(f"{where}: point {index} ({candidate.state()}): {candidate.pin} goes from "
                        f"{before:.3f} V to {after:.3f} V, not from rail to rail")
    window = figures.get(f"point_{index}_window")
    if window is None:
        raise CharError(f"{where}: point {index} has no window")
    return {"delay": get("tout") - get("tin"),
            "transition": abs(get("tb") - get("ta")),
            "crossing": get("tout") - D.LEAD,
            "window": window,
            "supplied": -get("qsupply"),
            "static": -get("istatic"),
            "charge": abs(get("qinput")),
            "complement": abs(figures[f"qcomplement_{index}"]) if f"qcomplement_{index}" in figures else None,
            "settle": get("settle") - D.LEAD}


def energy(value, candidate, load, vdd, static, inputs):
    """Internal energy of one output edge: the charge the supply gave over the window, less
    the static current of the start vector until the output's 50 % crossing and of the end
    vector after it, and less the load's C V^2 when the supply charged it."""
    before, after = static[candidate.vector(False, inputs)], static[candidate.vector(True, inputs)]
    standing = before * value["crossing"] + after * (value["window"] - value["crossing"])
    charged = load * vdd * vdd if candidate.edge == "rise" else 0.0
    return vdd * (value["supplied"] - standing) - charged


def search_jobs(cell, corner, slews, loads):
    """Per arc and output edge, every candidate at the grid's four corner points."""
    jobs = []
    points = [(s, l) for s in (slews[0], slews[-1]) for l in (loads[0], loads[-1])]
    for related, pin in arcs(cell):
        for edge, found in candidates(cell, related, pin).items():
            pts = [(c, s, l) for c in found for s, l in points]
            name = f"search_{related}_{pin}_{edge}"
            check_points(corner.name, pts, f"{cell} {corner.name} {name}")
            title = f"{cell} {corner.name}: side states of {related} to {pin} {edge}"
            jobs.append(Job(name, cell, corner.name, D.sweep_deck(cell, corner, title, pts), pts, title))
    return jobs


def sweep_jobs(cell, corner, slews, loads, chosen):
    """Per arc and output edge, the 7 x 7 grid in each side state that the search kept."""
    jobs = []
    for (related, pin, edge), kept in chosen.items():
        for k, candidate in enumerate(kept):
            pts = [(candidate, s, l) for s in slews for l in loads]
            name = f"sweep_{related}_{pin}_{edge}_{k}"
            check_points(corner.name, pts, f"{cell} {corner.name} {name}")
            title = f"{cell} {corner.name}: {related} to {pin} {edge}, {candidate.state()}"
            jobs.append(Job(name, cell, corner.name, D.sweep_deck(cell, corner, title, pts), pts, title))
    return jobs


def readings(job, figures, corner):
    where = WORK / job.corner / job.cell / job.name / "run.log"
    return [reading(figures, i, c, corner, where) for i, (c, s, l) in enumerate(job.points)]


def choose(job, values):
    """The candidates of a search job to sweep, by their delays at the four corner points."""
    delays = {}
    for (candidate, _, _), value in zip(job.points, values):
        delays.setdefault(candidate, []).append(value["delay"])
    return winners(delays)


def slowest(swept):
    """Point by point, the reading of the slowest of the swept side states, with its state."""
    count = {len(values) for _, values in swept}
    if len(count) != 1:
        raise CharError("the swept side states have different numbers of points")
    out = []
    for k in range(count.pop()):
        candidate, values = max(swept, key=lambda pair: (pair[1][k]["delay"], pair[0].state()))
        out.append((candidate, values[k]))
    return out


def max_capacitance(pin, sweeps, loads):
    """The largest load of the grid at which every swept edge of pin, driven by the fastest
    input, is within 50 mV of its rail 2 ns after the input starts to move."""
    ok = []
    for k, load in enumerate(loads):
        settles = [values[k]["settle"] for (related, p, edge), swept in sweeps.items() if p == pin
                   for _, values in swept]
        if not settles:
            raise CharError(f"no swept arc ends at {pin}")
        if all(s <= SWING_NS * 1e-9 for s in settles):
            ok.append(load)
        else:
            break
    if not ok:
        raise CharError(f"{pin}: no load of the grid settles within {SWING_NS} ns")
    return ok[-1]


def characterise(cells, corner_names, cores=None):
    """Every cell at every corner: search, sweep, leakage; returns {(cell, corner): results}."""
    all_corners = D.corners()
    started = time.monotonic()
    plan = []
    for name in corner_names:
        if name not in all_corners:
            raise CharError(f"unknown corner {name!r}; the specification's are {', '.join(all_corners)}")
        corner = all_corners[name]
        slews, loads = kit_grid(name)
        for cell in cells:
            if cell not in CELLS:
                raise CharError(f"{cell} is not a characterised cell")
            plan.append((cell, corner, slews, loads))
    # side states, then the sweeps and the leakage
    searches = [job for cell, corner, slews, loads in plan for job in search_jobs(cell, corner, slews, loads)]
    # one swept state an arc and edge until the search tells how many it keeps
    sweeps_planned = sum(2 * len(arcs(cell)) * len(slews) * len(loads) + 1 for cell, _, slews, loads in plan)
    progress = [0, sum(len(job.points) for job in searches) + sweeps_planned]
    again_runs = {}
    found = run_all(searches, cores, progress, again_runs)
    chosen, charges = {}, {}
    for job in searches:
        corner = all_corners[job.corner]
        values = readings(job, found[job.name, job.cell, job.corner], corner)
        kept = choose(job, values)
        first = kept[0]
        chosen.setdefault((job.cell, job.corner), {})[first.related, first.pin, first.edge] = kept
        complements = CELLS[job.cell].get("complements", {})
        for (c, slew, load), value in zip(job.points, values):
            if slew == job.points[0][1] and load == job.points[0][2]:
                charges.setdefault((job.cell, job.corner, c.related, c.input_edge), []).append(value["charge"])
                if c.related in complements:
                    if value["complement"] is None:
                        raise CharError(f"{job.cell} {job.corner} {job.name}: no charge of {complements[c.related]}")
                    edge = "fall" if c.input_edge == "rise" else "rise"
                    charges.setdefault((job.cell, job.corner, complements[c.related], edge), []).append(value["complement"])
    second = []
    for cell, corner, slews, loads in plan:
        second += sweep_jobs(cell, corner, slews, loads, chosen[cell, corner.name])
        second.append(Job("leakage", cell, corner.name, D.leakage_deck(cell, corner, f"{cell} {corner.name}: leakage per state"), []))
    progress[1] = progress[0] + sum(max(1, len(job.points)) for job in second)
    swept = run_all(second, cores, progress, again_runs)
    seconds = time.monotonic() - started
    out = {}
    for cell, corner, slews, loads in plan:
        transients = sum(len(job.points) for job in searches + second
                         if job.cell == cell and job.corner == corner.name) + again_runs.get((cell, corner.name), 0)
        jobs = [job for job in second if job.cell == cell and job.corner == corner.name]
        sweeps = {}
        for job in jobs:
            if job.points:
                c = job.points[0][0]
                sweeps.setdefault((c.related, c.pin, c.edge), []).append(
                    (c, readings(job, swept[job.name, cell, corner.name], corner)))
        leakage = swept["leakage", cell, corner.name]
        out[cell, corner.name] = assemble(cell, corner, slews, loads, chosen[cell, corner.name], sweeps,
                                          charges, leakage, transients, seconds)
    return out


def table(values, slews, loads, key):
    return [[values[i * len(loads) + j][key] for j in range(len(loads))] for i in range(len(slews))]


def assemble(cell, corner, slews, loads, chosen, sweeps, charges, leakage, transients, seconds):
    spec = CELLS[cell]
    pins = []
    for name in list(spec["inputs"]) + list(spec.get("complements", {}).values()):
        rise = charges.get((cell, corner.name, name, "rise"))
        fall = charges.get((cell, corner.name, name, "fall"))
        if not rise or not fall:
            raise CharError(f"{cell} {corner.name}: no input charge of {name}")
        rise_c = sum(rise) / len(rise) / corner.vdd
        fall_c = sum(fall) / len(fall) / corner.vdd
        pins.append({"name": name, "direction": "input", "capacitance": (rise_c + fall_c) / 2,
                     "rise_capacitance": rise_c, "fall_capacitance": fall_c})
    order = D.ports(cell)
    pins.sort(key=lambda pin: order.index(pin["name"]))
    fastest = {key: [(c, values[:len(loads)]) for c, values in swept] for key, swept in sweeps.items()}
    for name, function in spec["outputs"].items():
        pins.append({"name": name, "direction": "output", "function": function,
                     "max_capacitance": max_capacitance(name, fastest, loads)})
    n = len(spec["inputs"])
    static, states = {}, []
    for v in range(2 ** n):
        key = f"i(vdd{v})"
        if key not in leakage:
            raise CharError(f"{cell} {corner.name}: the leakage run has no {key}")
        static[v] = -leakage[key]
        when = "&".join(("" if (v >> (n - 1 - k)) & 1 else "!") + name for k, name in enumerate(spec["inputs"]))
        states.append({"when": when, "power": static[v] * corner.vdd})
    arc_list = []
    for related, pin in arcs(cell):
        entry = {"related_pin": related, "pin": pin, "sense": sense(cell, related, pin)}
        for edge in ("rise", "fall"):
            points = slowest(sweeps[related, pin, edge])
            values = []
            for k, (candidate, value) in enumerate(points):
                load = loads[k % len(loads)]
                values.append(dict(value, energy=energy(value, candidate, load, corner.vdd, static, spec["inputs"])))
            entry[edge] = {"state": "; ".join(c.state() for c in chosen[related, pin, edge]),
                           "delay": table(values, slews, loads, "delay"),
                           "transition": table(values, slews, loads, "transition"),
                           "energy": table(values, slews, loads, "energy")}
        arc_list.append(entry)
    return {"cell": cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "run": run_facts(transients, seconds),
            "slews": slews, "loads": loads, "pins": pins, "arcs": arc_list, "leakage": states,
            "cell_leakage": sum(s["power"] for s in states) / len(states)}


def run_facts(transients, seconds):
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.strip() if r.returncode == 0 else "unknown"
    return {"command": "make char", "commit": git("describe", "--always", "--dirty"),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cores": usable_cores(), "transients": transients, "seconds": round(seconds, 1)}


def write(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)


def no_logic(cells, corner_names, cores=None):
    """The cells with no logic: BIAS's standing current at each corner; TAP and FILL hold no
    device, so their leakage is zero without a run."""
    all_corners = D.corners()
    jobs = [Job("standing", "BIAS", name, D.bias_deck(all_corners[name], f"BIAS {name}: standing current"), [])
            for name in corner_names if "BIAS" in cells]
    found = run_all(jobs, cores) if jobs else {}
    out = {}
    for name in corner_names:
        corner = all_corners[name]
        for cell in cells:
            power = 0.0
            if cell == "BIAS":
                figures = found["standing", "BIAS", name]
                if "i(vdd)" not in figures:
                    raise CharError(f"BIAS {name}: the standing-current run printed no i(vdd)")
                power = -figures["i(vdd)"] * corner.vdd
            out[cell, name] = {"cell": cell, "corner": name, "process": corner.process, "vdd": corner.vdd,
                               "temp": corner.temp, "run": run_facts(0, 0.0),
                               "pins": [], "arcs": [], "leakage": [], "cell_leakage": power}
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterisation of the cells on their extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=None)
    args = parser.parse_args(argv)
    try:
        names = args.corners or list(D.corners())
        logic = [cell for cell in args.cells if cell not in NO_LOGIC]
        plain = [cell for cell in args.cells if cell in NO_LOGIC]
        results = characterise(logic, names) if logic else {}
        results |= no_logic(plain, names)
    except CharError as error:
        sys.exit(f"char: {error}")
    for (cell, corner), data in results.items():
        write(OUT / corner / f"{cell}.json", data)
        print(f"{cell} {corner}: {data['run']['transients']} transients, {data['run']['seconds']} s")


if __name__ == "__main__":
    main()
