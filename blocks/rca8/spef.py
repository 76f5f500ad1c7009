# ---------------------------------------------------------------------------------------------
# spef.py: routed-net capacitance of the extracted block, as SPEF
# ---------------------------------------------------------------------------------------------
# A net's capacitance in the block's extraction holds its routed wire and the wiring of every
# pin on it inside the cells. The cells' Liberty was characterised on their own extraction,
# which holds that inner wiring already, so each pin's share is taken away here and the SPEF
# keeps the routed part alone. Every capacitor is counted whole on each of its two nets, as
# OpenSTA, with no coupling, would see a quiet neighbour.
import argparse
import re
import sys
from pathlib import Path

import rca8

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
GROUND = ("0", "gnd")
# ngspice's scale factors; letters after one are units, and ignored as ngspice ignores them
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "mil": 25.4e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[afpnumkgt])?[a-zA-Z]*$")
# a pin's inner wiring may exceed its net's part of the block by this much (F), from the two
# extractions' different split of coupling at the cell's edge; more fails
SPLIT_TOLERANCE = 0.5e-15
# resistance that joins a net's pins in the SPEF: its capacitance stays lumped
JOIN_OHM = 0.001


class SpefError(Exception):
    pass


def value(text, where):
    """A SPICE number with its scale suffix, in SI units."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise SpefError(f"{where}: cannot read the value {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def net_caps(path, subckt):
    """Total capacitance (F) on each net of one subcircuit of an extracted netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SpefError(f"{path}: missing")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found, caps = False, False, {}
    for number, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise SpefError(f"{path}:{number}: cannot read the capacitor {line.strip()!r}")
        farad = value(words[3], f"{path}:{number}")
        if farad < 0:
            raise SpefError(f"{path}:{number}: negative capacitance {words[3]}")
        for net in set(words[1:3]):
            if net.lower() not in GROUND:
                caps[net] = caps.get(net, 0.0) + farad
    if not found:
        raise SpefError(f"{path}: no .subckt {subckt}")
    return caps


def routed_nets(block):
    """Each logic net of the block with its pins: (instance, pin, cell) and the block's port."""
    ports = set(rca8.block_ports(block))
    nets = {}
    for one in block.instances:
        for pin, net in one.pins.items():
            if pin in rca8.SUPPLIES + rca8.BIAS_NETS:
                continue
            nets.setdefault(net, {"pins": [], "port": net if net in ports else None})
            nets[net]["pins"].append((one.name, pin, one.cell))
    return nets


def routed_caps(block, block_caps, cell_caps):
    """Each routed net's capacitance (F): the block's less the cells' inner wiring of its pins."""
    out = {}
    for net, entry in routed_nets(block).items():
        if net not in block_caps:
            raise SpefError(f"net {net} has no capacitance in the block's extraction")
        inner = 0.0
        for _, pin, cell in entry["pins"]:
            if pin not in cell_caps[cell]:
                raise SpefError(f"{cell}: pin {pin} has no capacitance in the cell's extraction")
            inner += cell_caps[cell][pin]
        routed = block_caps[net] - inner
        if routed < -SPLIT_TOLERANCE:
            raise SpefError(f"net {net}: its pins' inner wiring, {inner * 1e15:.2f} fF, exceeds the "
                            f"block's {block_caps[net] * 1e15:.2f} fF")
        out[net] = max(routed, 0.0)
    return out


def directions(cell):
    sub_ports, sub_directions = rca8.cell_ports(cell)
    return {pin: ("O" if sub_directions.get(pin) == "OUTPUT" else "I") for pin in sub_ports}


def spef(block, caps):
    """SPEF of the routed nets, each a lumped capacitance at its driver."""
    inputs = {name for name, _ in block.inputs}
    out = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{block.name}"', '*DATE "none"', '*VENDOR "vosum"',
           '*PROGRAM "blocks/rca8/spef.py"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"',
           "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF",
           "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for net, entry in routed_nets(block).items():
        nodes = []
        if entry["port"]:
            base = re.sub(r"\[\d+\]$", "", net)
            nodes.append((net, "O" if base not in inputs else "I", True))
        for instance, pin, cell in entry["pins"]:
            nodes.append((f"{instance}:{pin}", directions(cell)[pin], False))
        # the driver: the block's input port, else the output pin
        driver = next((n for n, d, is_port in nodes if is_port and d == "I"), None) \
            or next((n for n, d, is_port in nodes if not is_port and d == "O"), nodes[0][0])
        out += [f"*D_NET {net} {caps[net] * 1e15:.4f}", "*CONN"]
        out += [f"*{'P' if is_port else 'I'} {name} {d}" for name, d, is_port in nodes]
        out += ["*CAP", f"1 {driver} {caps[net] * 1e15:.4f}", "*RES"]
        others = [name for name, _, _ in nodes if name != driver]
        out += [f"{k} {driver} {name} {JOIN_OHM:g}" for k, name in enumerate(others, 1)]
        out += ["*END", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="routed-net capacitance of the extracted block, as SPEF")
    parser.add_argument("netlist", help="the block's extracted netlist")
    parser.add_argument("--cells", default=str(EXTRACTED), help="folder of the cells' extracted netlists")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        block = rca8.build()
        cells = sorted({one.cell for one in block.instances})
        cell_caps = {c: net_caps(Path(args.cells) / f"{c}.spice", c) for c in cells}
        caps = routed_caps(block, net_caps(args.netlist, block.name), cell_caps)
        rca8.write(args.out, spef(block, caps))
    except (SpefError, rca8.BlockError) as error:
        sys.exit(f"spef.py: {error}")
    print(f"spef.py: {args.out}: {len(caps)} nets, {sum(caps.values()) * 1e15:.1f} fF routed")


if __name__ == "__main__":
    main()
