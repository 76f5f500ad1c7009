# ---------------------------------------------------------------------------------------------
# deck.py: ngspice decks that sweep one cell's arcs
# ---------------------------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vosum.cdl import read_cdl
from vosum.char.arcs import CELLS, CharError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vosum.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"

LEAD = 0.2e-9            # input held before its edge, after the operating point
SLEW_SPAN = 0.6          # a straight ramp's 20-80 % time is 0.6 of its whole
SETTLE_V = 0.05          # the full-swing rows' bound: an output within 50 mV of its rail

# The output edge takes 5 to 11 ps per fF at typ; the print step follows it, and the step caps
# the solver's, so a step of a tenth of the edge keeps its 20-80 % time within 1 %. The window
# after the input ramp is 1.47 to 1.32 times the longest that FA_CSINK_X1 needed at the slow
# corner to come within 50 mV of its rail (1.05 ns at 1 fF, 10.2 ns at 300 fF).
EDGE_BASE = 60e-12
EDGE_PER_FARAD = 5e-12 / 1e-15
EDGE_PER_SLEW = 0.04
STEP_MIN, STEP_MAX = 2e-12, 100e-12
WINDOW_BASE = 1.5e-9
WINDOW_PER_FARAD = 40e-12 / 1e-15


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The specification's corners, from the locked limits."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: cannot read the corners ({error})")
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return {c.name: c for c in found}


def timing(slew, load, widen=1):
    """Print step and window of one point; widen multiplies the window after the ramp."""
    edge = EDGE_BASE + EDGE_PER_FARAD * load + EDGE_PER_SLEW * slew
    step = min(STEP_MAX, max(STEP_MIN, edge / 10))
    start = LEAD
    stop = start + slew / SLEW_SPAN + widen * (WINDOW_BASE + WINDOW_PER_FARAD * load)
    return step, start, stop


def header(cell, corner, title):
    """Title, models, the cell's extracted netlist and, for a BBL-PT adder, its BIAS fixture."""
    lines = [f"{title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    netlists = [EXTRACTED / f"{cell}.spice"]
    if CELLS[cell]["fixture"]:
        netlists.append(EXTRACTED / "BIAS.spice")
    for path in netlists:
        if not path.exists():
            raise CharError(f"{path}: extracted netlist missing; run signoff extract first")
        lines.append(f".include {path}")
    lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0"]
    if CELLS[cell]["fixture"]:
        # BIAS draws from a copy of VDD, so its current stays out of the cell's figures.
        lines += ["efixture VDDB 0 VDD 0 1", "xfixture VBN VBP VDDB VSS BIAS"]
    else:
        # VBN and VBP reach no device here; a leak of 1 Tohm gives their wiring a DC path
        lines += ["ropenvbn VBN 0 1e12", "ropenvbp VBP 0 1e12"]
    return lines


def ports(cell):
    """The cell's ports in its CDL order."""
    return read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell).ports


def sources(cell):
    """Each input source's node and the input whose level it carries, complements inverted."""
    spec = CELLS[cell]
    out = [(name, name, False) for name in spec["inputs"]]
    out += [(other, name, True) for name, other in spec.get("complements", {}).items()]
    return out


def dut(cell):
    """The cell between its ports, each input a ramp source and each output a load; every
    point alters them in place, since a reset would parse the kit's model library again."""
    ports = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell).ports
    spec = CELLS[cell]
    lines = [f"xdut {' '.join(ports)} {cell}"]
    for node, _, _ in sources(cell):
        lines.append(f"v{node.lower()} {node} 0 PWL(0 0 {LEAD:g} 0 {2 * LEAD:g} 0)")
    for name in spec["outputs"]:
        lines.append(f"c{name.lower()} {name} 0 1f")
    return lines


def ramp(level0, level1, slew, vdd):
    """PWL values of an input held at level0, then ramped to level1 with the given 20-80 % time."""
    return f"[ 0 {level0 * vdd:g} {LEAD:g} {level0 * vdd:g} {LEAD + slew / SLEW_SPAN:.6g} {level1 * vdd:g} ]"


