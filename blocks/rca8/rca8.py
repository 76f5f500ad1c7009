# ---------------------------------------------------------------------------------------------
# rca8.py: netlists and placement plan of the rca8_all block
# ---------------------------------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vosum import template as T
from vosum.cdl import read_cdl

ROOT = Path(__file__).resolve().parents[2]
TOP = "rca8_all"
BITS = 8

# Chains in placement order: variant name and its adder
VARIANTS = {"csink": "FA_CSINK_X1", "csrc": "FA_CSRC_X1", "cpl": "FA_CPL_X1"}
CHAINS = ("csink", "csrc", "cpl")
ROW_CELLS = ("BIAS", "TAP", "FILL")
BIAS_NETS = ("VBN", "VBP")
SUPPLIES = ("VDD", "VSS")

# A dual-rail adder's complement of each pin; its carry complement ripples beside the carry.
COMPLEMENT = {"A": "AN", "B": "BN", "CI": "CIN", "S": "SN", "CO": "CON"}

# Floorplan in sites and tracks. A row holds 172 sites of adders between its TAPs and its
# BIAS: three FA_CSINK_X1, two FA_CSRC_X1 or four FA_CPL_X1.
ROW_SITES = 186
MARGIN_SITES = 5      # core inside the die, for the pins
MARGIN_ROWS = 1       # OpenROAD snaps the core's corner to whole rows of the die


class BlockError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # cell port -> net, in the cell's CDL port order
    chain: str = ""
    bit: int = -1


@dataclass
class Block:
    name: str
    inputs: list = field(default_factory=list)      # (port, width); width 0 for a scalar
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    rows: list = field(default_factory=list)        # per row: [(instance, site)], TAPs excluded
    tap_sites: int = 0


def cell_ports(cell):
    """Ports of a cell in its CDL order, and their directions."""
    sub = read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    return sub.ports, sub.directions


def cell_sites(cell, lef_folder):
    """Width of a cell in sites, from the SIZE line of its LEF."""
    path = Path(lef_folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockError(f"{path}: LEF of {cell} missing; run make first")
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            sites = float(words[1]) / T.SITE_W
            if abs(sites - round(sites)) > 1e-6:
                raise BlockError(f"{path}: {cell} is {words[1]} um wide, not a whole number of sites")
            return round(sites)
    raise BlockError(f"{path}: no SIZE line for {cell}")


def bit(port, i):
    return f"{port}[{i}]"


def build(cells=None, chains=CHAINS, bits=BITS):
    """The block's netlist: one ripple chain per variant and one BIAS per row (rows are placed later)."""
    cells = list(VARIANTS.values()) + list(ROW_CELLS) if cells is None else list(cells)
    missing = [name for name in ROW_CELLS if name not in cells]
    if missing:
        raise BlockError(f"{TOP}: the cell list lacks the row cells {', '.join(missing)}")
    if not isinstance(bits, int) or bits < 1:
        raise BlockError(f"{TOP}: a chain needs at least one bit, not {bits!r}")
    twice = sorted({chain for chain in chains if list(chains).count(chain) > 1})
    if twice:
        raise BlockError(f"{TOP}: variant {', '.join(twice)} named twice; its instances and ports would repeat")
    block = Block(TOP)
    for chain in chains:
        if chain not in VARIANTS:
            raise BlockError(f"{TOP}: unknown variant {chain!r}; the variants are {', '.join(VARIANTS)}")
        cell = VARIANTS[chain]
        if cell not in cells:
            raise BlockError(f"{TOP}: variant {chain} needs {cell}, which is not in the cell list")
        ports, directions = cell_ports(cell)
        dual = [pin for pin in COMPLEMENT if COMPLEMENT[pin] in ports]
        logic = [pin for pin in ports if pin not in SUPPLIES + BIAS_NETS]
        carry_in = {"CI": "carry", "CIN": "carryn"}
        carry_out = {"CO": "carry", "CON": "carryn"}
        for pin in logic:
            if pin in carry_in or pin in carry_out:
                continue
            side = block.inputs if directions.get(pin) == "INPUT" else block.outputs
            side.append((f"{chain}_{pin.lower()}", bits))
        for pin in logic:
            if pin in carry_in:
                block.inputs.append((f"{chain}_{pin.lower()}", 0))
        for pin in logic:
            if pin in carry_out:
                block.outputs.append((f"{chain}_{pin.lower()}", 0))
        for i in range(bits):
            pins = {}
            for pin in ports:
                if pin in SUPPLIES + BIAS_NETS:
                    pins[pin] = pin
                elif pin in carry_in:
                    pins[pin] = f"{chain}_{pin.lower()}" if i == 0 else f"{chain}_{carry_in[pin]}{i}"
                elif pin in carry_out:
                    pins[pin] = f"{chain}_{pin.lower()}" if i == bits - 1 else f"{chain}_{carry_out[pin]}{i + 1}"
                else:
                    pins[pin] = bit(f"{chain}_{pin.lower()}", i)
            block.instances.append(Instance(f"{chain}_bit{i}", cell, pins, chain, i))
        if dual and len(dual) != len(COMPLEMENT):
            raise BlockError(f"{cell}: complements of only {', '.join(dual)}")
    return block


def place(block, lef_folder, row_sites=ROW_SITES):
    """Rows in chain order: TAP, BIAS, then the adders, left to right; a row that is full opens the next."""
    tap, bias = cell_sites("TAP", lef_folder), cell_sites("BIAS", lef_folder)
    first = tap + bias
    last = row_sites - tap
    adders = [one for one in block.instances if one.cell != "BIAS"]
    rows, site = [[]], first
    for one in adders:
        width = cell_sites(one.cell, lef_folder)
        if first + width > last:
            raise BlockError(f"{one.cell} ({width} sites) does not fit a row of {row_sites} sites")
        if site + width > last:
            rows.append([])
            site = first
        rows[-1].append((one, site))
        site += width
    biases = []
    ports, _ = cell_ports("BIAS")
    for r in range(len(rows)):
        one = Instance(f"bias_row{r}", "BIAS", {pin: pin for pin in ports})
        rows[r].insert(0, (one, tap))
        biases.append(one)
    block.instances = biases + adders
    block.rows = rows
    block.tap_sites = tap
    return block


def verilog(block):
    """Flat structural Verilog with logic ports only, as OpenROAD's reader takes it."""
    def decl(kind, name, width):
        return f"  {kind} [{width - 1}:0] {name};" if width else f"  {kind} {name};"
    names = [name for name, _ in block.inputs + block.outputs]
    wires = sorted({net for one in block.instances for pin, net in one.pins.items()
                    if pin not in SUPPLIES + BIAS_NETS and "[" not in net and net not in names})
    out = [f"// Generated by blocks/rca8/rca8.py; do not edit.",
           f"module {block.name} ({', '.join(names)});"]
    out += [decl("input", name, width) for name, width in block.inputs]
    out += [decl("output", name, width) for name, width in block.outputs]
    out += [f"  wire {net};" for net in wires]
    for one in block.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in one.pins.items() if pin not in SUPPLIES + BIAS_NETS)
        out.append(f"  {one.cell} {one.name} ({pins});")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def block_ports(block):
    """The block's ports in its CDL order: inputs, outputs, then the supplies."""
    out = []
    for name, width in block.inputs + block.outputs:
        out += [bit(name, i) for i in range(width)] if width else [name]
    return out + list(SUPPLIES)


