# ---------------------------------------------------------------------------------------------
# rca8_ripple.py: writes the ripple bench of a block's adder chains
# ---------------------------------------------------------------------------------------------
# A chain's carry ripples only where every bit propagates, in two states (A = 1, B = 0 and
# A = 0, B = 1) that load the carry differently, so the deck runs both, one after the other in
# one transient. The carry-in is a straight ramp as the Liberty assumes; its complement, on a
# dual-rail chain, ramps with it.
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
sys.path.insert(0, str(ROOT / "benches"))
import rca8  # noqa: E402
import swing  # noqa: E402

from vosum.char.deck import SLEW_SPAN  # noqa: E402

SLEW_PS = 96.6           # carry-in 20-80 % time: a point of the kit's input-transition index
# The block's supply node is not named VDD: on this long instance line, beside signoff's line
# of spare parameters, ngspice read a bare VDD as the parameter {vdd} and left the block unpowered.
SUPPLY = "VDD_block"
LOAD_FF = swing.CLOAD_FF  # on every sum bit and the last carry-out, as in the library's benches
LEAD_NS = 0.5            # operating point held before the first edge
# From an edge to the next: FA_CSRC_X1's last sum bit, the slowest output, settles within it at
# the slow corner.
WINDOW_NS = 9.0
# The solver's largest step. Against a step of 10 ps it moved no delay under 5 ns by more than
# 0.4 % at the slow corner.
STEP_PS = 50
LEVEL_SHARE = 0.1        # an output at a window's end within 10 % of its rail
STATES = (("ab10", 1, 0), ("ab01", 0, 1))
EDGES = ("rise", "fall")
PORT = re.compile(r"^([a-z][a-z0-9]*)_(a|an|b|bn|ci|cin|s|sn|co|con)(?:\[(\d+)\])?$")
BUSES = ("a", "an", "b", "bn", "s", "sn")
COMPLEMENTS = {"a": "an", "b": "bn", "ci": "cin", "s": "sn", "co": "con"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    name: str
    bits: int
    dual: bool


def chains(ports):
    """The adder chains among a block's ports, by name: X_a[i], X_b[i], X_ci, X_s[i], X_co and, on
    a dual-rail chain, their complements; anything else but the supplies fails."""
    found = {}
    if len(set(ports)) != len(ports):
        twice = sorted({p for p in ports if list(ports).count(p) > 1})
        raise BenchError(f"port {twice[0]!r} listed twice")
    for port in ports:
        if port in rca8.SUPPLIES:
            continue
        m = PORT.match(port)
        if not m:
            raise BenchError(f"port {port!r} is neither a supply nor a chain's pin")
        name, pin, index = m.group(1), m.group(2), m.group(3)
        if (pin in BUSES) != (index is not None):
            raise BenchError(f"port {port!r}: {pin} is {'a bus' if pin in BUSES else 'a single pin'}")
        found.setdefault(name, {}).setdefault(pin, set()).add(None if index is None else int(index))
    if not found:
        raise BenchError("no chain among the ports")
    out = []
    for name, pins in found.items():
        width = len(pins.get("a", ()))
        dual = "cin" in pins
        wanted = ["a", "b", "ci", "s", "co"] + ([COMPLEMENTS[p] for p in ("a", "b", "ci", "s", "co")] if dual else [])
        missing = [p for p in wanted if p not in pins]
        extra = [p for p in pins if p not in wanted]
        if missing or extra:
            raise BenchError(f"chain {name}: pins {', '.join(missing)} missing" if missing else
                             f"chain {name}: complement pins {', '.join(extra)} without {name}_cin")
        for pin in pins:
            if pin in BUSES and pins[pin] != set(range(width)):
                raise BenchError(f"chain {name}: {pin} holds bits {sorted(pins[pin])}, not 0 to {width - 1}")
        if width < 1:
            raise BenchError(f"chain {name}: no bits")
        out.append(Chain(name, width, dual))
    return out


def schedule():
    """Per window, its state, the carry-in edge that starts it and its start (ns); the state
    changes in the window after each pair of edges, with the carry-in low."""
    out, t = [], LEAD_NS
    for state, _, _ in STATES:
        for edge in EDGES:
            out.append((state, edge, t))
            t += WINDOW_NS
        t += WINDOW_NS / 2
    return out, t - WINDOW_NS / 2


def expected(a, b, ci):
    """Sum and carry-out of one bit."""
    return a ^ b ^ ci, int(a + b + ci >= 2)


def pwl(levels):
    """A source through (start ns, level 0 or 1) steps, each a ramp of the carry-in's."""
    ramp = SLEW_PS / SLEW_SPAN / 1000
    points = [f"0 {{{levels[0][1]}*vdd}}"]
    for start, level in levels[1:]:
        before = points[-1].split()[1]
        points += [f"{start:.4f}n {before}", f"{start + ramp:.4f}n {{{level}*vdd}}"]
    return f"PWL({' '.join(points)})"


def sources(chain, windows):
    """Sources of one chain: A and B through both states, the carry-in stepping in each."""
    a = [(0, STATES[0][1])]
    b = [(0, STATES[0][2])]
    ci = [(0, 0)]
    for state, edge, start in windows:
        _, level_a, level_b = next(s for s in STATES if s[0] == state)
        if a[-1][1] != level_a:
            # the state changes half a window before its first edge, the carry-in low
            a.append((start - WINDOW_NS / 2, level_a))
            b.append((start - WINDOW_NS / 2, level_b))
        ci.append((start, 1 if edge == "rise" else 0))
    out = []
    for pin, levels in (("a", a), ("b", b), ("ci", ci)):
        out.append(f"v{pin}_{chain.name} {chain.name}_{pin} 0 {pwl(levels)}")
        if chain.dual:
            inverted = [(t, 1 - level) for t, level in levels]
            out.append(f"v{pin}n_{chain.name} {chain.name}_{pin}n 0 {pwl(inverted)}")
    return out


def node(port):
    """The bench's node for a block port: every bit of A, B and their complements on one node."""
    if port == "VDD":
        return SUPPLY
    m = PORT.match(port)
    if not m:
        return port
    name, pin, index = m.group(1), m.group(2), m.group(3)
    if pin.rstrip("n") in ("a", "b"):
        return f"{name}_{pin}"
    return f"{name}_{pin}{index or ''}"


def outputs(chain):
    """Measured outputs: every sum bit and the last carry-out."""
    return [f"s{i}" for i in range(chain.bits)] + ["co"]


def loads(chain):
    """Loaded ports: every sum bit and the last carry-out, and their complements."""
    pins = ["s", "co"] + (["sn", "con"] if chain.dual else [])
    return [f"{chain.name}_{pin}[{i}]" if pin in BUSES else f"{chain.name}_{pin}"
            for pin in pins for i in (range(chain.bits) if pin in BUSES else [None])]


def figure(chain, state, edge, output):
    """A delay's name, in seconds; the printed figure adds _ps."""
    return f"{chain.name}_{state}_ci{edge}_{output}"


def deck(top, ports, file="rca8_ripple.sp"):
    """The ripple deck of every chain among a block's ports."""
    found = chains(ports)
    windows, stop = schedule()
    lines = [f"{file.split('.')[0]}: carry ripple of {top}'s chains in both propagate states",
             "* " + "-" * 93,
             f"* {file}: ripple bench of the {top} chains",
             "* " + "-" * 93,
             "* Generated by benches/rca8_ripple.py; do not edit.",
             f"* Carry-in a straight ramp of {SLEW_PS:g} ps from 20 to 80 %; every sum bit and the last",
             f"* carry-out loaded with {LOAD_FF:g} fF; A and B of every bit on one source per chain.",
             f"vdd {SUPPLY} 0 {{vdd}}",
             "vss VSS 0 0",
             f"xdut {' '.join(node(p) for p in ports)} {top}"]
    for chain in found:
        lines += sources(chain, windows)
        for port in loads(chain):
            lines.append(f"c{node(port)} {node(port)} 0 {LOAD_FF:g}f")
    lines += [".control",
              "set num_threads=1",
              f"tran {STEP_PS}p {stop:.4f}n",
              f"meas tran vddv find v({SUPPLY}) at={LEAD_NS / 2:g}n",
              "let half = vddv / 2"]
    for chain in found:
        names = []
        lines.append(f"let {chain.name}_wrong = 0")
        for state, edge, start in windows:
            _, level_a, level_b = next(s for s in STATES if s[0] == state)
            ci = 1 if edge == "rise" else 0
            s_level, co_level = expected(level_a, level_b, ci)
            trig = f"TRIG v({chain.name}_ci) VAL=$&half {edge.upper()}=1 TD={start:.4f}n"
            for out in outputs(chain):
                level = co_level if out == "co" else s_level
                before = expected(level_a, level_b, 1 - ci)[1 if out == "co" else 0]
                if level == before:
                    raise BenchError(f"chain {chain.name}: {out} does not switch in state {state}")
                targ = f"TARG v({chain.name}_{out}) VAL=$&half {'RISE' if level else 'FALL'}=1 TD={start:.4f}n"
                name = figure(chain, state, edge, out)
                lines.append(f"meas tran {name} {trig} {targ}")
                lines.append(f"let {name}_ps = 1e12 * {name}")
                names.append(f"{name}_ps")
                end = start + WINDOW_NS - 0.1
                lines.append(f"meas tran end_{name} find v({chain.name}_{out}) at={end:.4f}n")
                lines.append(f"let {chain.name}_wrong = {chain.name}_wrong + "
                             f"(abs(end_{name} - {level} * vddv) gt {LEVEL_SHARE:g} * vddv)")
                if chain.dual:
                    other = "con" if out == "co" else f"sn{out[1:]}"
                    lines.append(f"meas tran end_{name}n find v({chain.name}_{other}) at={end:.4f}n")
                    lines.append(f"let {chain.name}_wrong = {chain.name}_wrong + "
                                 f"(abs(end_{name}n - {1 - level} * vddv) gt {LEVEL_SHARE:g} * vddv)")
        for k in range(0, len(names), 6):
            lines.append(f"print {' '.join(names[k:k + 6])}")
        lines.append(f"print {chain.name}_wrong")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        sys.exit(f"rca8_ripple.py: takes no arguments, not {' '.join(argv)}")
    try:
        block = rca8.build()
        text = deck(rca8.TOP, rca8.block_ports(block))
    except (BenchError, rca8.BlockError) as error:
        sys.exit(f"rca8_ripple.py: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
