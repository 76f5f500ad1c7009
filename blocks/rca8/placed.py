# ---------------------------------------------------------------------------------------------
# placed.py: rows, BIAS column and bias nets of placed rca8_all
# ---------------------------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from rca8 import BIAS_NETS

BIAS = "BIAS"

# DEF sections that close with END and their own name
SECTIONS = {"COMPONENTS", "PINS", "SPECIALNETS", "NETS", "VIAS", "BLOCKAGES", "FILLS", "GROUPS",
            "REGIONS", "NONDEFAULTRULES", "PROPERTYDEFINITIONS", "STYLES", "SCANCHAINS", "SLOTS",
            "PINPROPERTIES", "COMPONENTMASKSHIFT"}
NEEDED = ("COMPONENTS", "SPECIALNETS", "NETS")
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
# Orientation of a cell mirrored about its vertical axis: the rails stay where they were.
MIRROR_Y = {"N": "FN", "FN": "N", "S": "FS", "FS": "S"}
# Orientation of the row above: flipped, so that abutting rows share a rail
FLIP_X = {"N": "FS", "FS": "N", "FN": "S", "S": "FN"}


class PlacedError(Exception):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    sites: int
    step: int

    @property
    def end(self):
        return self.x + self.sites * self.step


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str
    placed: bool
    line: int


@dataclass
class Cell:
    name: str
    width: int      # database units of the DEF
    height: int
    pins: list


@dataclass
class Design:
    path: Path
    name: str
    units: int
    die: tuple
    rows: list
    components: list
    nets: dict      # net -> [(instance or *, pin, line)], SPECIALNETS and NETS together


def _words(text):
    """Tokens of a DEF with their line numbers; comments dropped."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)#.*", "", line)
        out += [(word, n) for word in re.findall(r"[^\s;]+|;", line)]
    return out


def _statements(path, words):
    """Top statements, and each section's header with its member statements."""
    top, sections, i = [], {}, 0

    def statement(i, where):
        start = i
        while i < len(words) and words[i][0] != ";":
            i += 1
        if i == len(words):
            raise PlacedError(f"{path}:{words[start][1]}: the DEF ends inside {where}; it is cut short")
        return [word for word, _ in words[start:i]], words[start][1], i + 1

    while i < len(words):
        if words[i][0] == "END" and i + 1 < len(words) and words[i + 1][0] == "DESIGN":
            return top, sections
        body, line, i = statement(i, words[i][0])
        if body[0] not in SECTIONS:
            top.append((body, line))
            continue
        members = []
        while True:
            if i == len(words):
                raise PlacedError(f"{path}: the DEF ends inside {body[0]}; it is cut short")
            if words[i][0] == "END":
                if i + 1 < len(words) and words[i + 1][0] == body[0]:
                    i += 2
                    break
                raise PlacedError(f"{path}:{words[i][1]}: END inside {body[0]} closes something else")
            member, member_line, i = statement(i, body[0])
            members.append((member, member_line))
        if body[0] in sections:
            raise PlacedError(f"{path}:{line}: a second {body[0]} section")
        if body[0] in NEEDED and len(body) != 2:
            raise PlacedError(f"{path}:{line}: the header {' '.join(body)!r} is not {body[0]} and a count")
        if len(body) > 1 and body[1] != str(len(members)):
            raise PlacedError(f"{path}:{line}: {body[0]} {body[1]} holds {len(members)} entries")
        sections[body[0]] = (line, members)
    raise PlacedError(f"{path}: no END DESIGN; the DEF is cut short")


def _number(path, line, text, what):
    try:
        return int(text)
    except ValueError:
        raise PlacedError(f"{path}:{line}: cannot read {what} {text!r}")


def _row(path, body, line):
    words = body + [""] * 13
    if len(body) != 13 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
        raise PlacedError(f"{path}:{line}: cannot read the row {' '.join(body)!r}")
    x, y, sites, high, step = (_number(path, line, words[k], "the row's") for k in (3, 4, 7, 9, 11))
    if high != 1 or step <= 0 or sites <= 0:
        raise PlacedError(f"{path}:{line}: row {words[1]} is not one line of sites "
                          f"(DO {sites} BY {high} STEP {step})")
    return Row(words[1], words[2], x, y, words[5], sites, step)


def _component(path, body, line):
    if len(body) < 3 or body[0] != "-":
        raise PlacedError(f"{path}:{line}: cannot read the component {' '.join(body)!r}")
    for k, word in enumerate(body):
        if word in PLACEMENTS and body[k - 1] == "+":
            at = body[k + 1:k + 6]
            if len(at) < 5 or at[0] != "(" or at[3] != ")" or at[4] not in MIRROR_Y.keys() | {"E", "W", "FE", "FW"}:
                raise PlacedError(f"{path}:{line}: cannot read the placement of {body[1]}")
            x, y = (_number(path, line, text, f"the placement of {body[1]}") for text in at[1:3])
            return Component(body[1], body[2], x, y, at[4], True, line)
    return Component(body[1], body[2], 0, 0, "", False, line)


