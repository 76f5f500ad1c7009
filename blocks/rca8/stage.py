# ---------------------------------------------------------------------------------------------
# stage.py: hand RC estimate of one carry stage
# ---------------------------------------------------------------------------------------------
# The estimate reads published figures only, never a simulation of our own; the bench's figure
# beside it is read from the ripple bench's log by ripple.py's reader.
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import rca8_ripple as bench  # noqa: E402

import rca8  # noqa: E402
import ripple  # noqa: E402
import spef  # noqa: E402
from report import ReportError, fill  # noqa: E402
from vosum.cdl import CdlError, read_cdl  # noqa: E402
from vosum.rules import RuleError, pdk_root  # noqa: E402
from vosum.views import liberty  # noqa: E402

CELL = "FA_CSINK_X1"
CORNER = "typ_1p20V_25C"
INVERTER = "sg13g2_inv_1"
CHECK_INVERTER = "sg13g2_inv_2"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CARRY_IN, CARRY_OUT = "CI", "CO"
GROUND, SUPPLY = "VSS", "VDD"
SIGNOFF_RUN = ripple.SIGNOFF_RUN
BUILD_HINT = "run make ripple"

# A drain on a switching node is counted as a gate of its own width, as logical effort counts
# an inverter's parasitic delay as one; a shared drain between two gates holds less.
DRAIN_SHARE = 1.0
LN2 = math.log(2)
# the error, as a factor, that the comparison is meant to catch
FACTOR = 2

