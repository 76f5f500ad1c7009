# ---------------------------------------------------------------------------------------------
# verilog.py: Verilog models of the cells from their CDL
# ---------------------------------------------------------------------------------------------
# Logic ports only, as the kit's models; the frame nets (VDD, VSS, VBN, VBP) are ports only
# under USE_POWER_PINS. Path delays come from the typical Liberty, at the middle point of the
# kit's grid.
import argparse
import math
import re
import shlex
import sys
from pathlib import Path

from vosum import template as T
from vosum.cdl import CdlError, read_cdl
from vosum.views import liberty
from vosum.views.lef import write

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "build" / "verilog"
PRECISION = "1ps"

# The function of each kind of cell, by its logic ports and their directions.
SUM = "A ^ B ^ CI"
CARRY = "(A & B) | (CI & (A | B))"
ADDER = {"inputs": ("A", "B", "CI"), "outputs": ("S", "CO"),
         "body": (f"  assign S = {SUM};\n"
                  f"  assign CO = {CARRY};\n")}
# Each input comes with its complement; a pair that is not complementary drives X on every output.
DUAL_RAIL = {"inputs": ("A", "AN", "B", "BN", "CI", "CIN"), "outputs": ("S", "SN", "CO", "CON"),
             "body": ("  wire legal = (A ^ AN) & (B ^ BN) & (CI ^ CIN);\n"
                      f"  assign S = legal ? {SUM} : 1'bx;\n"
                      f"  assign SN = legal ? ~({SUM}) : 1'bx;\n"
                      f"  assign CO = legal ? {CARRY} : 1'bx;\n"
                      f"  assign CON = legal ? ~({CARRY}) : 1'bx;\n")}
NO_LOGIC = {"inputs": (), "outputs": (), "body": ""}
KINDS = (ADDER, DUAL_RAIL, NO_LOGIC)
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class VerilogError(Exception):
    pass


def _kind(sub):
    logic = {p: sub.directions.get(p) for p in sub.ports if p not in T.FRAME_NETS}
    for kind in KINDS:
        wanted = {p: "INPUT" for p in kind["inputs"]} | {p: "OUTPUT" for p in kind["outputs"]}
        if logic == wanted:
            return kind
    raise VerilogError(f"{sub.path}: {sub.name}'s logic ports {logic} are those of no model "
                       "(a full adder, a dual-rail full adder, or none)")


def _description(sub):
    m = re.search(rf"^\*\s*{re.escape(sub.name)}\.cdl:\s*(.+?)\s*$", sub.path.read_text(), re.M)
    if not m:
        raise VerilogError(f"{sub.path}: no banner line '* {sub.name}.cdl: description'")
    return m.group(1)


def _text_of(group, key, where):
    value = group.get(key)
    if not isinstance(value, list) or len(value) != 1:
        raise VerilogError(f"{where}: no {key}")
    return value[0]


