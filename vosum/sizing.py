# ---------------------------------------------------------------------------------------------
# sizing.py: sizing grid of a restored adder on its schematic
# ---------------------------------------------------------------------------------------------
import argparse
import importlib.util
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vosum.cdl import read_cdl
from vosum.cell import ROOT
from vosum.cores import usable_cores
from vosum.rules import R
from vosum.spice import run_batch, subckt

SUPPLIES = ("VDD", "VSS")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LIMITS = ROOT / "signoff" / "vosum.limits.toml"
CONFIG = ROOT / "signoff" / "vosum.toml"
RUN_LIMIT_S = 900    # one ngspice run; a run past it has hung
HOLD_NS = 100        # settled release: inputs held this long; a node still moving late fails
HOLD_STEP_NS = 1     # its time step: the run is read at its end, not on its edges
# Two starts of one state end within microvolts of each other, and a latch holds them a
# threshold voltage apart; a node that moves by more over the second half has not settled.
APART_MV = 50.0


class SizingError(Exception):
    pass


# -- inputs ------------------------------------------------------------------------------------
def wiring(path, cell):
    """Wiring capacitance in fF of each net of cell's extracted netlist: every capacitor on the
    net, coupling capacitors counted whole on both of their nets."""
    path = Path(path)
    if not path.exists():
        raise SizingError(f"{path}: no extracted netlist of {cell} (run signoff extract)")
    total, inside, seen = {}, False, False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt") and s.split()[1:2] == [cell]:
            inside = seen = True
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        if s[:1] in ("C", "c"):
            parts = s.split()
            if len(parts) < 4:
                raise SizingError(f"{path}:{n}: cannot read the capacitor {s!r}")
            try:
                farad = float(parts[3])
            except ValueError:
                raise SizingError(f"{path}:{n}: cannot read the capacitance {parts[3]!r}")
            for net in parts[1:3]:
                total[net.upper()] = total.get(net.upper(), 0.0) + farad * 1e15
    if not seen:
        raise SizingError(f"{path}: no .subckt {cell}")
    return total


@dataclass
class Plan:
    cell: str
    knobs: list                    # [(name, devices, [(w, l) per device] per value)]
    margin: dict                   # net -> factor on its wiring, for the margin case
    bound_mv: float                # the locked full-swing bound
    cell_prefix: str               # the swing bench's name for the cell
    margin_corner: str             # the corner of the margin case
    stand_in: dict = field(default_factory=dict)   # net with no extracted wiring -> net it borrows
    off_vectors: tuple = ()        # input vectors (A B CI as a number) where the restorer is off
    off_max_ua: float = 0.0        # the most static current allowed in them
    inverse: dict = field(default_factory=dict)    # inner node -> the restored node it starts inverse to


