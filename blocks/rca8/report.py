# ---------------------------------------------------------------------------------------------
# report.py: datasheet of the routed rca8_all block
# ---------------------------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

from vosum.cores import usable_cores
from vosum.rules import RuleError, lyp_path, pdk_root

from placed import PlacedError, read_def

ROOT = Path(__file__).resolve().parents[2]

TOP = "rca8_all"
SITE = "vosum_site"
COMMAND = "make block"
REPORT = "rca8_block.md"
PICTURE = f"{TOP}.png"
PICTURE_SIZE = (1600, 960)      # pixels
WIDTH = 95                      # characters of a paragraph line

# The steps of the Makefile's block target, in order; each leaves STEP.log and STEP.seconds.
STEPS = ("1_floorplan", "2_pdn", "3_route", "4_finish", "5_merge")
ROUTE_LOG = "3_route.log"
ROUTE_DRC = "route_drc.rpt"
FINAL_DEF = "6_final.def"
FINAL_GDS = "6_final.gds"

# Cells left out of the second utilisation figure.
ROW_FILLERS = ("TAP", "FILL")

# The DEF reading of a layer's wire agrees with the router's when within 5 % of it: enough to
# catch a doubled net, a lost one or a unit error.
WIRE_BOUND = 0.05

WIRING = ("ROUTED", "FIXED", "COVER", "NOSHIELD")


class ReportError(Exception):
    pass


def tech_lef_path():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})")


def number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is {text!r}, not a number")


# ---------------------------------------------------------------------------------------------
# DEF
# ---------------------------------------------------------------------------------------------
def section(text, name, path):
    """Body of a DEF section NAME ... END NAME; a missing one fails."""
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not match:
        raise ReportError(f"{path}: no {name} section")
    return int(match.group(1)), match.group(2)


def def_units(text, path):
    match = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not match or int(match.group(1)) <= 0:
        raise ReportError(f"{path}: no UNITS DISTANCE MICRONS line")
    return int(match.group(1))


def def_tokens(text):
    return re.findall(r"\(|\)|;|[^\s();]+", text)


def routed_wire(path):
    """Routed wire per layer in um, summed from the NETS section point to point."""
    path = Path(path)
    text = read(path)
    units = def_units(text, path)
    _, body = section(text, "NETS", path)
    tokens = def_tokens(body)
    lengths = Counter()
    layer, last, via = None, None, False
    i = 0

    def point(i):
        """The point opening at token i, a '*' repeating the last one; its closing index."""
        try:
            end = tokens.index(")", i)
        except ValueError:
            raise ReportError(f"{path}: a point is not closed")
        values = tokens[i + 1:end]
        if len(values) not in (2, 3):
            raise ReportError(f"{path}: point ( {' '.join(values)} ) is not x y [ext]")
        xy = []
        for k, value in enumerate(values[:2]):
            if value == "*":
                if last is None:
                    raise ReportError(f"{path}: a path on {layer} opens with '*'")
                xy.append(last[k])
            elif re.fullmatch(r"-?\d+", value):
                xy.append(int(value))
            else:
                raise ReportError(f"{path}: point ( {' '.join(values)} ) has no coordinate {value!r}")
        return tuple(xy), end

    while i < len(tokens):
        word = tokens[i]
        if word == ";" or (word == "+" and i + 1 < len(tokens) and tokens[i + 1] not in WIRING):
            layer, last, via = None, None, False
            i += 1
        elif word == "+" or (word == "NEW" and layer is not None):
            start = i + 2 if word == "+" else i + 1
            if start >= len(tokens) or tokens[start] in ("(", ";", "+"):
                raise ReportError(f"{path}: {' '.join(tokens[i:start])} names no layer")
            layer, last, via = tokens[start], None, False
            i = start + 1
        elif layer is None:
            i += 1
        elif word == "(":
            if via:
                raise ReportError(f"{path}: wire on {layer} runs on past a via; "
                                  "the layer after it is not read")
            xy, i = point(i)
            if last is not None:
                if xy[0] != last[0] and xy[1] != last[1]:
                    raise ReportError(f"{path}: segment {last} to {xy} on {layer} is not orthogonal")
                lengths[layer] += abs(xy[0] - last[0]) + abs(xy[1] - last[1])
            last = xy
            i += 1
        elif word == "VIRTUAL":
            if i + 1 >= len(tokens) or tokens[i + 1] != "(":
                raise ReportError(f"{path}: VIRTUAL without a point")
            last, i = point(i + 1)
            i += 1
        elif word == "RECT":
            if i + 1 >= len(tokens) or tokens[i + 1] != "(" or ")" not in tokens[i + 1:i + 7]:
                raise ReportError(f"{path}: RECT without a box")
            i = tokens.index(")", i) + 1
        elif word in ("MASK", "STYLE", "TAPERRULE"):
            i += 2
        elif word == "TAPER":
            i += 1
        else:
            if last is None:
                raise ReportError(f"{path}: {word!r} on {layer} before any point")
            via = True
            i += 1
    return {name: length / units for name, length in lengths.items()}