def cdl(block, folder):
    """The same netlist as CDL, supplies as ports, each instance in its cell's CDL port order,
    with each cell's own CDL included by its path from folder, where the file is written."""
    out = ["* Generated by blocks/rca8/rca8.py; do not edit. The cells' own CDL holds their subcircuits."]
    for cell in dict.fromkeys(one.cell for one in block.instances):
        source = ROOT / "cells" / cell / f"{cell}.cdl"
        out.append(f".include {os.path.relpath(source, Path(folder).resolve())}")
    line = f".SUBCKT {block.name}"
    for port in block_ports(block):
        if len(line) + len(port) > 95:
            out.append(line)
            line = "+"
        line += f" {port}"
    out.append(line)
    for one in block.instances:
        out.append(f"X{one.name} {' '.join(one.pins.values())} {one.cell}")
    out.append(f".ENDS {block.name}")
    return "\n".join(out) + "\n"


def plan(block, row_sites=ROW_SITES):
    """Floorplan numbers and each placed instance, as Tcl that the flow sources."""
    core_x0 = MARGIN_SITES * T.SITE_W
    core_y0 = MARGIN_ROWS * T.H
    core_x1 = core_x0 + row_sites * T.SITE_W
    core_y1 = core_y0 + len(block.rows) * T.H
    die = (0, 0, core_x1 + core_x0, core_y1 + core_y0)
    f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
    out = ["# Generated by blocks/rca8/rca8.py from vosum/template.py; do not edit.",
           f"set block_rows {len(block.rows)}",
           f"set row_sites {row_sites}",
           f"set site_width {f(T.SITE_W)}",
           f"set row_height {f(T.H)}",
           f"set track_pitch {f(T.TRACK)}",
           f"set column_pitch {f(T.M2_PITCH)}",
           f"set column_offset {f(T.M2_OFFSET)}",
           f"set rail_width {f(T.RAIL_W)}",
           f"set strap_width {f(T.M2_W)}",
           f"set tap_width {f(block.tap_sites * T.SITE_W)}",
           f"set die_area {{{' '.join(f(v) for v in die)}}}",
           f"set core_area {{{f(core_x0)} {f(core_y0)} {f(core_x1)} {f(core_y1)}}}",
           "proc place_plan {} {"]
    for r, row in enumerate(block.rows):
        orient = "R0" if r % 2 == 0 else "MX"
        y = core_y0 + r * T.H
        for one, site in row:
            out.append(f"  place_inst -name {one.name} -location {{{f(core_x0 + site * T.SITE_W)} {f(y)}}}"
                       f" -orientation {orient} -status FIRM")
    out.append("}")
    return "\n".join(out) + "\n"


def write(path, text):
    """Write through a temporary file, so a failed run never leaves half a view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="netlists and placement plan of rca8_all")
    parser.add_argument("--lef", default="build/lef/cells", help="folder of the cells' LEF")
    parser.add_argument("--out", default="build/block", help="folder written")
    args = parser.parse_args(argv)
    try:
        block = place(build(), args.lef)
    except BlockError as error:
        sys.exit(f"rca8.py: {error}")
    out = Path(args.out)
    write(out / f"{TOP}.v", verilog(block))
    write(out / f"{TOP}.cdl", cdl(block, out))
    write(out / "plan.tcl", plan(block))
    print(f"{TOP}: {len(block.instances)} instances in {len(block.rows)} rows of {ROW_SITES} sites")


if __name__ == "__main__":
    main()