def point_commands(cell, corner, index, candidate, slew, load, widen=1):
    """alter lines, the transient and the measures of one point, each measure named _INDEX."""
    spec = CELLS[cell]
    levels = candidate.start()
    after = dict(levels, **{candidate.related: 1 - levels[candidate.related]})
    step, start, stop = timing(slew, load, widen)
    out = []
    for node, name, inverted in sources(cell):
        first, last = (1 - levels[name], 1 - after[name]) if inverted else (levels[name], after[name])
        out.append(f"alter @v{node.lower()}[pwl] = {ramp(first, last, slew, corner.vdd)}")
    for name in spec["outputs"]:
        # the output not measured carries no load: 1 aF stands for none
        out.append(f"alter c{name.lower()} {load if name == candidate.pin else 1e-18:.6g}")
    out.append(f"tran {step:.4g} {stop:.6g}")
    half, vdd, i = corner.vdd / 2, corner.vdd, index
    pin, related = candidate.pin, candidate.related
    edge, in_edge = candidate.edge, candidate.input_edge
    low, high = 0.2 * vdd, 0.8 * vdd
    settle = vdd - SETTLE_V if edge == "rise" else SETTLE_V
    first, second = (low, high) if edge == "rise" else (high, low)
    out += [f"meas tran tin_{i} when v({related})={half:.6g} {in_edge}=1",
            f"meas tran tout_{i} when v({pin})={half:.6g} {edge}=1",
            f"meas tran ta_{i} when v({pin})={first:.6g} {edge}=1",
            f"meas tran tb_{i} when v({pin})={second:.6g} {edge}=1",
            f"meas tran settle_{i} when v({pin})={settle:.6g} {edge}=1",
            f"meas tran before_{i} find v({pin}) at={start:.6g}",
            f"meas tran after_{i} find v({pin}) at={stop - step:.6g}",
            f"meas tran istatic_{i} avg i(vdd) from={start / 4:.6g} to={start:.6g}",
            f"meas tran qsupply_{i} integ i(vdd) from={start:.6g} to={stop:.6g}",
            f"meas tran qinput_{i} integ i(v{related.lower()}) from={start:.6g} to={stop:.6g}",
            *[f"meas tran qcomplement_{i} integ i(v{node.lower()}) from={start:.6g} to={stop:.6g}"
              for node, name, inverted in sources(cell) if inverted and name == related],
            f"echo point_{i}_window = {stop - start:.6g}"]
    return out


def sweep_deck(cell, corner, title, points, widen=1):
    """One ngspice process for a list of (candidate, slew, load) points."""
    lines = header(cell, corner, title) + dut(cell)
    lines += [".control", "set num_threads=1"]
    for index, (candidate, slew, load) in enumerate(points):
        lines += point_commands(cell, corner, index, candidate, slew, load, widen)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner, title):
    """One copy of the cell per input vector, each on a VDD of its own, at one operating point."""
    spec = CELLS[cell]
    ports = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell).ports
    lines = header(cell, corner, title)
    vectors = list(range(2 ** len(spec["inputs"])))
    for v in vectors:
        levels = {name: (v >> (len(spec["inputs"]) - 1 - k)) & 1 for k, name in enumerate(spec["inputs"])}
        nets = {name: f"{name}_{v}" if name not in ("VDD", "VSS", "VBN", "VBP") else name for name in ports}
        nets["VDD"] = f"VDD_{v}"
        lines.append(f"xdut{v} {' '.join(nets[p] for p in ports)} {cell}")
        lines.append(f"vdd{v} VDD_{v} 0 {{vdd}}")
        for node, name, inverted in sources(cell):
            level = 1 - levels[name] if inverted else levels[name]
            lines.append(f"v{node.lower()}{v} {node}_{v} 0 {{{level}*vdd}}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vdd{v})" for v in vectors]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_deck(corner, title):
    """BIAS alone on VDD, at one operating point: its standing current."""
    path = EXTRACTED / "BIAS.spice"
    if not path.exists():
        raise CharError(f"{path}: extracted netlist missing; run signoff extract first")
    lines = [title, f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".include {path}", "vdd VDD 0 {vdd}", "vss VSS 0 0",
             "xbias VBN VBP VDD VSS BIAS", ".control", "set num_threads=1", "op", "print i(vdd)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