def delays(library, name):
    """[(related pin, pin, {edge: (value as written, table, index_1, index_2)})] of cell name,
    each at the middle point of the kit's grid; None when the library has no such cell."""
    cell = library.named("cell", name)
    if cell is None:
        return None
    if not library.names or not library.names[0].startswith("vosum_"):
        raise VerilogError(f"library {library.names}: not a vosum_CORNER library")
    k = liberty.kit(library.names[0][len("vosum_"):])
    middle = (len(k.slews) // 2, len(k.loads) // 2)
    out = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            where = f"{name}: timing of {pin.names[0]} on {related}"
            found = {}
            for edge in liberty.EDGES:
                table = f"cell_{edge}"
                group = timing.all(table)
                if len(group) != 1:
                    raise VerilogError(f"{where}: {len(group)} {table} tables, not one")
                group = group[0]
                axes = [liberty.numbers(_text_of(group, key, f"{where} {table}"), f"{where} {table} {key}")
                        for key in ("index_1", "index_2")]
                for axis, kit_axis, key in zip(axes, (k.slews, k.loads), ("index_1", "index_2")):
                    if len(axis) != len(kit_axis) or any(abs(a - b) > liberty.SAME * b for a, b in zip(axis, kit_axis)):
                        raise VerilogError(f"{where} {table}: {key} {axis} is not the kit's {list(kit_axis)}")
                rows = group.get("values")
                if not isinstance(rows, list) or len(rows) != len(k.slews):
                    raise VerilogError(f"{where} {table}: not {len(k.slews)} rows of values")
                row = [v.strip() for v in rows[middle[0]].split(",")]
                if len(row) != len(k.loads):
                    raise VerilogError(f"{where} {table}: row {middle[0] + 1} has {len(row)} values, not {len(k.loads)}")
                value = row[middle[1]]
                if not all(map(math.isfinite, liberty.numbers(value, f"{where} {table}"))):
                    raise VerilogError(f"{where} {table}: the middle value {value} is not finite")
                found[edge] = (value, table, axes[0][middle[0]], axes[1][middle[1]])
            out.append((related, pin.names[0], found))
    return out


def _specify(name, paths, lib_path):
    out = [f"  // path delays of {lib_path} at the middle point of the kit's grid\n", "  specify\n"]
    for related, pin, found in paths:
        for edge in liberty.EDGES:
            value, table, slew, load = found[edge]
            out.append(f"    specparam delay_{related}_{pin}_{edge} = {value};  // {name} related_pin {related}, "
                       f"pin {pin}, {table}, index_1 {slew:g}, index_2 {load:g}\n")
        out.append(f"    ({related} => {pin}) = (delay_{related}_{pin}_rise, delay_{related}_{pin}_fall);\n")
    out.append("  endspecify\n")
    return "".join(out)


def model(name, root=ROOT, library=None, lib_path=None, command=""):
    """The Verilog text of cell name from cells/NAME/NAME.cdl; library is the parsed typical
    Liberty, whose delays give the specify block, or None."""
    try:
        sub = read_cdl(Path(root) / "cells" / name / f"{name}.cdl", name)
    except CdlError as e:
        raise VerilogError(str(e))
    missing = [p for p in sub.ports if p not in sub.directions]
    if missing:
        raise VerilogError(f"{sub.path}: {name} has no PININFO direction for {', '.join(missing)}")
    kind = _kind(sub)
    logic = [p for p in sub.ports if p not in T.FRAME_NETS]
    frame = [p for p in sub.ports if p in T.FRAME_NETS]
    paths = delays(library, name) if library is not None else None
    if paths is not None:
        stray = sorted({p for related, pin, _ in paths for p in (related, pin)} - set(logic))
        if stray:
            raise VerilogError(f"{name}: the Liberty times {', '.join(stray)}, which are not logic ports of its CDL")
    source = f"cells/{name}/{name}.cdl" + (f" and {lib_path}" if lib_path else "")
    out = ["// " + "-" * 93 + "\n", f"// {name}.v: {_description(sub)}\n", "// " + "-" * 93 + "\n",
           f"// Generated by vosum/views/verilog.py from {source}; do not edit.\n"]
    if command:
        out.append(f"// Command: {command}\n")
    time_unit = "1ns"
    if library is not None:
        time_unit = library.get("time_unit")
        if not re.fullmatch(r"1[munpf]?s", time_unit or ""):
            raise VerilogError(f"{lib_path}: time_unit {time_unit!r} cannot be a timescale")
    out.append(f"`timescale {time_unit}/{PRECISION}\n`celldefine\n")
    ports = ", ".join(logic)
    power = ", ".join(frame)
    out.append(f"module {name} ({ports}\n`ifdef USE_POWER_PINS\n  {', ' if logic else ''}{power}\n`endif\n);\n")
    out += [f"  {DIRECTIONS[sub.directions[p]]} {p};\n" for p in logic]
    out.append("`ifdef USE_POWER_PINS\n")
    out += [f"  {DIRECTIONS[sub.directions[p]]} {p};\n" for p in frame]
    out.append("`endif\n")
    out.append(kind["body"])
    if paths:
        out.append(_specify(name, paths, lib_path))
    elif logic:
        why = f"{lib_path} holds no {name}" if library is not None else "no typical Liberty was given"
        out.append(f"  // no specify block: {why}\n")
    out.append("endmodule\n`endcelldefine\n")
    return "".join(out)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.views.verilog",
                                     description="Write build/verilog/NAME.v of cells from their CDL and the typical Liberty.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--lib", metavar="PATH", help="the typical Liberty, whose delays give each specify block")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)), metavar="FOLDER")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "vosum.views.verilog", *argv])
    try:
        library = liberty.read_liberty(args.lib) if args.lib else None
        texts = {name: model(name, ROOT, library, args.lib, command) for name in args.names}
    except (VerilogError, liberty.LibertyError) as e:
        print(f"verilog: {e}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        path = Path(args.out) / f"{name}.v"
        write(path, text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