# ---------------------------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------------------------
def lef_size(path, kind, name):
    """SIZE of a SITE or MACRO in a LEF, in um."""
    path = Path(path)
    text = read(path)
    block = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\b", text, re.S | re.M)
    if not block:
        raise ReportError(f"{path}: no {kind} {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise ReportError(f"{path}: {kind} {name} has no SIZE line")
    return number(size.group(1), path, f"{name}'s width"), number(size.group(2), path, f"{name}'s height")


def cut_layers(path):
    """Each cut layer and the layer above it, by the layer below, in the tech LEF's order."""
    path = Path(path)
    layers = re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+(\w+)\s*;", read(path), re.M)
    out = {}
    for (below, _), (name, kind), (above, _) in zip(layers, layers[1:], layers[2:]):
        if kind == "CUT":
            out[below] = (name, above)
    if not out:
        raise ReportError(f"{path}: no CUT layers")
    return out


# ---------------------------------------------------------------------------------------------
# Router log and DRC report
# ---------------------------------------------------------------------------------------------
@dataclass
class Route:
    threads: int
    wire_total: int                     # um, as the router prints it
    wire: dict                          # routing layer -> um
    vias_total: int
    vias: dict                          # layer below the cut -> vias
    violations: int


def read_route_log(path):
    """The detailed router's final summary and last violation count."""
    path = Path(path)
    text = read(path)
    threads = re.findall(r"Using (\d+) thread", text)
    if not threads:
        raise ReportError(f"{path}: no 'Using N thread(s)' line")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError(f"{path}: no 'Number of violations = N' line")
    done = text.rfind("Complete detail routing")
    if done < 0:
        raise ReportError(f"{path}: no 'Complete detail routing' line; the detailed router did not finish")
    tail = text[done:]
    total = re.search(r"^Total wire length = (\d+) um\.", tail, re.M)
    layers = re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.", tail, re.M)
    if not total or not layers:
        raise ReportError(f"{path}: no wire length summary after 'Complete detail routing'")
    vias = re.search(r"^Up-via summary \(total (\d+)\):.*?\n-+\n(.*?)\n-+\n", tail, re.S | re.M)
    if not vias:
        raise ReportError(f"{path}: no up-via summary after 'Complete detail routing'")
    table = {}
    for line in vias.group(2).splitlines():
        # a row is the layer below the cut and its single-cut count, or with multi-cut columns
        # count (share) count (share) total
        row = re.fullmatch(r"\s*(\S+)\s+(\d+)(?:\s+\(\s*[\d.]+%\)\s+\d+\s+\(\s*[\d.]+%\)\s+(\d+))?\s*", line)
        if not row:
            raise ReportError(f"{path}: up-via row {line!r} unreadable")
        table[row.group(1)] = int(row.group(3) or row.group(2))
    if sum(table.values()) != int(vias.group(1)):
        raise ReportError(f"{path}: up-via rows add to {sum(table.values())}, the summary says {vias.group(1)}")
    return Route(int(threads[-1]), int(total.group(1)), {name: int(um) for name, um in layers},
                 int(vias.group(1)), table, int(counts[-1]))


@dataclass
class Violation:
    kind: str
    layer: str
    box: tuple                          # um
    nets: list
    pins: list                          # (instance, pin)
    others: list                        # ports and obstructions


def read_violations(path):
    """The violations of a detailed router's DRC report."""
    path = Path(path)
    text = read(path)
    out = []
    for block in re.split(r"^\s*(?=violation type:)", text, flags=re.M):
        if not block.strip():
            continue
        kind = re.match(r"violation type:\s*(.*)", block)
        sources = re.search(r"^\s*srcs:(.*)$", block, re.M)
        box = re.search(r"^\s*bbox = \(\s*(\S+),\s*(\S+)\s*\) - \(\s*(\S+),\s*(\S+)\s*\) on Layer (\S+)", block, re.M)
        if not kind or not sources or not box:
            raise ReportError(f"{path}: violation {block.strip()[:60]!r} lacks its type, sources or box")
        nets, pins, others = [], [], []
        for word in sources.group(1).split():
            what, _, name = word.partition(":")
            if what == "net":
                nets.append(name)
            elif what == "iterm":
                instance, _, pin = name.rpartition("/")
                if not instance:
                    raise ReportError(f"{path}: instance pin {name!r} is not INSTANCE/PIN")
                pins.append((instance, pin))
            else:
                others.append(word)
        corners = tuple(number(v, path, "a box corner") for v in box.groups()[:4])
        out.append(Violation(kind.group(1).strip(), box.group(5), corners, nets, pins, others))
    return out


# ---------------------------------------------------------------------------------------------
# Steps and run
# ---------------------------------------------------------------------------------------------
def step_seconds(folder):
    """Wall time of each step of STEPS, from its STEP.seconds."""
    folder = Path(folder)
    unknown = sorted(p.stem for p in folder.glob("*.seconds") if p.stem not in STEPS)
    if unknown:
        raise ReportError(f"{folder}: steps {', '.join(unknown)} are not among the report's {', '.join(STEPS)}")
    out = {}
    for step in STEPS:
        path = folder / f"{step}.seconds"
        seconds = number(read(path).strip(), path, "the wall time")
        if not math.isfinite(seconds) or seconds < 0:
            raise ReportError(f"{path}: wall time {seconds} s")
        out[step] = seconds
    return out


def git(*args):
    try:
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git {' '.join(args)} in {ROOT}: {error}")
    return done.stdout.strip()


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
def wire_misses(measured, logged, bound=WIRE_BOUND):
    """Layers whose DEF reading is more than bound from the router's figure, as (layer, DEF um,
    router um). The router prints whole um cut down, so the DEF reading is cut down alike."""
    out = []
    for layer in sorted(set(measured) | set(logged)):
        if layer not in logged:
            out.append((layer, measured[layer], None))
            continue
        reading = math.floor(measured.get(layer, 0.0) + 1e-9)
        if abs(reading - logged[layer]) > bound * logged[layer]:
            out.append((layer, measured.get(layer, 0.0), logged[layer]))
    return out


@dataclass
class Figures:
    die: tuple                          # width, height in um
    core: tuple
    rows: int
    sites: list                         # sites per row, each distinct count once
    instances: Counter                  # cell -> instances
    cell_area: dict                     # cell -> um2 of one instance


def floorplan(definition, lef_folder):
    """Die, core, rows and instances of a DEF, with each cell's area from its LEF."""
    units = definition.units
    x0, y0, x1, y1 = definition.die
    for row in definition.rows:
        if row.site != SITE:
            raise ReportError(f"{definition.path}: row {row.name} is on site {row.site}, not {SITE}")
    site_w, site_h = lef_size(Path(lef_folder) / f"{SITE}.lef", "SITE", SITE)
    spans = []
    for row in definition.rows:
        # the reader takes only rows of one line of sites, so a row is one site high
        width = (row.sites - 1) * row.step / units + site_w
        height = site_h
        spans.append((row.x / units, row.y / units, row.x / units + width, row.y / units + height))
    core = (min(s[0] for s in spans), min(s[1] for s in spans), max(s[2] for s in spans), max(s[3] for s in spans))
    rows_area = sum((s[2] - s[0]) * (s[3] - s[1]) for s in spans)
    core_w, core_h = core[2] - core[0], core[3] - core[1]
    if abs(rows_area - core_w * core_h) > 1e-6 * core_w * core_h:
        raise ReportError(f"{definition.path}: the rows leave gaps in the core; its area is not one box")
    instances = Counter(one.cell for one in definition.components)
    area = {}
    for cell in instances:
        w, h = lef_size(Path(lef_folder) / "cells" / f"{cell}.lef", "MACRO", cell)
        area[cell] = w * h
    return Figures(((x1 - x0) / units, (y1 - y0) / units), (core_w, core_h), len(definition.rows),
                   sorted({row.sites for row in definition.rows}), instances, area)


def draw(gds, png):
    """The routed block in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not view.load_layer_props(str(lyp_path())):
        raise ReportError(f"{lyp_path()}: KLayout read no layer properties")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *PICTURE_SIZE)
    if not Path(png).is_file():
        raise ReportError(f"{png}: KLayout wrote no picture")


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------
def render(run, figures, route, measured, cuts, violations, seconds, picture):
    def um(v):
        return f"{v:.2f}"

    die_w, die_h = figures.die
    core_w, core_h = figures.core
    core_area = core_w * core_h
    placed = sum(figures.cell_area[c] * n for c, n in figures.instances.items())
    logic = sum(figures.cell_area[c] * n for c, n in figures.instances.items() if c not in ROW_FILLERS)
    sites = " or ".join(str(n) for n in figures.sites)
    total = sum(figures.instances.values())
    out = [f"# {TOP} block", "",
           f"This report was written on {run['date']} by blocks/rca8/report.py from the folder "
           f"{run['folder']}, which the command `{COMMAND}` writes. The tree was at commit "
           f"{run['commit']} (`git describe --always --dirty` gives {run['describe']}). The report's "
           f"process could use {run['cores']} cores (os.sched_getaffinity), and OpenROAD ran the "
           f"route step on {route.threads} threads.", "",
           "## 1. Floorplan", "",
           f"The die comes from the DIEAREA of {FINAL_DEF}. The core is the box of its ROW lines, "
           f"with the width and height of {SITE} from the site's LEF. The table below gives their "
           "sizes.", "",
           "| figure | value |", "|---|---|",
           f"| die | {um(die_w)} x {um(die_h)} um, {die_w * die_h:.1f} um2 |",
           f"| core | {um(core_w)} x {um(core_h)} um, {core_area:.1f} um2 |",
           f"| rows | {figures.rows} of {sites} sites |",
           f"| utilisation, every cell | {100 * placed / core_area:.1f} % |",
           f"| utilisation, without {' and '.join(ROW_FILLERS)} | {100 * logic / core_area:.1f} % |", "",
           "Utilisation is the sum of the placed cells' areas, each from the SIZE of its LEF, over "
           "the core's area.", "",
           "## 2. Instances", "",
           f"The COMPONENTS section of {FINAL_DEF} holds {total} instances. The next table counts "
           "them by cell.", "",
           "| cell | instances | area of one (um2) | area of all (um2) |", "|---|---|---|---|"]
    for cell, n in sorted(figures.instances.items(), key=lambda item: (-item[1], item[0])):
        out.append(f"| {cell} | {n} | {figures.cell_area[cell]:.2f} | {figures.cell_area[cell] * n:.1f} |")
    out += ["", "## 3. Routing", "",
            f"The router's figures are the detailed router's summary at the end of {ROUTE_LOG}, which "
            "prints whole micrometres cut down. The second reading sums the routed segments of the "
            f"NETS section of {FINAL_DEF} point to point. The table below gives both for each "
            f"routing layer; the router puts the total at {route.wire_total} um.", "",
            "| layer | router (um) | DEF reading (um) |", "|---|---|---|"]
    for layer, length in route.wire.items():
        out.append(f"| {layer} | {length} | {um(measured.get(layer, 0.0))} |")
    misses = wire_misses(measured, route.wire)
    if misses:
        out += ["", "The two readings differ by more than "
                f"{100 * WIRE_BOUND:.0f} % on {', '.join(m[0] for m in misses)}."]
    else:
        out += ["", f"The two readings agree within {100 * WIRE_BOUND:.0f} % on every layer."]
    out += ["", f"The router's up-via summary counts {route.vias_total} vias. The next table gives "
            "them by cut layer, each cut named from the kit's tech LEF.", "",
            "| cut layer | joins | vias |", "|---|---|---|"]
    for below, count in route.vias.items():
        if below not in cuts:
            raise ReportError(f"tech LEF: no cut layer above {below}, which the up-via summary names")
        cut, above = cuts[below]
        out.append(f"| {cut} | {below} to {above} | {count} |")
    out += ["", f"The detailed router ended with {route.violations} violations, the last count in "
            f"{ROUTE_LOG}."]
    if violations:
        out += [f"{ROUTE_DRC} lists each of them in the table below, with the instance, cell and "
                "pin it touches.", "",
                "| type | layer | box (um) | nets | instance (cell) and pin | other sources |",
                "|---|---|---|---|---|---|"]
        for v in violations:
            box = f"({v.box[0]:.3f}, {v.box[1]:.3f}) to ({v.box[2]:.3f}, {v.box[3]:.3f})"
            pins = ", ".join(f"{i} ({run['cells'].get(i, 'not in COMPONENTS')}) {p}" for i, p in v.pins) or "none"
            out.append(f"| {v.kind} | {v.layer} | {box} | {', '.join(v.nets) or 'none'} | {pins} | "
                       f"{' '.join(v.others) or 'none'} |")
    else:
        out[-1] += f" The report {ROUTE_DRC} lists none."
    out += ["", "## 4. Step times", "",
            "Each step's wall time is its STEP.seconds file, which the block target writes around "
            "the step's command. The table below lists them.", "",
            "| step | wall time (s) |", "|---|---|"]
    out += [f"| {step} | {s:.1f} |" for step, s in seconds.items()]
    out += [f"| all steps | {sum(seconds.values()):.1f} |", "",
            "## 5. Picture", "",
            f"The routed block, drawn by KLayout from {FINAL_GDS} in the kit's layer colours, is "
            f"{picture}. It is written with this report and not committed.", ""]
    return "\n".join(fill(line) if line and not line.startswith(("|", "#")) else line for line in out)


def fill(paragraph):
    """A paragraph wrapped to WIDTH, never inside a `code` span."""
    keep = "\0"
    held = re.sub(r"`[^`]*`", lambda m: m.group(0).replace(" ", keep), paragraph)
    wrapped = textwrap.fill(held, WIDTH, break_long_words=False, break_on_hyphens=False)
    return wrapped.replace(keep, " ")


def write(path, text):
    """Write through a temporary file, so a failed run never leaves half a report."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def report(folder, lef_folder, tech_lef=None):
    """The report's text for a folder that make block wrote; its picture is drawn beside it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: missing; run {COMMAND} first")
    definition = read_def(folder / FINAL_DEF)
    figures = floorplan(definition, lef_folder)
    route = read_route_log(folder / ROUTE_LOG)
    measured = routed_wire(folder / FINAL_DEF)
    cuts = cut_layers(tech_lef or tech_lef_path())
    violations = read_violations(folder / ROUTE_DRC)
    if len(violations) != route.violations:
        raise ReportError(f"{folder / ROUTE_DRC}: {len(violations)} violations, "
                          f"{folder / ROUTE_LOG} ends with {route.violations}")
    seconds = step_seconds(folder)
    gds = folder / FINAL_GDS
    if not gds.is_file():
        raise ReportError(f"{gds}: missing")
    picture = folder / PICTURE
    draw(gds, picture)
    run = {"date": datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"), "folder": folder,
           "commit": git("rev-parse", "HEAD"), "describe": git("describe", "--always", "--dirty"),
           "cores": usable_cores(), "cells": {one.name: one.cell for one in definition.components}}
    return render(run, figures, route, measured, cuts, violations, seconds, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"datasheet of the routed {TOP} block")
    parser.add_argument("folder", help="folder that make block wrote")
    parser.add_argument("--lef", default="build/lef", help="folder of the site's LEF and of cells/")
    args = parser.parse_args(argv)
    try:
        text = report(args.folder, args.lef)
    except (ReportError, PlacedError, RuleError) as error:
        sys.exit(f"report.py: {error}")
    path = Path(args.folder) / REPORT
    write(path, text)
    print(f"{path}: written, picture {Path(args.folder) / PICTURE}")


if __name__ == "__main__":
    main()