UM = 1e-6
FEMTO = 1e-15
PICO = 1e-12
SPEF_UNIT = re.compile(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$")
SPEF_NET = re.compile(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$")
SPEF_SCALE = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


class StageError(ReportError):
    pass


@dataclass(frozen=True)
class Sources:
    kit_liberty: Path
    kit_cdl: Path
    liberty: Path
    cdl: Path
    extracted: Path
    spef: Path
    log: Path


@dataclass(frozen=True)
class Inverter:
    name: str
    transition: float       # s, the input transition of the fitted rows
    resistance: dict        # model -> effective resistance times width (ohm m)
    gate: float             # input capacitance per gate width (F/m)


@dataclass(frozen=True)
class Step:
    node: str
    devices: tuple          # names of the devices in series, from the node to its rail
    resistance: float       # ohm
    capacitance: float      # F

    @property
    def delay(self):
        return LN2 * self.resistance * self.capacitance


@dataclass(frozen=True)
class Estimate:
    edge: str               # carry edge
    state: str
    steps: tuple

    @property
    def delay(self):
        return sum(step.delay for step in self.steps)


@dataclass(frozen=True)
class Load:
    gates: float            # m of gate width on X
    drains_x: float         # m of drain width on X
    drains_co: float        # m of drain width on CO
    wiring_x: float         # F
    wiring_co: float        # F
    pin: dict               # carry edge -> next stage's CI pin capacitance (F)
    routed: float           # F, mean of the chain's carry nets
    nets: int


# Sources

def sources(signoff=SIGNOFF_RUN):
    try:
        kit = pdk_root()
    except RuleError as error:
        raise StageError(str(error))
    build = ROOT / "build"
    return Sources(kit_liberty=kit.parent / liberty.KIT_LIBERTY.format(corner=CORNER),
                   kit_cdl=kit / KIT_CDL,
                   liberty=ROOT / "lib" / f"vosum_{CORNER}.lib",
                   cdl=ROOT / "cells" / CELL / f"{CELL}.cdl",
                   extracted=build / "extracted" / f"{CELL}.spice",
                   spef=build / "block" / "rca8_all.spef",
                   log=Path(signoff) / "spec" / ripple.BENCH / CORNER / "run.log")


def built(path):
    if not Path(path).is_file():
        raise StageError(f"{path}: missing; {BUILD_HINT}")
    return Path(path)


def shown(path):
    path = Path(path)
    try:
        kit = pdk_root().parent
    except RuleError:
        kit = None
    if kit and path.is_relative_to(kit):
        return f"$PDK_ROOT/{path.relative_to(kit)}"
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Liberty

def read_library(path):
    try:
        library = liberty.read_liberty(path)
        scale = {"time": liberty._unit("time_unit", library.get("time_unit"), str(path)),
                 "capacitance": liberty._unit("capacitive_load_unit", library.get("capacitive_load_unit"),
                                              str(path))}
    except liberty.LibertyError as error:
        raise StageError(str(error))
    except TypeError:
        raise StageError(f"{path}: no time_unit or capacitive_load_unit")
    return library, scale


def cell_group(library, name, path):
    found = [g for g in library.all("cell") if g.names[:1] == [name]]
    if len(found) != 1:
        raise StageError(f"{path}: {len(found)} cells {name}, not one")
    return found[0]


def pin_group(cell, name, path):
    found = [g for g in cell.all("pin") if g.names[:1] == [name]]
    if len(found) != 1:
        raise StageError(f"{path}: cell {cell.names[0]} has {len(found)} pins {name}, not one")
    return found[0]


def positive(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StageError(f"{where}: cannot read the number {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise StageError(f"{where}: {text} is not above zero")
    return value


def table(group, kind, where):
    found = group.all(kind)
    if len(found) != 1:
        raise StageError(f"{where}: {len(found)} {kind} tables, not one")
    where = f"{where} {kind}"
    axes = []
    try:
        for key in ("index_1", "index_2"):
            value = found[0].get(key)
            if not isinstance(value, list) or len(value) != 1:
                raise StageError(f"{where}: no {key}")
            axes.append(liberty.numbers(value[0], f"{where} {key}"))
        rows = found[0].get("values")
        if not isinstance(rows, list) or len(rows) != len(axes[0]):
            raise StageError(f"{where}: not {len(axes[0])} rows of values")
        rows = [liberty.numbers(row, f"{where} values") for row in rows]
    except liberty.LibertyError as error:
        raise StageError(str(error))
    if any(len(row) != len(axes[1]) for row in rows):
        raise StageError(f"{where}: a row of values without {len(axes[1])} values")
    if not all(math.isfinite(v) for v in axes[0] + axes[1] + [v for row in rows for v in row]):
        raise StageError(f"{where}: a value that is not finite")
    return axes, rows


def slope(group, kind, transition, scale, where):
    (transitions, loads), rows = table(group, kind, where)
    at = [i for i, t in enumerate(transitions)
          if abs(t * scale["time"] - transition) <= liberty.SAME * max(transition, t * scale["time"])]
    if len(at) != 1:
        raise StageError(f"{where} {kind}: the input transition {transition / PICO:g} ps is not a point "
                         f"of index_1")
    x = [c * scale["capacitance"] for c in loads]
    y = [d * scale["time"] for d in rows[at[0]]]
    # least-squares line through the row
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if len(x) < 2 or spread <= 0:
        raise StageError(f"{where} {kind}: index_2 holds fewer than two loads")
    fitted = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    if not fitted > 0:
        raise StageError(f"{where} {kind}: the delay does not rise with the load")
    return fitted


def widths(path, name, models):
    try:
        sub = read_cdl(path, name)
    except CdlError as error:
        raise StageError(str(error))
    out = {}
    for model in models:
        total = sum(d.w for d in sub.devices if d.model == model)
        if total <= 0:
            raise StageError(f"{path}: {name} has no {model}")
        out[model] = total * UM
    return out


def inverter(name, src, transition):
    library, scale = read_library(src.kit_liberty)
    where = f"{src.kit_liberty}: {name}"
    cell = cell_group(library, name, src.kit_liberty)
    outputs = [p for p in cell.all("pin") if p.get("direction") == "output"]
    if len(outputs) != 1 or len(outputs[0].all("timing")) != 1:
        raise StageError(f"{where}: not one output pin with one timing arc")
    timing = outputs[0].all("timing")[0]
    related = timing.get("related_pin")
    where = f"{where} pin {outputs[0].names[0]} on {related}"
    width = widths(src.kit_cdl, name, (NMOS, PMOS))
    # a rising output is the PMOS pulling up, a falling one the NMOS pulling down
    resistance = {PMOS: slope(timing, "cell_rise", transition, scale, where) / LN2 * width[PMOS],
                  NMOS: slope(timing, "cell_fall", transition, scale, where) / LN2 * width[NMOS]}
    capacitance = positive(pin_group(cell, related, src.kit_liberty).get("capacitance"),
                           f"{src.kit_liberty}: {name} pin {related} capacitance") * scale["capacitance"]
    return Inverter(name, transition, resistance, capacitance / (width[NMOS] + width[PMOS]))


def pin_capacitance(src):
    library, scale = read_library(src.liberty)
    pin = pin_group(cell_group(library, CELL, src.liberty), CARRY_IN, src.liberty)
    where = f"{src.liberty}: {CELL} pin {CARRY_IN}"
    return {edge: positive(pin.get(f"{edge}_capacitance"), f"{where} {edge}_capacitance") * scale["capacitance"]
            for edge in bench.EDGES}


# Cell

def schematic(src):
    try:
        return read_cdl(src.cdl, CELL)
    except CdlError as error:
        raise StageError(str(error))


def terminals(device):
    return {device.d, device.s}


def one(found, what, path):
    if len(found) != 1:
        raise StageError(f"{path}: {len(found)} devices {what}, not one")
    return found[0]


def inner_node(sub, path):
    drivers = [d for d in sub.devices if CARRY_OUT in terminals(d)]
    gates = {d.g for d in drivers}
    if len(drivers) != 2 or len(gates) != 1:
        raise StageError(f"{path}: {CARRY_OUT} is not one inverter's output")
    return gates.pop()


def stack(sub, node, model, rail, on, path):
    upper = one([d for d in sub.devices if d.model == model and d.g == CARRY_IN and node in terminals(d)],
                f"{model} gated by {CARRY_IN} on {node}", path)
    if len(terminals(upper)) != 2:
        raise StageError(f"{path}: {upper.name} has {node} on both its drain and its source")
    middle = (terminals(upper) - {node}).pop()
    lower = one([d for d in sub.devices if d.model == model and d.g in on and terminals(d) == {middle, rail}],
                f"{model} from {middle} to {rail} gated by {' or '.join(sorted(on))}", path)
    return upper, lower


def driver(sub, node, model, rail, path):
    return one([d for d in sub.devices if d.model == model and d.g == node and terminals(d) == {CARRY_OUT, rail}],
               f"{model} from {CARRY_OUT} to {rail} gated by {node}", path)


def wiring(src, node):
    try:
        caps = spef.net_caps(built(src.extracted), CELL)
    except spef.SpefError as error:
        raise StageError(str(error))
    found = [net for net in caps if net.lower() == node.lower()]
    if len(found) != 1:
        raise StageError(f"{src.extracted}: {len(found)} nets {node} in {CELL}, not one")
    return caps[found[0]]


def chain_name():
    found = [name for name, cell in rca8.VARIANTS.items() if cell == CELL]
    if len(found) != 1:
        raise StageError(f"rca8.py: {len(found)} chains of {CELL}, not one")
    return found[0]


def carry_nets():
    try:
        block = rca8.build()
    except rca8.BlockError as error:
        raise StageError(str(error))
    chain = [i for i in block.instances if i.chain == chain_name()]
    inputs = {i.pins[CARRY_IN] for i in chain}
    nets = [i.pins[CARRY_OUT] for i in chain if i.pins[CARRY_OUT] in inputs]
    if not nets:
        raise StageError(f"{rca8.TOP}: the {chain_name()} chain has no carry net between two bits")
    return nets


def routed(src, nets):
    path = built(src.spef)
    scale, totals = None, {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        unit, net = SPEF_UNIT.match(line.strip()), SPEF_NET.match(line.strip())
        if unit:
            factor = SPEF_SCALE.get(unit.group(2).upper())
            try:
                scale = float(unit.group(1)) * factor
            except (TypeError, ValueError):
                raise StageError(f"{path}:{line_number}: cannot read {line.strip()!r}")
        elif net and net.group(1) in nets:
            if scale is None:
                raise StageError(f"{path}:{line_number}: a net before *C_UNIT")
            if net.group(1) in totals:
                raise StageError(f"{path}:{line_number}: net {net.group(1)} twice")
            try:
                value = float(net.group(2)) * scale
            except ValueError:
                raise StageError(f"{path}:{line_number}: cannot read {line.strip()!r}")
            if not math.isfinite(value) or value < 0:
                raise StageError(f"{path}:{line_number}: net {net.group(1)} holds {net.group(2)}")
            totals[net.group(1)] = value
    missing = [n for n in nets if n not in totals]
    if missing:
        raise StageError(f"{path}: {len(missing)} carry nets missing, first {missing[0]}")
    return sum(totals.values()) / len(totals)


def loads(src, sub):
    x = inner_node(sub, src.cdl)
    nets = carry_nets()
    return Load(gates=sum(d.w for d in sub.devices if d.g == x) * UM,
                drains_x=sum(d.w for d in sub.devices if x in terminals(d)) * UM,
                drains_co=sum(d.w for d in sub.devices if CARRY_OUT in terminals(d)) * UM,
                wiring_x=wiring(src, x), wiring_co=wiring(src, CARRY_OUT),
                pin=pin_capacitance(src), routed=routed(src, nets), nets=len(nets))


# Estimate

def node_x(load, gate):
    return gate * (load.gates + DRAIN_SHARE * load.drains_x) + load.wiring_x


def node_co(load, gate, edge):
    return load.pin[edge] + load.routed + load.wiring_co + gate * DRAIN_SHARE * load.drains_co


def estimate(src, kit, sub, load):
    x = inner_node(sub, src.cdl)
    out = {}
    for edge in bench.EDGES:
        # a rising carry: X falls through the NMOS pair and CO rises through the PMOS
        pull, rail, drive, drive_rail = ((NMOS, GROUND, PMOS, SUPPLY) if edge == "rise"
                                         else (PMOS, SUPPLY, NMOS, GROUND))
        top = driver(sub, x, drive, drive_rail, src.cdl)
        out[edge] = {}
        for state, a, b in bench.STATES:
            level = 1 if pull == NMOS else 0
            on = {pin for pin, value in (("A", a), ("B", b)) if value == level}
            pair = stack(sub, x, pull, rail, on, src.cdl)
            first = Step(x, tuple(d.name for d in pair), sum(kit.resistance[pull] / (d.w * UM) for d in pair),
                         node_x(load, kit.gate))
            second = Step(CARRY_OUT, (top.name,), kit.resistance[drive] / (top.w * UM),
                          node_co(load, kit.gate, edge))
            out[edge][state] = Estimate(edge, state, (first, second))
    return out


def slower(states):
    try:
        state, _ = ripple.slowest({name: e.delay for name, e in states.items()})
    except ripple.RippleError as error:
        raise StageError(str(error))
    return states[state]


# Bench

def bench_delays(src):
    try:
        chains = bench.chains(rca8.block_ports(rca8.build()))
        return ripple.read_bench_log(built(src.log), chains)
    except (ripple.RippleError, bench.BenchError, rca8.BlockError) as error:
        raise StageError(str(error))


def per_stage(delays, chain, bits):
    out = {}
    for edge in bench.EDGES:
        means = {}
        for state, _, _ in bench.STATES:
            try:
                sums = [delays[chain, state, edge, f"s{i}"] for i in range(bits)]
            except KeyError as error:
                raise StageError(f"bench log: no delay {error.args[0]}")
            steps = [later - earlier for earlier, later in zip(sums, sums[1:])]
            if not steps:
                raise StageError(f"bench log: chain {chain} has one sum bit, no stage")
            means[state] = sum(steps) / len(steps)
            if not means[state] > 0:
                raise StageError(f"bench log: the {chain} chain's sum delay does not grow from bit to bit "
                                 f"in state {state} after a carry-in {edge}")
        try:
            out[edge] = ripple.slowest(means)
        except ripple.RippleError as error:
            raise StageError(str(error))
    return out


def chain_bits():
    try:
        chains = bench.chains(rca8.block_ports(rca8.build()))
    except (bench.BenchError, rca8.BlockError) as error:
        raise StageError(str(error))
    found = [c for c in chains if c.name == chain_name()]
    if len(found) != 1:
        raise StageError(f"{rca8.TOP}: no chain {chain_name()} among the block's ports")
    return found[0].bits


# Comparison

@dataclass(frozen=True)
class Comparison:
    kit: Inverter
    check: Inverter
    load: Load
    states: dict            # carry edge -> state -> Estimate
    bench: dict             # carry edge -> (state, s)
    bits: int
    sources: Sources

    def estimate(self, edge):
        return slower(self.states[edge])

    def ratio(self, edge):
        return self.estimate(edge).delay / self.bench[edge][1]


def compare(src):
    transition = bench.SLEW_PS * PICO
    kit = inverter(INVERTER, src, transition)
    check = inverter(CHECK_INVERTER, src, transition)
    sub = schematic(src)
    load = loads(src, sub)
    bits = chain_bits()
    return Comparison(kit, check, load, estimate(src, kit, sub, load),
                      per_stage(bench_delays(src), chain_name(), bits), bits, src)


# Report section

def ps(value):
    return f"{value / PICO:.0f}"


def ff(value):
    return f"{value / FEMTO:.2f}"


def kohm_um(value):
    return f"{value / 1e3 / UM:.2f}"


def um(value):
    return f"{value / UM:.2f}"


def spread_pct(pair):
    low, high = sorted(pair)
    return 100 * (high - low) / low


def swap_sentence(rise, fall, benches):
    moved = max(spread_pct([rise, fall]), spread_pct(benches))
    seen = moved >= 100 * (FACTOR - 1)
    return (f"The two edges' estimates differ by {spread_pct([rise, fall]):.1f} % and the bench's figures "
            f"by {spread_pct(benches):.1f} %, so a swap of the edges moves a ratio by {moved:.1f} % at "
            f"most, which a comparison meant to catch a factor of {FACTOR:g} "
            + ("sees." if seen else "does not see."))


def section(number, signoff=SIGNOFF_RUN, src=None):
    result = compare(src or sources(signoff))
    return render(number, result)


def render(number, result):
    src, kit, check, load = result.sources, result.kit, result.check, result.load
    states = {s: f"A = {a}, B = {b}" for s, a, b in bench.STATES}
    rise, fall = result.estimate("rise"), result.estimate("fall")
    up, down = rise.steps, fall.steps
    one_estimate = all(len({round(e.delay / PICO, 6) for e in result.states[edge].values()}) == 1
                       for edge in bench.EDGES)
    chain = chain_name()
    out = [f"## {number}. Hand estimate of one carry stage", "",
           fill(f"This section sets the ripple bench's delay per bit of the {chain} chain at {CORNER} "
                f"beside a hand estimate of one {CELL} carry stage. The estimate reads published figures "
                f"only, namely the kit's Liberty and schematic of {kit.name}, our committed Liberty and "
                f"schematic of {CELL}, the cell's extraction and the routed block's SPEF, and no "
                f"simulation of our own. It is meant to catch an error of a factor of {FACTOR:g} in "
                f"either figure, not to predict the delay."), "",
           fill(f"A carry edge is two RC steps, each of ln 2 times its resistance and its node's "
                f"capacitance. When the carry rises, node {up[0].node} falls through "
                f"{up[0].devices[0]} in series with {up[0].devices[1]}, and {CARRY_OUT} then rises "
                f"through {up[1].devices[0]} into the next stage. When the carry falls, "
                f"{down[0].devices[0]} in series with {down[0].devices[1]} raises {down[0].node}, and "
                f"{down[1].devices[0]} pulls {CARRY_OUT} down. "
                + ("The two propagate states give one estimate, since the devices that they turn on "
                   "below the carry-in's are of one width." if one_estimate else
                   "Each edge takes the slower of the two propagate states' estimates.")), "",
           fill(f"A device's resistance is the kit's resistance per um over its width. The kit's figure "
                f"is the least-squares slope of {kit.name}'s 50 % delay against its load index, at an "
                f"input transition of {kit.transition / PICO:g} ps (the bench's carry-in ramp), divided "
                f"by ln 2 and multiplied by the width of the device that drives the edge, so that "
                f"cell_rise gives {PMOS} and cell_fall gives {NMOS}. The gate capacitance per um is "
                f"{kit.name}'s input pin capacitance over its total gate width. Node {up[0].node} holds "
                f"the gates that it drives, {um(load.gates)} um, its drains, {um(load.drains_x)} um, each "
                f"counted as a gate of its width, and its wiring in the cell's extraction. Node "
                f"{CARRY_OUT} holds the next stage's {CARRY_IN} pin from our Liberty, the mean routed "
                f"capacitance of the chain's {load.nets} carry nets, its wiring in the cell's extraction "
                f"and its drains, {um(load.drains_co)} um, on the same rule."), "",
           fill(f"The bench's figure per stage is the mean increase of the sum bit's delay from one bit "
                f"to the next, bits 1 to {result.bits - 1}, in the slower propagate state of each "
                f"carry-in edge. A carry-in rise makes every carry rise and every sum bit fall."), "",
           fill("The next table gives the estimate and the bench's figure per stage for each carry "
                "edge, and their ratio."), "",
           "| edge | estimate (ps) | bench per stage (ps) | ratio |",
           "|---|---|---|---|"]
    for edge in bench.EDGES:
        state, value = result.bench[edge]
        out.append(f"| carry {edge} (carry-in {edge}) | {ps(result.estimate(edge).delay)} | "
                   f"{ps(value)} ({states[state]}) | {result.ratio(edge):.2f} |")
    out += ["", fill(f"The estimate leaves out the ramp of the carry that drives each stage, the inner node "
                     f"of the carry mirror that a propagate state joins to {up[0].node}, and the coupling "
                     f"of {up[0].node} and {CARRY_OUT} to their neighbours. Each of these slows the stage, "
                     f"so the estimate is expected below the bench. "
                     + swap_sentence(rise.delay, fall.delay, [result.bench[e][1] for e in bench.EDGES])), "",
            fill("The next table gives the inputs of the estimate and the file that each was read from."),
            "",
            "| input | value | source |",
            "|---|---|---|"]
    for model, kind in ((NMOS, "cell_fall"), (PMOS, "cell_rise")):
        out.append(f"| {model} resistance times width, {kit.name} (kOhm um) | {kohm_um(kit.resistance[model])} "
                   f"| {shown(src.kit_liberty)}, {kind}, and {shown(src.kit_cdl)} |")
        out.append(f"| {model} resistance times width, {check.name}, for comparison (kOhm um) | "
                   f"{kohm_um(check.resistance[model])} | the same files |")
    out += [f"| gate capacitance per um, {kit.name} (fF/um) | {kit.gate / FEMTO * UM:.3f} | "
            f"{shown(src.kit_liberty)} and {shown(src.kit_cdl)} |",
            f"| gate capacitance per um, {check.name}, for comparison (fF/um) | {check.gate / FEMTO * UM:.3f} "
            f"| the same files |",
            f"| drain capacitance as a share of the gate's | {DRAIN_SHARE:g} | blocks/rca8/stage.py |",
            f"| wiring of {up[0].node} in the cell (fF) | {ff(load.wiring_x)} | {shown(src.extracted)} |",
            f"| wiring of {CARRY_OUT} in the cell (fF) | {ff(load.wiring_co)} | {shown(src.extracted)} |",
            f"| next stage's {CARRY_IN} pin, rise and fall (fF) | {ff(load.pin['rise'])}, {ff(load.pin['fall'])} "
            f"| {shown(src.liberty)} |",
            f"| routed carry net, mean of {load.nets} (fF) | {ff(load.routed)} | {shown(src.spef)} |",
            f"| node {up[0].node}, total (fF) | {ff(up[0].capacitance)} | the rows above and "
            f"{shown(src.cdl)} |",
            f"| node {CARRY_OUT}, total, carry rise and fall (fF) | {ff(up[1].capacitance)}, "
            f"{ff(down[1].capacitance)} | the rows above and {shown(src.cdl)} |",
            ""]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand RC estimate of one carry stage beside the ripple bench")
    parser.add_argument("--signoff", default=str(SIGNOFF_RUN), help="folder of signoff's run of rca8.toml")
    parser.add_argument("--number", type=int, default=1, help="the section's number")
    args = parser.parse_args(argv)
    try:
        lines = section(args.number, Path(args.signoff))
    except StageError as error:
        sys.exit(f"stage.py: {error}")
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