def _connections(path, body, line, nets):
    if len(body) < 2 or body[0] != "-":
        raise PlacedError(f"{path}:{line}: cannot read the net {' '.join(body)!r}")
    k = 2
    while k < len(body) and body[k] == "(":
        close = body.index(")", k) if ")" in body[k:] else -1
        if close < k + 3:
            raise PlacedError(f"{path}:{line}: cannot read a connection of net {body[1]}")
        nets.setdefault(body[1], []).append((body[k + 1], body[k + 2], line))
        k = close + 1
    if k < len(body) and body[k] != "+":
        raise PlacedError(f"{path}:{line}: cannot read net {body[1]} at {body[k]!r}")
    nets.setdefault(body[1], [])


# DEF reader, also report.py's
def read_def(path):
    """The parts of a placed DEF that the check reads; anything missing or unreadable fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlacedError(f"{path}: DEF missing")
    except UnicodeDecodeError:
        raise PlacedError(f"{path}: not a text file")
    except OSError as error:
        raise PlacedError(f"{path}: unreadable ({error})")
    top, sections = _statements(path, _words(text))
    name, units, die, rows = None, None, None, []
    for body, line in top:
        if body[0] == "DESIGN" and len(body) == 2:
            name = body[1]
        elif body[0] == "UNITS":
            if body[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(body) != 4:
                raise PlacedError(f"{path}:{line}: cannot read the units")
            units = _number(path, line, body[3], "the units")
            if units <= 0:
                raise PlacedError(f"{path}:{line}: UNITS DISTANCE MICRONS {units} is not a positive count")
        elif body[0] == "DIEAREA":
            # a die of more corners would be a polygon, which neither the check nor the report reads
            if len(body) != 9 or body[1::4] != ["(", "("] or body[4::4] != [")", ")"]:
                raise PlacedError(f"{path}:{line}: cannot read the die area {' '.join(body[1:])!r} "
                                  "as two corners")
            xs, ys = ([_number(path, line, body[k], "the die area") for k in pair] for pair in ((2, 6), (3, 7)))
            die = (min(xs), min(ys), max(xs), max(ys))
            if die[2] == die[0] or die[3] == die[1]:
                raise PlacedError(f"{path}:{line}: the die area {' '.join(body[1:])} is empty")
        elif body[0] == "ROW":
            rows.append(_row(path, body, line))
    for what, value in (("DESIGN", name), ("UNITS", units), ("DIEAREA", die), ("ROW", rows)):
        if not value:
            raise PlacedError(f"{path}: no {what}")
    for section in NEEDED:
        if section not in sections:
            raise PlacedError(f"{path}: no {section} section")
    components, names = [], set()
    for body, line in sections["COMPONENTS"][1]:
        one = _component(path, body, line)
        if one.name in names:
            raise PlacedError(f"{path}:{line}: a second component {one.name}")
        components.append(one)
        names.add(one.name)
    nets = {}
    for section in ("SPECIALNETS", "NETS"):
        for body, line in sections[section][1]:
            _connections(path, body, line, nets)
    return Design(path, name, units, die, rows, components, nets)


def read_lef(folder, name, units):
    """Width in database units and pins of one cell, from its own LEF."""
    path = Path(folder) / f"{name}.lef"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlacedError(f"{path}: LEF of {name} missing")
    inside, size, pins = False, None, []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if words[2] != "BY":
                    raise ValueError
                size = (float(words[1]) * units, float(words[3]) * units)
            except (IndexError, ValueError):
                raise PlacedError(f"{path}:{n}: cannot read the SIZE of {name}")
        elif inside and words[:1] == ["PIN"] and len(words) == 2:
            pins.append(words[1])
    if not inside:
        raise PlacedError(f"{path}: no MACRO {name}")
    if size is None:
        raise PlacedError(f"{path}: no SIZE line for {name}")
    if any(abs(length - round(length)) > 1e-6 for length in size):
        raise PlacedError(f"{path}: the SIZE of {name} is off the DEF's grid of 1/{units} um")
    return Cell(name, round(size[0]), round(size[1]), pins)


def _sites(length, step):
    count = f"{length / step:g}"
    return f"{count} site" if count == "1" else f"{count} sites"


def check(design, cells):
    """Problems of the placed block, one line each, naming the instance and its row."""
    um = lambda v: f"{v / design.units:g} um"
    problems = []
    x0, y0, x1, y1 = design.die
    for row in design.rows:
        if row.x < x0 or row.end > x1 or row.y < y0 or row.y > y1:
            problems.append(f"{row.name}: reaches outside the die area")

    # Rows stacked without a gap, flipped in turn
    heights = sorted({cell.height for cell in cells.values()})
    if len(heights) > 1:
        problems.append(f"no row: the cells have {len(heights)} heights, "
                        f"{', '.join(um(height) for height in heights)}")
    ordered = sorted(design.rows, key=lambda row: (row.y, row.x))
    for below, above in zip(ordered, ordered[1:]):
        # with cells of two heights there is no one row pitch to measure against
        gap = above.y - below.y - heights[0] if len(heights) == 1 else 0
        if gap > 0:
            problems.append(f"{above.name}: {um(gap)} above the top of {below.name}")
        elif gap < 0:
            problems.append(f"{above.name}: overlaps {below.name} by {um(-gap)}")
        if above.orient != FLIP_X.get(below.orient):
            problems.append(f"{above.name}: {above.orient} over {below.orient} in {below.name}; "
                            "the rows do not flip in turn")

    # Instances into rows
    members = {row.name: [] for row in design.rows}
    where = {}
    for one in design.components:
        if not one.placed:
            problems.append(f"no row: {one.name} is not placed")
            continue
        rows = [row for row in design.rows if row.y == one.y]
        row = next((row for row in rows if row.x <= one.x < row.end), rows[0] if rows else None)
        if row is None:
            problems.append(f"no row: {one.name} at ({um(one.x)}, {um(one.y)}) stands in no row")
            continue
        where[one.name] = row.name
        members[row.name].append(one)
        if one.orient not in (row.orient, MIRROR_Y.get(row.orient)):
            problems.append(f"{row.name}: {one.name} is {one.orient} in a row of {row.orient}")
        if (one.x - row.x) % row.step:
            problems.append(f"{row.name}: {one.name} is {um((one.x - row.x) % row.step)} off the site grid")

    # Rows covered from the first site to the last
    for row in design.rows:
        cursor, last = row.x, None
        for one in sorted(members[row.name], key=lambda one: (one.x, one.name)):
            after = f"after {last.name}" if last else "at the row's first site"
            if one.x > cursor:
                problems.append(f"{row.name}: gap of {_sites(one.x - cursor, row.step)} {after}, before {one.name}")
            elif one.x < cursor:
                what = f"overlaps {last.name}" if last else "starts before the row's first site"
                problems.append(f"{row.name}: {one.name} {what} by {_sites(cursor - one.x, row.step)}")
            if last is None or one.x + cells[one.cell].width > cursor:
                cursor, last = one.x + cells[one.cell].width, one
        if last is None:
            problems.append(f"{row.name}: holds no instance")
        elif cursor < row.end:
            problems.append(f"{row.name}: gap of {_sites(row.end - cursor, row.step)} after {last.name}, "
                            "at the row's last site")
        elif cursor > row.end:
            problems.append(f"{row.name}: {last.name} runs {_sites(cursor - row.end, row.step)} "
                            "past the row's last site")

    # One BIAS a row, all in one column
    biases = [one for one in design.components if one.cell == BIAS and one.name in where]
    for row in design.rows:
        here = [one.name for one in biases if where[one.name] == row.name]
        if not here:
            problems.append(f"{row.name}: holds no BIAS")
        elif len(here) > 1:
            problems.append(f"{row.name}: holds {len(here)} BIAS, {' and '.join(here)}")
    columns = Counter(one.x for one in biases).most_common()
    if len(columns) > 1 and columns[0][1] == columns[1][1]:
        for one in biases:
            problems.append(f"{where[one.name]}: {one.name} at x {um(one.x)}; the BIAS stand in "
                            f"{len(columns)} columns, none holding the most")
    elif len(columns) > 1:
        column = columns[0][0]
        for one in biases:
            if one.x != column:
                side = "right" if one.x > column else "left"
                problems.append(f"{where[one.name]}: {one.name} at x {um(one.x)}, "
                                f"{um(abs(one.x - column))} {side} of the BIAS column at {um(column)}")

    # Bias pins on their own nets
    known = {one.name for one in design.components}
    explicit, wildcard = {}, {}
    for net, connections in design.nets.items():
        for name, pin, line in connections:
            if name == "*":
                wildcard.setdefault(pin, set()).add(net)
            elif name != "PIN" and name not in known:
                problems.append(f"no row: net {net} names {name}, which is no component ({design.path}:{line})")
            else:
                explicit.setdefault((name, pin), set()).add(net)
    for one in design.components:
        for pin in BIAS_NETS:
            if pin not in cells[one.cell].pins:
                continue
            on = explicit.get((one.name, pin), set()) | wildcard.get(pin, set())
            if on != {pin}:
                nets = " and ".join(sorted(on)) if on else "no net"
                problems.append(f"{where.get(one.name, 'no row')}: {one.name} pin {pin} on {nets}, not {pin} alone")
    return problems


def run(definition, lef_folder):
    """The check of one DEF: its problems and the summary line."""
    design = read_def(definition)
    cells = {name: read_lef(lef_folder, name, design.units)
             for name in sorted({one.cell for one in design.components})}
    problems = check(design, cells)
    verdict = "fail" if problems else "pass"
    summary = f"{design.name} placed: {len(design.rows)} rows, {len(design.components)} instances, {verdict}"
    return problems, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows, BIAS column and bias nets of placed rca8_all")
    parser.add_argument("definition", help="the placed block's DEF")
    parser.add_argument("--lef", default="build/lef/cells", help="folder of the cells' LEF")
    args = parser.parse_args(argv)
    try:
        problems, summary = run(args.definition, args.lef)
    except PlacedError as error:
        sys.exit(f"placed.py: {error}")
    for line in problems + [summary]:
        print(line)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
