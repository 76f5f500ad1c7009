# ---------------------------------------------------------------------------------------------
# kit_ripple.py: ripple deck and delay table of rca8_kit
# ---------------------------------------------------------------------------------------------
import argparse
import sys
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import ripple  # noqa: E402
from report import ReportError, git, write  # noqa: E402

bench = ripple.bench
TOP = "rca8_kit"
CHAIN = "kit"
BITS = 8
DECK = "rca8_kit_ripple.sp"
COMMAND = "make rca8-kit-report"
HEADER = "corner,state,carry_in_edge,output,delay_ps"


class KitError(Exception):
    pass


def subckt_ports(path, top=TOP):
    """Ports of .SUBCKT top in a CDL file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: missing; run make rca8-kit first")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = [line.split()[2:] for line in lines
             if line.split()[:1] and line.split()[0].upper() == ".SUBCKT" and line.split()[1:2] == [top]]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} .SUBCKT {top} lines, not one")
    ports = found[0]
    if not ports:
        raise KitError(f"{path}: .SUBCKT {top} has no ports")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise KitError(f"{path}: .SUBCKT {top} repeats the ports {', '.join(twice)}")
    return ports


def kit_chain(ports):
    """The one chain among the ports, as the bench finds it: kit, 8 bits, single rail."""
    found = bench.chains(ports)
    if [(chain.name, chain.bits, chain.dual) for chain in found] != [(CHAIN, BITS, False)]:
        raise KitError(f"{TOP}: chains {', '.join(f'{c.name} of {c.bits} bits' for c in found)}, "
                       f"not the single-rail chain {CHAIN} of {BITS} bits")
    return found[0]


def deck(cdl):
    """The ripple bench of rca8_kit, as benches/rca8_ripple.py writes it for rca8_all."""
    ports = subckt_ports(cdl)
    kit_chain(ports)
    return bench.deck(TOP, ports, file=DECK)


def levels_wrong(path, chain):
    """The bench's count of outputs off their rail at the end of a window; missing or garbled fails."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: missing; run make rca8-kit first")
    found = [m.group(2) for m in map(ripple.FIGURE.match, text.splitlines())
             if m and m.group(1).lower() == f"{chain.name}_wrong"]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} lines of {chain.name}_wrong, not one")
    try:
        return float(found[0])
    except ValueError:
        raise KitError(f"{path}: {chain.name}_wrong is {found[0]!r}, not a count")


def table(logs, corners, chain, run):
    """The CSV of every delay in ps: per corner, state, carry-in edge and output."""
    out = [f"# {TOP} ripple delays in ps, written by blocks/rca8_kit/kit_ripple.py in `make rca8-kit` on "
           f"{run['date']}; `{COMMAND}` copies it into reports/",
           f"# commit {run['commit']} (git describe --always --dirty: {run['describe']})",
           f"# runs: signoff sim signoff/rca8_kit.toml ripple --corner CORNER for {', '.join(corners)}, "
           f"their logs copied into {run['logs']}/CORNER/run.log",
           HEADER]
    for corner in corners:
        log = Path(logs) / corner / "run.log"
        delays = ripple.read_bench_log(log, [chain])
        wrong = levels_wrong(log, chain)
        if wrong:
            raise KitError(f"{log}: {wrong:g} outputs off their rail at the end of a window; the delays are void")
        for state, _, _ in bench.STATES:
            for edge in bench.EDGES:
                for output in bench.outputs(chain):
                    value = delays[chain.name, state, edge, output]
                    out.append(f"{corner},{state},{edge},{output},{value * 1e12:.1f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple deck and delay table of rca8_kit")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("deck", help="the bench deck from the block's CDL")
    writing.add_argument("cdl")
    writing.add_argument("out")
    reading = commands.add_parser("csv", help="the delay table from each corner's bench log")
    reading.add_argument("cdl")
    reading.add_argument("logs", help="folder of CORNER/run.log")
    reading.add_argument("out")
    reading.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            write(args.out, deck(args.cdl))
        else:
            chain = kit_chain(subckt_ports(args.cdl))
            run = {"date": datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"),
                   "commit": git("rev-parse", "HEAD"), "describe": git("describe", "--always", "--dirty"),
                   "logs": args.logs}
            write(args.out, table(args.logs, args.corners, chain, run))
    except (KitError, ReportError, ripple.RippleError, bench.BenchError) as error:
        sys.exit(f"kit_ripple.py: {error}")
    print(f"kit_ripple.py: {args.out} written")


if __name__ == "__main__":
    main()
