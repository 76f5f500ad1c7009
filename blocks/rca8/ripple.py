# ---------------------------------------------------------------------------------------------
# ripple.py: the extracted ripple beside OpenSTA, per sum bit
# ---------------------------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import rca8_ripple as bench  # noqa: E402

import rca8  # noqa: E402
from report import ReportError, fill, git, write  # noqa: E402

COMMAND = "make ripple"
REPORT = "rca8_ripple.md"
PICTURE = "rca8_ripple.png"
LIMITS = ROOT / "signoff" / "vosum.limits.toml"
PENDING = ROOT / "signoff" / "pending"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "rca8"
BENCH = "ripple"
KIT_REFERENCE = ROOT / "reports" / "rca8_kit_ripple.csv"
# the signoff run's inputs that must be the tree's own
SIGNOFF_INPUTS = ("benches/rca8_ripple.sp", "build/block/6_final.gds", "build/block/rca8_all.cdl")

# OpenSTA's carry path within 10 % of the extracted ripple, per chain, edge and corner
LIMIT_PCT = 10.0
CARRY = "co"
PENDING_PREFIX = "sta"
STA_LIMIT_S = 120         # one OpenSTA run; one past it has hung
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ARRIVAL = re.compile(r"^arrival (\S+) (\S+) (\S+)$")
NO_PATH = re.compile(r"^nopath (\S+) (\S+)$")


class RippleError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    chain: str
    edge: str          # carry-in edge
    output: str        # s0 .. s7 or co
    states: dict       # state -> ngspice delay (s)
    sta: float         # OpenSTA arrival (s) on the signoff extraction's SPEF; None without a Liberty
    sta_rcx: float = None   # the same on OpenROAD's extraction, for comparison

    @property
    def slower(self):
        """The slower propagate state and its delay."""
        return slowest(self.states)

    @property
    def difference_pct(self):
        return None if self.sta is None else 100 * (self.sta - self.slower[1]) / self.slower[1]

    @property
    def miss(self):
        return self.output == CARRY and self.sta is not None and abs(self.difference_pct) > LIMIT_PCT


def slowest(states):
    """The state with the greatest delay; a tie takes the first state of the bench."""
    if not states:
        raise RippleError("no propagate state to pick from")
    order = [s for s, _, _ in bench.STATES]
    return max(sorted(states.items(), key=lambda item: order.index(item[0])), key=lambda item: item[1])