def load_plan(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing plan")
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{path}: {e}")
    missing = [k for k in ("cell", "bench_name", "spec_row", "margin_corner", "knob") if k not in raw]
    if missing:
        raise SizingError(f"{path}: no {', '.join(missing)}")
    knobs = []
    for k in raw["knob"]:
        devices = k["devices"]
        values = []
        for v in k["values"]:
            per = v if isinstance(v[0], list) else [v] * len(devices)
            if len(per) != len(devices):
                raise SizingError(f"{path}: knob {k['name']} gives {len(per)} sizes for {len(devices)} devices")
            values.append([tuple(float(x) for x in wl) for wl in per])
        knobs.append((k["name"], devices, values))
    if raw["margin_corner"] not in CORNERS:
        raise SizingError(f"{path}: margin_corner {raw['margin_corner']!r} is no corner of {LIMITS}")
    off = raw.get("off_vectors", [])
    if not off or any(not isinstance(v, int) or not 0 <= v < 8 for v in off) or "off_max_ua" not in raw:
        raise SizingError(f"{path}: off_vectors (input vectors 0 to 7) and off_max_ua are needed")
    inverse = raw.get("inverse", {})
    if not isinstance(inverse, dict) or any(not isinstance(n, str) for n in inverse.values()):
        raise SizingError(f"{path}: inverse gives each inner node the name of a restored node")
    return Plan(raw["cell"], knobs, raw.get("margin", {}), bound(raw["spec_row"]), raw["bench_name"],
                raw["margin_corner"], raw.get("stand_in", {}), tuple(off), float(raw["off_max_ua"]),
                inverse)


def bound(row, files=(LIMITS, CONFIG)):
    """The max of a row of the locked specification, or of the project's own rows."""
    for path in files:
        spec = tomllib.loads(Path(path).read_text())
        for s in spec.get("spec", []):
            if s["name"] == row:
                if "max" not in s:
                    raise SizingError(f"{path}: row {row} has no max")
                return float(s["max"])
    raise SizingError(f"{', '.join(str(f) for f in files)}: no row {row}")


def points(plan):
    """Every combination of the knobs' values, as {device: (w, l)}, in a fixed order."""
    out = []
    for combo in itertools.product(*[range(len(v)) for _, _, v in plan.knobs]):
        sizes = {}
        for (name, devices, values), i in zip(plan.knobs, combo):
            sizes.update(zip(devices, values[i]))
        out.append((combo, sizes))
    return out


def corners(limits=LIMITS):
    """The locked specification's corners: name -> (process, VDD, temperature)."""
    spec = tomllib.loads(Path(limits).read_text())
    return {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in spec["corner"]}


CORNERS = corners()


# -- decks -------------------------------------------------------------------------------------
def schematic(cdl, cell, sizes, caps):
    """cell's subcircuit with devices resized and each net's wiring as a capacitor to ground."""
    text = subckt(cdl, cell)
    known = {d.name for d in read_cdl(cdl, cell).devices}
    stray = sorted(set(sizes) - known)
    if stray:
        raise SizingError(f"{cdl}: the sizing plan names devices that {cell} does not have: {stray}")
    out = []
    for line in text.splitlines():
        name = line.split()[0][1:] if line[:1] in "Xx" else None
        if name in sizes:
            w, l = sizes[name]
            line = re.sub(r"\bw=\S+", f"w={w:g}u", line)
            line = re.sub(r"\bl=\S+", f"l={l:g}u", line)
        if line.lower().startswith(".ends"):
            out += [f"Cwire_{net} {net} 0 {c:.4f}f" for net, c in sorted(caps.items())]
        out.append(line)
    return "\n".join(out)


def net_caps(plan, cdl, extracted, scale=None):
    """Wiring of every signal net of the schematic, from the extraction; a net the extraction
    lacks borrows the wiring of its stand-in, or fails."""
    have = wiring(extracted, plan.cell)
    sub = read_cdl(cdl, plan.cell)
    nets = sorted({n for d in sub.devices for n in (d.d, d.g, d.s)} - set(SUPPLIES))
    caps = {}
    for net in nets:
        key = net if net in have else plan.stand_in.get(net)
        if key not in have:
            raise SizingError(f"{extracted}: net {net} of {plan.cell} has no extracted wiring and no stand-in")
        caps[net] = have[key] * (scale or {}).get(net, 1.0)
    return caps


def swing_bench():
    spec = importlib.util.spec_from_file_location("vosum_swing_bench", ROOT / "benches" / "swing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def with_models(corner, bench, cells):
    """A bench deck made whole for ngspice at one corner: after its title line the kit's
    models, the temperature, the vdd parameter, BIAS's schematic and the given subcircuits."""
    proc, vdd, temp = CORNERS[corner]
    lines = bench.splitlines()
    head = [lines[0], f".lib cornerMOSlv.lib mos_{proc}", f".temp {temp}", f".param vdd={vdd}",
            subckt(ROOT / "cells" / "BIAS" / "BIAS.cdl", "BIAS"), *cells]
    return "\n".join(head + lines[1:]) + "\n"


def deck(plan, corner, body):
    """The swing bench at one corner for the resized cell: BIAS's schematic beside it."""
    bench = swing_bench()
    return with_models(corner, bench.deck([adder(plan, bench)]), [body])


def adder(plan, bench=None):
    """The swing bench's description of the plan's cell."""
    bench = bench or swing_bench()
    found = [a for a in bench.CELLS if a.cell == plan.cell and a.name == plan.cell_prefix]
    if not found:
        raise SizingError(f"the swing bench has no adder {plan.cell} named {plan.cell_prefix!r}")
    return found[0]


def tag(combo):
    """A grid point's name: one digit per knob, the index of its value."""
    return "p" + "".join(str(i) for i in combo)


def figures(log, text):
    """Every 'name = number' line of an ngspice log; an ngspice error fails, naming the log."""
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|measure .* failed", text, re.M | re.I):
        raise SizingError(f"{log}: ngspice reported an error")
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SizingError(f"{log}: cannot read the figure line {line.strip()!r}")
    return out


def run_deck(folder, text, reuse=False):
    """One ngspice run in its own folder, one thread; returns its figures. With reuse, a folder
    that holds this very deck and its log is read again instead of run."""
    folder = Path(folder)
    deck_file, log = folder / "run.sp", folder / "run.log"
    if reuse and deck_file.exists() and log.exists() and deck_file.read_text() == text:
        return figures(log, log.read_text())
    # a failed run keeps no run.log, so that reuse runs it again
    failed = folder / "run.failed.log"
    log.unlink(missing_ok=True)
    failed.unlink(missing_ok=True)
    try:
        code, output = run_batch(folder, text, RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder / 'run.sp'}: ngspice did not finish")
    if code != 0:
        failed.write_text(output)
        raise SizingError(f"{failed}: ngspice exited with {code}")
    try:
        figs = figures(failed, output)
    except SizingError:
        failed.write_text(output)
        raise
    log.write_text(output)
    return figs


# -- settled release ---------------------------------------------------------------------------
def start_states(plan, bench=None):
    """{input vector: [(previous vector, {node: level})]}: the levels that the swing bench's
    restored nodes, and the plan's inverse nodes, had in each other vector; one start per
    distinct state, named by the first vector that leaves it."""
    bench = bench or swing_bench()
    restored = adder(plan, bench).restored
    stray = sorted(set(plan.inverse.values()) - {node for node, _ in restored})
    if stray:
        raise SizingError(f"the plan's inverse nodes follow {stray}, which the swing bench does not "
                          f"restore in {plan.cell}")
    out = {}
    for v in range(8):
        found = {}
        for u in range(8):
            if u != v:
                state = {node: bench.node_level(u, f) for node, f in restored}
                state.update({inner: 1 - state[node] for inner, node in plan.inverse.items()})
                found.setdefault(tuple(sorted(state.items())), (u, state))
        out[v] = list(found.values())
    return out


def copy_name(plan, vector, previous):
    """The release deck's name for the copy of the cell in vector, started from previous."""
    return f"{plan.cell_prefix}_v{vector}_from_v{previous}"


def release_deck(plan, corner, body, cdl):
    """The settled-release deck at one corner for the resized cell: a copy of it in each input
    vector from each start state, its start nodes set by .ic, its inputs held HOLD_NS."""
    bench = swing_bench()
    cell = adder(plan, bench)
    sub = read_cdl(cdl, plan.cell)
    begins = start_states(plan, bench)
    nets = {n for d in sub.devices for n in (d.d, d.g, d.s)}
    lacking = sorted({node for starts in begins.values() for _, state in starts for node in state} - nets)
    if lacking:
        raise SizingError(f"{cdl}: {plan.cell} has no net {', '.join(lacking)} to set at the start")
    inputs = {pin: (i, complement) for pin, i, complement in bench.inputs(cell)}
    outputs = [pin for pin, _ in bench.outputs(cell, 0)]
    rule = "* " + "-" * 93
    lines = [f"release: settled state of {plan.cell} in each input vector from each previous state",
             rule, "* release: settled states and static current of a resized adder", rule,
             "* Generated by vosum/sizing.py; do not edit.",
             "* One copy of the cell for each input vector and each state that its restored nodes had",
             f"* in another vector; the inputs are held for {HOLD_NS} ns. Without uic, .ic solves the",
             "* operating point with those nodes held at the state, and the transient lets them go.",
             "* Gear integration: the trapezoidal rule rings on the long steps, and the ringing shows",
             "* in the supply current read at the end.",
             ".options method=gear",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "ebias VDDB 0 VDD 0 1", "xbias VBN VBP VDDB VSS BIAS"]
    control = [".control", "set num_threads=1", f"tran {HOLD_STEP_NS}n {HOLD_NS}n"]
    for v, starts in begins.items():
        for pin, (i, complement) in inputs.items():
            lines.append(f"v{pin.lower()}_v{v} {pin}_v{v} 0 {{{bench.pin_level(v, i, complement)}*vdd}}")
        for u, state in starts:
            name = copy_name(plan, v, u)
            ports = {**{pin: f"{pin}_v{v}" for pin in inputs}, **{pin: f"{pin}_{name}" for pin in outputs},
                     "VDD": f"VDD_{name}"}
            lines += [f"vdd_{name} VDD_{name} 0 {{vdd}}",
                      f"x{name} {' '.join(ports.get(port, port) for port in sub.ports)} {plan.cell}"]
            lines += [f"c{pin.lower()}_{name} {pin}_{name} 0 {bench.CLOAD_FF}f" for pin in outputs]
            lines.append(".ic " + " ".join(f"v(x{name}.{node})={{{level}*vdd}}" for node, level in state.items()))
            figs = [f"fa_{name}_idd_ua"]
            control += [f"meas tran idd_{name} find i(vdd_{name}) at={HOLD_NS}n",
                        f"let fa_{name}_idd_ua = -1e6 * idd_{name}"]
            for node in state:
                for at, when in ((HOLD_NS, "end"), (HOLD_NS / 2, "mid")):
                    control.append(f"meas tran fa_{name}_{node.lower()}_{when}_v find v(x{name}.{node}) at={at:g}n")
                    figs.append(f"fa_{name}_{node.lower()}_{when}_v")
            control.append(f"print {' '.join(figs)}")
    return with_models(corner, "\n".join(lines + control + [".endc", ".end"]), [body])


def settled(plan, figs, where, begins=None):
    """A run's settled figures in each input vector: the static current, the largest over its
    starts (uA); how far apart its starts ended, the most on any start node (mV); and the most
    a start node moved over the second half of the hold (mV)."""
    out = {}
    for v, starts in (begins or start_states(plan)).items():
        idd, ends, drift = [], {}, []
        for u, state in starts:
            name = f"fa_{copy_name(plan, v, u)}"
            idd.append(need(figs, f"{name}_idd_ua", where))
            for node in state:
                end = need(figs, f"{name}_{node.lower()}_end_v", where)
                middle = need(figs, f"{name}_{node.lower()}_mid_v", where)
                ends.setdefault(node, []).append(end)
                drift.append(1000 * abs(end - middle))
        out[f"idd_v{v}_ua"] = worst(idd)
        out[f"apart_v{v}_mv"] = worst(1000 * (worst(e) - least(e)) for e in ends.values())
        out[f"drift_v{v}_mv"] = worst(drift)
    return out


# -- figures of a point ------------------------------------------------------------------------
def worst(values):
    """The greatest of values; an empty list has no worst."""
    values = list(values)
    if not values:
        raise SizingError("no value to take the worst of")
    return max(values)


def least(values):
    """The least of values; an empty list has no least."""
    return -worst(-x for x in values)


def need(figs, name, where):
    if name not in figs:
        raise SizingError(f"{where}: no line '{name} = number'")
    return figs[name]


def release(plan, states, where, begins=None):
    """The settled-release figures of a point from its release runs {case: figures}: each case's
    per vector and at worst, then the worst over the cases. It releases when no vector latches,
    every copy settles and the off vectors' current is within the plan's."""
    begins = begins or start_states(plan)
    out = {}
    for case, figs in states.items():
        state = settled(plan, figs, f"{where}/{case}/release", begins)
        out.update({f"{case}.{k}": x for k, x in state.items()})
        idd = [state[f"idd_v{v}_ua"] for v in range(8)]
        out[f"{case}.idd_max_ua"] = worst(idd)
        out[f"{case}.idd_min_ua"] = least(idd)
        out[f"{case}.apart_mv"] = worst(state[f"apart_v{v}_mv"] for v in range(8))
        out[f"{case}.drift_mv"] = worst(state[f"drift_v{v}_mv"] for v in range(8))
    out["apart_mv"] = worst(out[f"{c}.apart_mv"] for c in states)
    out["drift_mv"] = worst(out[f"{c}.drift_mv"] for c in states)
    # a restorer whose pull-up stays on where it should be off holds a static fight there
    out["off_max_ua"] = worst(out[f"{c}.idd_v{v}_ua"] for c in states for v in plan.off_vectors)
    out["latches"] = out["apart_mv"] > APART_MV
    out["settles"] = out["drift_mv"] <= APART_MV
    out["releases"] = out["off_max_ua"] <= plan.off_max_ua and not out["latches"] and out["settles"]
    return out


def summary(plan, runs, states, where):
    """A point's row from its swing runs and its settled-release runs, {case: figures} each:
    cases are corner names and 'margin'."""
    p = plan.cell_prefix
    row = {}
    for case, figs in runs.items():
        for fig in ("deficit_mv", "settle_ps", "step_ps", "step_v"):
            row[f"{case}.{fig}"] = need(figs, f"fa_{p}_{fig}", f"{where}/{case}")
    lacking = sorted(set(runs) ^ set(states))
    if lacking:
        raise SizingError(f"{where}: the swing and settled-release runs differ in {', '.join(lacking)}")
    begins = start_states(plan)
    row.update(release(plan, states, where, begins))
    row["releases_typ"] = release(plan, {"typ_1p20V_25C": states["typ_1p20V_25C"]}, where, begins)["releases"]
    row["worst_mv"] = worst(row[f"{c}.deficit_mv"] for c in runs)
    row["meets"] = row["worst_mv"] <= plan.bound_mv and row["releases"]
    return row


# -- the grid ----------------------------------------------------------------------------------
def jobs(plan, cdl, extracted):
    """(point, case, deck, text) of every run: the swing deck and the settled-release deck
    ('release') of each point in each case."""
    caps = net_caps(plan, cdl, extracted)
    margin = net_caps(plan, cdl, extracted, plan.margin)
    out = []
    for combo, sizes in points(plan):
        name = tag(combo)
        for case, corner, wiring_caps in [(c, c, caps) for c in CORNERS] + [("margin", plan.margin_corner, margin)]:
            body = schematic(cdl, plan.cell, sizes, wiring_caps)
            out.append((name, case, "swing", deck(plan, corner, body)))
            out.append((name, case, "release", release_deck(plan, corner, body, cdl)))
    return out, caps


def run_grid(plan, cdl, extracted, folder, workers, reuse=False):
    todo, caps = jobs(plan, cdl, extracted)
    folder = Path(folder)
    where = {"swing": lambda name, case: folder / name / case,
             "release": lambda name, case: folder / name / case / "release"}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(name, case, kind): pool.submit(run_deck, where[kind](name, case), text, reuse)
                   for name, case, kind, text in todo}
        results = {k: f.result() for k, f in futures.items()}
    rows = []
    cases = list(CORNERS) + ["margin"]
    for combo, sizes in points(plan):
        name = tag(combo)
        runs = {case: results[(name, case, "swing")] for case in cases}
        states = {case: results[(name, case, "release")] for case in cases}
        rows.append((name, sizes, summary(plan, runs, states, folder / name)))
    return rows, caps


def choose(rows, plan):
    """Of the points that meet the bound in every run, the one that settles soonest in the
    margin case (the most time left of the 2 ns), then the least static current at typ."""
    ok = [r for r in rows if r[2]["meets"]]
    if not ok:
        return None
    return min(ok, key=lambda r: (r[2]["margin.settle_ps"], r[2]["typ_1p20V_25C.idd_max_ua"], r[0]))


def nearest(rows):
    """Where no point meets the bound: the one whose worst deficit at the specification's
    corners is least, then the least in the margin case, of the points whose restorer releases
    in every run; where none does, of those that release at typ, where every point settles;
    where none does, of all."""
    worst = lambda r: max(r[2][f"{c}.deficit_mv"] for c in CORNERS)
    pool = [r for r in rows if r[2]["releases"]] or [r for r in rows if r[2]["releases_typ"]] or rows
    return min(pool, key=lambda r: (worst(r), r[2]["margin.deficit_mv"], r[0]))


# -- report ------------------------------------------------------------------------------------
def committed(plan, sizes, cdl):
    """A sentence on whether sizes are those that cdl draws, naming each device that differs."""
    drawn = {d.name: (d.w, d.l) for d in read_cdl(cdl, plan.cell).devices}
    differ = [d for d in sizes if any(abs(a - b) > 1e-9 for a, b in zip(drawn[d], sizes[d]))]
    if not differ:
        return "Its sizes are committed."
    shown = cdl.relative_to(ROOT) if cdl.is_relative_to(ROOT) else cdl
    return (f"Its sizes are not the committed ones: {shown} draws " + ", ".join(
        f"{d} at {drawn[d][0]:g}/{drawn[d][1]:g} where the point has {sizes[d][0]:g}/{sizes[d][1]:g}"
        for d in differ) + ".")


def report(plan, rows, caps, chosen, run_name, extracted, cdl=None):
    cdl = Path(cdl or ROOT / "cells" / plan.cell / f"{plan.cell}.cdl")
    knob_names = [k[0] for k in plan.knobs]
    bench = swing_bench()
    cell = adder(plan, bench)
    listing = lambda names: " and ".join(", ".join(names).rsplit(", ", 1))
    nodes = listing(n for n, _ in cell.restored)
    start_nodes = listing([n for n, _ in cell.restored] + list(plan.inverse))
    inverse = ""
    if plan.inverse:
        inverse = " (" + listing(f"{i} at the inverse of {n}" for i, n in plan.inverse.items()) + ")"
    outputs = listing(pin for pin, _ in bench.outputs(cell, 0))
    size = lambda sizes, devices: "/".join(f"{sizes[d][0]:g}" for d in devices) + \
        ("" if all(abs(sizes[d][1] - R.Gat_a) < 1e-9 for d in devices) else " L " + "/".join(f"{sizes[d][1]:g}" for d in devices))
    lines = [f"# Sizing of {plan.cell}", "",
             f"Generated by `{run_name}` (vosum/sizing.py); do not edit.", "",
             "## 1. Method", "",
             f"Each point of the grid below is {plan.cell}'s schematic with its devices resized and "
             f"each signal net loaded by the wiring capacitance that `signoff extract` found on it in "
             f"`{extracted}` (coupling capacitance counted whole, to ground). The swing bench "
             f"(benches/swing.py) runs at both corners of the specification, and once more at "
             f"{plan.margin_corner} with the wiring of " + ", ".join(f"{n} times {f:g}" for n, f in sorted(plan.margin.items())) +
             f" (the margin case). A point meets the bound when {outputs} are within "
             f"{plan.bound_mv:g} mV of their rail 2 ns after each of the 56 input changes in all three runs, "
             f"and its restorer releases.", "",
             f"The release is read from settled states, not from the swing bench. A second deck holds a "
             f"copy of the cell for each input vector and each state that {start_nodes} had in another "
             f"vector{inverse}; those nodes start in that state (`.ic`), and the inputs are held for "
             f"{HOLD_NS} ns, in the same three runs. A vector whose starts end more than {APART_MV:g} mV "
             f"apart on any of these nodes holds two states, a latch, and the point fails; a copy whose "
             f"nodes still move by more than {APART_MV:g} mV over the second half of the hold has not "
             f"settled, and the point fails too. In the vectors where the restorer is meant to be off "
             f"(A B CI = " + ", ".join(f"{v >> 2 & 1}{v >> 1 & 1}{v & 1}" for v in plan.off_vectors) +
             f") the settled static current stays at most {plan.off_max_ua:g} uA, so the pull-up is not "
             "left on against the pass network.", ""]
    if plan.stand_in:
        lines += ["The extraction lacks these nets, which borrow the wiring of another net.", "",
                  "| net | wiring taken from |", "|---|---|"]
        lines += [f"| {n} | {s} |" for n, s in sorted(plan.stand_in.items())]
        lines.append("")
    lines += ["The wiring capacitance used on each net is listed in the next table.", "",
              "| net | wiring (fF) |", "|---|---|"]
    lines += [f"| {n} | {c:.2f} |" for n, c in sorted(caps.items())]
    lines += ["", "## 2. Knobs", "", "The grid is every combination of the values below; widths and "
              f"lengths are in um, one per device in the order given (L {R.Gat_a:g} unless stated).", "",
              "| knob | devices | values |", "|---|---|---|"]
    for name, devices, values in plan.knobs:
        vals = "; ".join(size(dict(zip(devices, v)), devices) for v in values)
        lines.append(f"| {name} | {' '.join(devices)} | {vals} |")
    lines += ["", "## 3. Results", "",
              "Deficit is the worst distance of an output from its rail 2 ns after a change (mV); "
              "settle is the latest time after a change at which an output is still 50 mV off its rail (ps); "
              f"the step is the longest stay of {nodes} between 25 % of VDD and VDD - 50 mV as it rises (ps); IDD is the largest "
              "settled static current from VDD over the 8 input vectors, each vector's the larger over its "
              "starts (uA); off IDD is the largest in the vectors where the restorer is meant to be off, "
              "over all three runs (uA); apart is the largest distance between the ends of one vector's "
              "starts on any start node, and drift the most that a start node moved over the second half "
              "of the hold, both over all three runs (mV).", "",
              "| point | " + " | ".join(knob_names) +
              " | deficit typ | deficit slow | deficit margin | settle slow | settle margin | step slow | IDD typ "
              "| IDD slow | off IDD | apart | drift | meets |",
              "|---|" + "---|" * len(knob_names) + "---|---|---|---|---|---|---|---|---|---|---|---|"]
    for tag, sizes, row in rows:
        cells = [size(sizes, devices) for _, devices, _ in plan.knobs]
        lines.append(f"| {tag} | " + " | ".join(cells) +
                     f" | {row['typ_1p20V_25C.deficit_mv']:.1f} | {row['slow_1p08V_125C.deficit_mv']:.1f} | "
                     f"{row['margin.deficit_mv']:.1f} | {row['slow_1p08V_125C.settle_ps']:.0f} | "
                     f"{row['margin.settle_ps']:.0f} | {row['slow_1p08V_125C.step_ps']:.0f} | "
                     f"{row['typ_1p20V_25C.idd_max_ua']:.2f} | {row['slow_1p08V_125C.idd_max_ua']:.2f} | "
                     f"{row['off_max_ua']:.3f} | {row['apart_mv']:.2f} | {row['drift_mv']:.2f} | "
                     f"{'yes' if row['meets'] else 'no'} |")
    lines += ["", "## 4. Chosen point", ""]
    if chosen is None:
        tag, sizes, row = nearest(rows)
        lines += [f"No point meets the bound in all three runs. Point {tag} comes nearest: of the points "
                  f"whose restorer releases in every run (or, where none does, at typ, where every point "
                  f"settles), it has the least worst deficit at the corners of the specification. "
                  f"{committed(plan, sizes, cdl)} The next table gives its figures.", ""]
    else:
        tag, sizes, row = chosen
        lines += [f"Point {tag} meets the bound in all three runs and settles soonest in the margin "
                  f"case. {committed(plan, sizes, cdl)} The next table gives its figures.", ""]
    lines += ["| figure | typ 1.20 V 25 C | slow 1.08 V 125 C | slow, margin wiring |", "|---|---|---|---|"]
    for fig, label, fmt in (("deficit_mv", "worst distance from the rail 2 ns after a change (mV)", ".1f"),
                            ("settle_ps", "latest settle to 50 mV (ps)", ".0f"),
                            ("step_ps", f"step duration of {nodes} (ps)", ".0f"),
                            ("step_v", f"step height of {nodes} (V)", ".3f"),
                            ("idd_max_ua", "largest settled static current (uA)", ".2f"),
                            ("idd_min_ua", "least settled static current (uA)", ".3f"),
                            ("apart_mv", "largest distance between the starts of a vector (mV)", ".2f"),
                            ("drift_mv", "largest move over the second half of the hold (mV)", ".2f")):
        lines.append(f"| {label} | " + " | ".join(
            format(row[f"{c}.{fig}"], fmt) for c in ("typ_1p20V_25C", "slow_1p08V_125C", "margin")) + " |")
    lines += ["", "Its settled static current from VDD in each input vector, the larger over the vector's "
              "starts, is given in the next table (uA).", "",
              "| A B CI | typ 1.20 V 25 C | slow 1.08 V 125 C | slow, margin wiring |", "|---|---|---|---|"]
    for v in range(8):
        lines.append(f"| {v >> 2 & 1} {v >> 1 & 1} {v & 1} | " + " | ".join(
            f"{row[f'{c}.idd_v{v}_ua']:.3f}" for c in ("typ_1p20V_25C", "slow_1p08V_125C", "margin")) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m vosum.sizing",
                                 description="Run a cell's sizing grid and write its report.")
    ap.add_argument("cell")
    ap.add_argument("--extracted", help="extracted netlist (default build/extracted/CELL.spice)")
    ap.add_argument("--plan", help="sizing plan (default cells/CELL/sizing.toml)")
    ap.add_argument("--out", help="report (default reports/sizing_CELL.md)")
    ap.add_argument("--workers", type=int, default=usable_cores())
    ap.add_argument("--run-name", default="make sizing")
    ap.add_argument("--reuse", action="store_true",
                    help="read the log of a run whose deck is unchanged in build/sizing instead of running it")
    a = ap.parse_args(argv)
    cell = a.cell
    plan = load_plan(a.plan or ROOT / "cells" / cell / "sizing.toml")
    extracted = Path(a.extracted or ROOT / "build" / "extracted" / f"{cell}.spice")
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    rows, caps = run_grid(plan, cdl, extracted, ROOT / "build" / "sizing" / cell, a.workers, a.reuse)
    chosen = choose(rows, plan)
    shown = extracted.relative_to(ROOT) if extracted.is_relative_to(ROOT) else extracted
    text = report(plan, rows, caps, chosen, a.run_name, shown, cdl)
    out = Path(a.out or ROOT / "reports" / f"sizing_{cell}.md")
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    print(f"{cell}: {sum(r[2]['meets'] for r in rows)} of {len(rows)} points meet; chosen: "
          f"{chosen[0] if chosen else 'none, nearest ' + nearest(rows)[0]}; report {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