def corner_names(path):
    """The corners of a configuration or limits file, in its order: the locked limits give the
    library's, each with a Liberty, and the block's configuration the bench's."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise RippleError(f"{path}: cannot read the corners ({error})")
    names = [c["name"] for c in data.get("corner", [])]
    if not names:
        raise RippleError(f"{path}: no [[corner]]")
    return names


def signoff_run(folder, inputs):
    """The verdict of signoff's run in folder, whose inputs must be the tree's files now."""
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text())
        verdict, recorded = data["verdict"], data["inputs"]
    except FileNotFoundError:
        raise RippleError(f"{path}: missing; run signoff run signoff/rca8.toml first")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RippleError(f"{path}: cannot read the verdict and inputs ({error})")
    for name in inputs:
        try:
            digest = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        except FileNotFoundError:
            raise RippleError(f"{ROOT / name}: missing")
        if recorded.get(name) != digest:
            raise RippleError(f"{path}: the run read another {name} than the tree's; run signoff again")
    return verdict, datetime.fromtimestamp(path.stat().st_mtime).astimezone().strftime("%Y-%m-%d %H:%M %Z")


def read_bench_log(path, chains):
    """The bench's delays (s) in one corner's log: (chain, state, edge, output) -> delay.
    A missing, repeated or garbled delay, or a log that reports an error, fails."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RippleError(f"{path}: missing; run signoff run signoff/rca8.toml first")
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise RippleError(f"{path}: ngspice reported an error")
    wanted = {bench.figure(chain, state, edge, out) + "_ps": (chain.name, state, edge, out)
              for chain in chains for state, _, _ in bench.STATES for edge in bench.EDGES
              for out in bench.outputs(chain)}
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        key = wanted[m.group(1).lower()]
        try:
            value = float(m.group(2)) * 1e-12
        except ValueError:
            raise RippleError(f"{path}: cannot read the figure line {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise RippleError(f"{path}: {m.group(1)} is {m.group(2)} ps, not a delay")
        if key in found:
            raise RippleError(f"{path}: {m.group(1)} printed twice")
        found[key] = value
    missing = [name for name, key in wanted.items() if key not in found]
    if missing:
        raise RippleError(f"{path}: {len(missing)} delays missing, first {missing[0]}")
    return found


def output_edge(edge, output):
    """The output's edge after a carry-in edge, in both propagate states."""
    ci = 1 if edge == "rise" else 0
    edges = set()
    for _, a, b in bench.STATES:
        level = bench.expected(a, b, ci)[1 if output == CARRY else 0]
        edges.add("rise" if level else "fall")
    if len(edges) != 1:
        raise RippleError(f"{output} switches both ways after a carry-in {edge}")
    return edges.pop()


def port(chain, output, complement=False):
    pin = ("con" if complement else "co") if output == CARRY else ("sn" if complement else "s")
    return f"{chain.name}_{pin}" if output == CARRY else f"{chain.name}_{pin}[{output[1:]}]"


def sta_script(corner, chains, folder, parasitics):
    """OpenSTA commands for every chain's paths at a corner, each printing one line."""
    inputs = [f"{c.name}_ci" for c in chains] + [f"{c.name}_cin" for c in chains if c.dual]
    loaded = [p for c in chains for p in bench.loads(c)]
    lines = [f"read_liberty {ROOT / 'lib' / f'vosum_{corner}.lib'}",
             f"read_verilog {folder / f'{rca8.TOP}.v'}",
             f"link_design {rca8.TOP}",
             f"read_spef {parasitics}",
             f"set_input_transition {bench.SLEW_PS / 1000:g} [get_ports {{{' '.join(inputs)}}}]",
             f"set_load {bench.LOAD_FF / 1000:g} [get_ports {{{' '.join(loaded)}}}]",
             "proc arrival {name from from_edge to to_edge} {",
             "  set ends [find_timing_paths -${from_edge}_from [get_ports $from] -${to_edge}_to "
             "[get_ports $to] -unconstrained -path_delay max]",
             "  if {[llength $ends] == 0} {",
             '    puts "nopath $name $from"',
             "  } else {",
             '    puts "arrival $name $from [[lindex $ends 0] data_arrival_time]"',
             "  }",
             "}"]
    for chain in chains:
        for edge in bench.EDGES:
            for out in bench.outputs(chain):
                to_edge = output_edge(edge, out)
                name = f"{chain.name}_ci{edge}_{out}"
                lines.append(f"arrival {name} {chain.name}_ci {edge} {{{port(chain, out)}}} {to_edge}")
                if chain.dual:
                    # the complement steps the other way at the same time
                    other = "fall" if edge == "rise" else "rise"
                    lines.append(f"arrival {name} {chain.name}_cin {other} {{{port(chain, out)}}} {to_edge}")
    return "\n".join(lines) + "\n"


def read_sta_output(text, chains, where):
    """Arrival (s) per (chain, edge, output): the later of the carry-in's and its complement's
    paths. A line not of the script's, a missing path or a repeated one fails."""
    names = {f"{c.name}_ci{e}_{o}": (c, e, o) for c in chains for e in bench.EDGES for o in bench.outputs(c)}
    seen, found = set(), {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m, n = ARRIVAL.match(line.strip()), NO_PATH.match(line.strip())
        if not (m or n) or (m or n).group(1) not in names:
            raise RippleError(f"{where}: cannot read OpenSTA's line {line.strip()!r}")
        name, start = (m or n).group(1), (m or n).group(2)
        if (name, start) in seen:
            raise RippleError(f"{where}: {name} from {start} twice")
        seen.add((name, start))
        if n:
            continue
        try:
            value = float(m.group(3))
        except ValueError:
            raise RippleError(f"{where}: cannot read OpenSTA's line {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise RippleError(f"{where}: {name} from {start} arrives at {m.group(3)}")
        chain, edge, out = names[name]
        key = (chain.name, edge, out)
        found[key] = max(found.get(key, 0.0), value)
    for name, (chain, edge, out) in names.items():
        starts = [f"{chain.name}_ci"] + ([f"{chain.name}_cin"] if chain.dual else [])
        unread = [s for s in starts if (name, s) not in seen]
        if unread:
            raise RippleError(f"{where}: no line for {name} from {', '.join(unread)}")
        if (chain.name, edge, out) not in found:
            raise RippleError(f"{where}: OpenSTA finds no path for {name}")
    return found


def run_sta(corner, chains, folder, work, parasitics):
    """One OpenSTA run in its own folder; its output read line by line."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not Path(parasitics).is_file():
        raise RippleError(f"{parasitics}: missing")
    script = work / "paths.tcl"
    script.write_text(sta_script(corner, chains, Path(folder), Path(parasitics).resolve()))
    stdout, log = opensta(script)
    return read_sta_output(stdout, chains, log)


def opensta(script):
    """OpenSTA on one script, in the script's folder, with its log beside it: its standard
    output. A missing tool, a time-out, an exit code or anything on standard error fails."""
    script = Path(script).resolve()
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=script.parent,
                              capture_output=True, text=True, timeout=STA_LIMIT_S)
    except FileNotFoundError:
        raise RippleError("sta: OpenSTA is not installed")
    except subprocess.TimeoutExpired:
        raise RippleError(f"{script}: OpenSTA did not finish in {STA_LIMIT_S} s")
    log = script.parent / "sta.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise RippleError(f"{log}: OpenSTA exited with {done.returncode}")
    return done.stdout, log


def rows(corners, with_sta, chains, delays, arrivals, rcx=None):
    out = []
    for corner in corners:
        for chain in chains:
            for edge in bench.EDGES:
                for output in bench.outputs(chain):
                    key = (chain.name, edge, output)
                    states = {s: delays[corner][chain.name, s, edge, output] for s, _, _ in bench.STATES}
                    sta = arrivals[corner][key] if corner in with_sta else None
                    sta_rcx = rcx[corner][key] if rcx and corner in with_sta else None
                    out.append(Row(corner, chain.name, edge, output, states, sta, sta_rcx))
    return out


def pending_key(row):
    return f"{PENDING_PREFIX}:{row.chain}:ci{row.edge}:{row.corner}"


def read_pending(path=PENDING):
    """The pending rows of the comparison: key -> reason."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RippleError(f"{path}: missing")
    out = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(PENDING_PREFIX + ":"):
            out[key] = reason.strip()
    return out


def pending_faults(table, pending):
    """A miss needs its pending row; a row under which nothing misses must go."""
    misses = {pending_key(r) for r in table if r.miss}
    faults = [f"{key}: a miss of the {LIMIT_PCT:g} % criterion with no row in signoff/pending"
              for key in sorted(misses - set(pending))]
    faults += [f"{key}: a row in signoff/pending under which nothing misses; remove it"
               for key in sorted(set(pending) - misses)]
    return faults


def ps(value):
    return f"{value * 1e12:.0f}"


def shown(path):
    """A path as the report prints it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def render(run, table, chains, corners, with_sta, kit):
    states = [s for s, _, _ in bench.STATES]
    state_words = {s: f"A = {a}, B = {b}" for s, a, b in bench.STATES}
    out = ["# rca8_all ripple beside OpenSTA", "",
           fill(f"This report was written on {run['date']} by blocks/rca8/ripple.py (`{COMMAND}`), "
                f"with the tree at commit {run['commit']} (`git describe --always --dirty` gives "
                f"{run['describe']}). Its ngspice figures are those of the ripple bench in the run of "
                f"`signoff run signoff/rca8.toml` that ended on {run['finished']} with SIGNOFF "
                f"{run['verdict']}, whose logs it read in {run['signoff']} and whose deck and layout "
                f"are the tree's, and its OpenSTA figures come from the runs in {run['work']}."), "",
           "## 1. Method", "",
           fill(f"The bench `benches/rca8_ripple.sp` runs on the block that signoff extracts from the "
                f"routed layout. Each chain's carry-in is a straight ramp of {bench.SLEW_PS:g} ps from "
                f"20 to 80 %, the input transition that the Liberty's tables assume, and every sum bit "
                f"and the last carry-out carry {bench.LOAD_FF:g} fF. The carry ripples only where every "
                f"bit propagates, so the bench holds each chain in the two propagate states, "
                f"{state_words[states[0]]} on every bit and then {state_words[states[1]]}, and steps "
                f"the carry-in up and down in each. A delay runs from the carry-in's 50 % crossing to "
                f"the output's."), "",
           fill(f"OpenSTA reads the committed Liberty of each corner, the block's Verilog and a SPEF "
                f"that blocks/rca8/spef.py writes from the netlist that signoff extracts and the bench "
                f"simulates: each routed net's capacitance there, less the wiring of its pins inside the "
                f"cells, which their Liberty holds since it was characterised on the cells' own "
                f"extraction. Both sides thus see the same wiring, and the comparison judges the "
                f"Liberty and the delay calculation alone. OpenSTA takes the same input transition and "
                f"loads, and gives the latest arrival at each output after the carry-in's edge. On the "
                f"dual-rail chain it is asked for the paths from the carry-in and from its complement "
                f"and takes the later, but the Liberty holds arcs from the true inputs only, each "
                f"characterised with its complement ramping at the same time, so every path starts at "
                f"the carry-in. Its tables hold the slowest side state of each arc, so it is set beside "
                f"the slower of the two propagate states."), "",
           fill(f"A second OpenSTA column reads the SPEF of OpenROAD's extraction of the routed wires, "
                f"with the rules of the flow's ihp-sg13g2 platform (the kit holds no extraction rules "
                f"of its own). On the carry nets it gives 0.55 to 0.9 times the routed capacitance of "
                f"signoff's extraction, so it is printed beside the other and judged by no bound."), "",
           fill(f"The criterion is the specification's: OpenSTA's carry path, from the carry-in to "
                f"the last carry-out, within {LIMIT_PCT:g} % of the extracted ripple, per chain, "
                f"carry-in edge and corner. A miss stands in signoff/pending. The sum bits' "
                f"differences are printed beside it and judged by no bound."), ""]
    section = 2
    for corner in corners:
        for chain in chains:
            out += [f"## {section}. {chain.name} chain at {corner}", ""]
            section += 1
            picked = [r for r in table if r.corner == corner and r.chain == chain.name]
            if corner in with_sta:
                out += [fill(f"The table gives the delay in ps from the carry-in's edge to each output "
                             f"of the {chain.name} chain at {corner}, in both propagate states, and "
                             f"OpenSTA's beside the slower, with their difference in percent of the "
                             f"slower."), "",
                        "| carry-in | output | " + " | ".join(state_words[s] for s in states)
                        + " | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |",
                        "|---|---|" + "---|" * len(states) + "---|---|---|---|"]
                for r in picked:
                    rcx = 100 * (r.sta_rcx - r.slower[1]) / r.slower[1]
                    out.append(f"| {r.edge} | {r.output} | " + " | ".join(ps(r.states[s]) for s in states)
                               + f" | {ps(r.sta)} | {r.difference_pct:+.1f} | {ps(r.sta_rcx)} | {rcx:+.1f} |")
            else:
                out += [fill(f"The table gives the delay in ps from the carry-in's edge to each output "
                             f"of the {chain.name} chain at {corner}, in both propagate states. The "
                             f"library has no Liberty at {corner}, so OpenSTA does not run there."), "",
                        "| carry-in | output | " + " | ".join(state_words[s] for s in states) + " |",
                        "|---|---|" + "---|" * len(states)]
                for r in picked:
                    out.append(f"| {r.edge} | {r.output} | " + " | ".join(ps(r.states[s]) for s in states) + " |")
            out.append("")
    out += [f"## {section}. Criterion", "",
            fill(f"The next table holds the carry path of each chain, carry-in edge and corner where "
                 f"OpenSTA runs, and whether OpenSTA is within {LIMIT_PCT:g} % of the slower state."), "",
            "| chain | carry-in | corner | ngspice, slower state (ps) | OpenSTA (ps) | difference (%) | result |",
            "|---|---|---|---|---|---|---|"]
    for r in table:
        if r.output == CARRY and r.sta is not None:
            out.append(f"| {r.chain} | {r.edge} | {r.corner} | {ps(r.slower[1])} ({state_words[r.slower[0]]}) | "
                       f"{ps(r.sta)} | {r.difference_pct:+.2f} | {'miss' if r.miss else 'within'} |")
    misses = sum(1 for r in table if r.miss)
    counted = sum(1 for r in table if r.output == CARRY and r.sta is not None)
    out += ["", fill(f"{misses} of {counted} carry paths miss the criterion; each miss is a row of "
                     f"signoff/pending, keyed {PENDING_PREFIX}:CHAIN:ciEDGE:CORNER."), ""]
    section += 1
    out += [f"## {section}. Kit reference", ""]
    if kit:
        out += [fill(f"The kit-mapped chain of {KIT_REFERENCE.relative_to(ROOT)}, built and simulated "
                     f"outside CI by `make rca8-kit` with the same bench, is printed for comparison only; "
                     f"its first lines name the run that made it. The table gives its carry path and its "
                     f"last sum bit beside each of our chains, slower state, in ps."), ""]
        out += kit
    else:
        out += [fill(f"The kit-mapped reference chain has not been run: {KIT_REFERENCE.relative_to(ROOT)} "
                     f"is missing.")]
    out.append("")
    # stage.py reads this module's names, so it is imported only once they all exist
    import stage
    out += stage.section(section + 1, run["folder"])
    return "\n".join(out)


def kit_rows(table, path=KIT_REFERENCE):
    """The reference chain's carry path and last sum bit beside ours, or [] where not run."""
    path = Path(path)
    if not path.is_file():
        return []
    reference = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = [w.strip() for w in line.split(",")]
        if words[0] == "corner":
            continue
        if len(words) != 5:
            raise RippleError(f"{path}:{number}: cannot read {line!r}")
        corner, state, edge, output, value = words
        try:
            reference[corner, state, edge, output] = float(value) * 1e-12
        except ValueError:
            raise RippleError(f"{path}:{number}: cannot read {line!r}")
    out = ["| corner | carry-in | output | " + " | ".join(sorted({r.chain for r in table})) + " | kit |",
           "|---|---|---|" + "---|" * (len({r.chain for r in table}) + 1)]
    last = max(int(r.output[1:]) for r in table if r.output != CARRY)
    for corner in dict.fromkeys(r.corner for r in table):
        for edge in bench.EDGES:
            for output in (CARRY, f"s{last}"):
                ours = {r.chain: r.slower[1] for r in table if (r.corner, r.edge, r.output) == (corner, edge, output)}
                kit = [reference.get((corner, s, edge, output)) for s, _, _ in bench.STATES]
                kit_text = ps(max(kit)) if all(v is not None for v in kit) else "not run"
                out.append(f"| {corner} | {edge} | {output} | "
                           + " | ".join(ps(ours[c]) for c in sorted(ours)) + f" | {kit_text} |")
    return out


def draw(table, chains, corners, path):
    """Delay against sum bit, slower state, one line per chain, edge and corner."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise RippleError("matplotlib is not installed in .venv; run make venv")
    figure, axes = plt.subplots(1, len(bench.EDGES), figsize=(11, 4.5), sharey=True)
    colours = {chain.name: f"C{k}" for k, chain in enumerate(chains)}
    markers = dict(zip(corners, "os^v"))
    for axis, edge in zip(axes, bench.EDGES):
        for corner in corners:
            for chain in chains:
                picked = [r for r in table if (r.corner, r.chain, r.edge) == (corner, chain.name, edge)
                          and r.output != CARRY]
                bits = [int(r.output[1:]) for r in picked]
                axis.plot(bits, [r.slower[1] * 1e9 for r in picked], marker=markers[corner],
                          color=colours[chain.name], label=f"{chain.name}, {corner}, ngspice")
                if picked and picked[0].sta is not None:
                    axis.plot(bits, [r.sta * 1e9 for r in picked], marker=markers[corner], linestyle="--",
                              fillstyle="none", color=colours[chain.name], label=f"{chain.name}, {corner}, OpenSTA")
        axis.set_title(f"carry-in {edge}")
        axis.set_xlabel("sum bit")
        axis.grid(True)
    axes[0].set_ylabel("delay from carry-in (ns)")
    axes[-1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the extracted ripple beside OpenSTA")
    parser.add_argument("--block", default="build/block", help="folder that make block wrote")
    parser.add_argument("--signoff", default=str(SIGNOFF_RUN), help="folder of signoff's run of rca8.toml")
    parser.add_argument("--config", default="signoff/rca8.toml")
    parser.add_argument("--spef", default="build/block/rca8_all.spef",
                        help="routed-net parasitics from the block's signoff extraction (spef.py)")
    parser.add_argument("--rcx", default="build/block/6_final.spef", help="OpenROAD's extraction, for comparison")
    args = parser.parse_args(argv)
    block, run_folder = Path(args.block).resolve(), Path(args.signoff).resolve()
    try:
        chains = bench.chains(rca8.block_ports(rca8.build()))
        corners = corner_names(args.config)
        with_sta = [c for c in corner_names(LIMITS) if c in corners]
        verdict, finished = signoff_run(run_folder, SIGNOFF_INPUTS)
        delays = {c: read_bench_log(run_folder / "spec" / BENCH / c / "run.log", chains) for c in corners}
        arrivals = {c: run_sta(c, chains, block, block / "sta" / c, args.spef) for c in with_sta}
        rcx = {c: run_sta(c, chains, block, block / "sta" / f"{c}_rcx", args.rcx) for c in with_sta}
        table = rows(corners, with_sta, chains, delays, arrivals, rcx)
        faults = pending_faults(table, read_pending())
        kit = kit_rows(table)
        run = {"date": datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
               "commit": git("rev-parse", "HEAD"), "describe": git("describe", "--always", "--dirty"),
               "signoff": shown(run_folder), "folder": run_folder, "work": shown(block / "sta"),
               "verdict": verdict, "finished": finished}
        write(block / REPORT, render(run, table, chains, corners, with_sta, kit))
        draw(table, chains, corners, block / PICTURE)
    except (RippleError, ReportError, bench.BenchError, rca8.BlockError) as error:
        sys.exit(f"ripple.py: {error}")
    for r in table:
        if r.miss:
            print(f"ripple.py: {pending_key(r)} misses: OpenSTA {ps(r.sta)} ps, ngspice {ps(r.slower[1])} ps "
                  f"({r.difference_pct:+.1f} %)")
    print(f"ripple.py: {block / REPORT} written, picture {block / PICTURE}")
    if faults:
        sys.exit("ripple.py: " + "\nripple.py: ".join(faults))


if __name__ == "__main__":
    main()
