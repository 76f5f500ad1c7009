# ---------------------------------------------------------------------------------------------
# datasheet.py: one-page datasheets of the cells
# ---------------------------------------------------------------------------------------------
# Every figure is read from the committed CDL, LEF and Liberty or from the kit's LEF and
# Liberty, never typed here, and the text holds no date or commit, so that a rebuild from the
# same files writes the same bytes.
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from vosum.cdl import CdlError, read_cdl
from vosum.char.arcs import CharError
from vosum.char.deck import SETTLE_V, corners as specification_corners
from vosum.char.run import SWING_NS
from vosum.views import liberty
from vosum.views.lef import write

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "build" / "datasheets"
LIMITS = "signoff/vosum.limits.toml"
SITE_LEF = "lef/vosum_site.lef"
KIT = "ihp-sg13g2"
KIT_CELLS = "libs.ref/sg13g2_stdcell"
KIT_LEF = KIT_CELLS + "/lef/sg13g2_stdcell.lef"
KIT_LIBERTY = KIT_CELLS + "/lib/sg13g2_stdcell_{corner}.lib"
KIT_COLOURS = "libs.tech/klayout/tech/sg13g2.lyp"

# A full adder mapped onto the kit's cells: S = (A ^ B) ^ CI from two XOR2, and
# CO = (A & B) | (CI & (A ^ B)) from one AND2 and one A21O.
# the full adder that Yosys maps with the kit platform's speed script (make rca8-kit)
KIT_ADDER = (("sg13g2_xnor2_1", 2), ("sg13g2_nor2_1", 2), ("sg13g2_a21oi_1", 1))
KIT_XOR = "sg13g2_xor2_1"
KIT_XOR_ARC = ("A", "X", "non_unate")    # related pin, pin, timing sense

# A cell counts as an adder by its CDL's logic ports.
ADDER_PORTS = {"A": "INPUT", "B": "INPUT", "CI": "INPUT", "S": "OUTPUT", "CO": "OUTPUT"}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
EDGES = {"rise": "rising", "fall": "falling"}
NO_LOGIC_MARKS = ("dont_touch", "dont_use", "is_tap_cell", "is_filler_cell")

PICTURE_PIXELS_PER_UM = 100   # layout picture scale: FA_CSRC_X1, the widest cell, is about 4000 px


class DatasheetError(Exception):
    pass


# Files

@dataclass(frozen=True)
class Sources:
    root: Path     # the repository
    kit: Path      # the kit's folder, $PDK_ROOT/ihp-sg13g2

    def cdl(self, name):
        return self.root / "cells" / name / f"{name}.cdl"

    def lef(self, name):
        return self.root / "cells" / name / f"{name}.lef"

    def site_lef(self):
        return self.root / SITE_LEF

    def liberty(self, corner):
        return self.root / "lib" / f"vosum_{corner}.lib"

    def kit_lef(self):
        return self.kit / KIT_LEF

    def kit_liberty(self, corner):
        return self.kit / KIT_LIBERTY.format(corner=corner)

    def colours(self):
        return self.kit / KIT_COLOURS

    def gds(self, name):
        return self.root / "build" / "gds" / f"{name}.gds"

    def shown(self, path):
        """path as the datasheet names it: from the repository, or from $PDK_ROOT."""
        path = Path(path)
        if path.is_relative_to(self.root):
            return path.relative_to(self.root).as_posix()
        if path.is_relative_to(self.kit):
            return f"$PDK_ROOT/{KIT}/{path.relative_to(self.kit).as_posix()}"
        return str(path)


def sources(root=ROOT):
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit")
    return Sources(Path(root), Path(os.environ["PDK_ROOT"]) / KIT)


def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing")
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not text")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read the number {text!r}")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# LEF

@dataclass(frozen=True)
class Pin:
    direction: str
    use: str
    abutment: bool


@dataclass(frozen=True)
class Macro:
    name: str
    lef_class: str
    width: float
    height: float
    site: str
    pins: dict     # name -> Pin, in the LEF's order


def _blocks(kind, text):
    return re.findall(rf"^[ \t]*{kind}[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S)


def _one(pattern, text, what, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{where}: expected one {what}, found {len(found)}")
    return found[0]


def read_macro(path, name):
    """One MACRO of a LEF file, with its size, site and pins."""
    text = _text(path)
    found = [body for macro, body in _blocks("MACRO", text) if macro == name]
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one MACRO {name} closed by END {name}, found {len(found)}")
    body = found[0]
    where = f"{path}: MACRO {name}"
    head = re.split(r"^[ \t]*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
    width, height = _one(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", head, "SIZE line", where)
    width, height = _number(width, f"{where} SIZE"), _number(height, f"{where} SIZE")
    if width <= 0 or height <= 0:
        raise DatasheetError(f"{where}: SIZE {width:g} BY {height:g} is not a size")
    pins = {}
    for pin, pin_body in _blocks("PIN", body):
        pin_head = re.split(r"^[ \t]*PORT\b", pin_body, maxsplit=1, flags=re.M)[0]
        direction = _one(r"^\s*DIRECTION\s+(\S+)\s*;", pin_head, f"DIRECTION of pin {pin}", where)
        use = _one(r"^\s*USE\s+(\S+)\s*;", pin_head, f"USE of pin {pin}", where)
        shape = re.findall(r"^\s*SHAPE\s+(\S+)\s*;", pin_head, re.M)
        pins[pin] = Pin(direction, use, shape == ["ABUTMENT"])
    return Macro(name, _one(r"^\s*CLASS\s+([A-Z ]+?)\s*;", head, "CLASS line", where),
                 width, height, _one(r"^\s*SITE\s+(\S+)\s*;", head, "SITE line", where), pins)


def read_site(path, name):
    """(width, height) of one SITE of a LEF file."""
    found = [body for site, body in _blocks("SITE", _text(path)) if site == name]
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one SITE {name} closed by END {name}, found {len(found)}")
    width, height = _one(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found[0], "SIZE line", f"{path}: SITE {name}")
    return _number(width, f"{path}: SITE {name}"), _number(height, f"{path}: SITE {name}")


def sites(width, site_width, where):
    count = width / site_width
    if abs(count - round(count)) > liberty.SAME * count:
        raise DatasheetError(f"{where}: width {width:g} um is not a whole number of {site_width:g} um sites")
    return round(count)


# Liberty

@dataclass(frozen=True)
class Library:
    corner: str
    path: Path
    group: object       # the parsed library
    scale: dict         # time, voltage, capacitance, leakage, energy -> SI value of one unit
    voltage: float      # nom_voltage, V
    temperature: float  # nom_temperature, C


UNIT_KEYS = {"time": "time_unit", "voltage": "voltage_unit", "capacitance": "capacitive_load_unit",
             "leakage": "leakage_power_unit"}


def read_library(path, corner):
    group = liberty.read_liberty(path)
    where = str(path)
    scale = {}
    for kind, key in UNIT_KEYS.items():
        if group.get(key) is None:
            raise DatasheetError(f"{where}: no {key}")
        scale[kind] = liberty._unit(key, group.get(key), where)
    # Liberty's internal energy unit is one load unit charged through one voltage unit squared.
    scale["energy"] = scale["capacitance"] * scale["voltage"] ** 2
    nominal = {}
    for key in ("nom_voltage", "nom_temperature"):
        if group.get(key) is None:
            raise DatasheetError(f"{where}: no {key}")
        nominal[key] = _number(group.get(key), f"{where}: {key}")
    return Library(corner, Path(path), group, scale, nominal["nom_voltage"] * scale["voltage"],
                   nominal["nom_temperature"])


def _attribute(group, key, where):
    value = group.get(key)
    if value is None or isinstance(value, list):
        raise DatasheetError(f"{where}: no {key}")
    return value


def _table(group, kind, where):
    """(index_1, index_2, rows) of the one table kind in group."""
    found = group.all(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} tables, not one")
    table = found[0]
    where = f"{where} {kind}"
    axes = []
    for key in ("index_1", "index_2"):
        value = table.get(key)
        if not isinstance(value, list) or len(value) != 1:
            raise DatasheetError(f"{where}: no {key}")
        axes.append([_number(word, f"{where} {key}") for word in value[0].replace(",", " ").split()])
    rows = table.get("values")
    if not isinstance(rows, list) or len(rows) != len(axes[0]):
        raise DatasheetError(f"{where}: not {len(axes[0])} rows of values")
    rows = [[_number(word, f"{where} values") for word in row.replace(",", " ").split()] for row in rows]
    if any(len(row) != len(axes[1]) for row in rows):
        raise DatasheetError(f"{where}: a row of values without {len(axes[1])} values")
    return axes, rows


@dataclass(frozen=True)
class Point:
    slew: float     # input transition, s
    load: float     # output load, F
    value: float    # in the table's unit
    row: int        # 1-based index on each axis
    column: int
    rows: int       # points on each axis
    columns: int


def middle(group, kind, scale, where):
    """The value of table kind at the middle point of its grid."""
    (slews, loads), rows = _table(group, kind, where)
    if len(slews) % 2 == 0 or len(loads) % 2 == 0:
        raise DatasheetError(f"{where} {kind}: a {len(slews)} x {len(loads)} grid has no middle point")
    i, j = len(slews) // 2, len(loads) // 2
    return Point(slews[i] * scale["time"], loads[j] * scale["capacitance"], rows[i][j],
                 i + 1, j + 1, len(slews), len(loads))


def same_point(a, b, where):
    for x, y, what in ((a.slew, b.slew, "input transition"), (a.load, b.load, "load")):
        if abs(x - y) > liberty.SAME * max(abs(x), abs(y)):
            raise DatasheetError(f"{where}: {what} {x:g} and {y:g} are not the same grid point")


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    edge: str           # the output's edge: rise or fall
    slew: float         # s
    load: float         # F
    delay: float        # s
    transition: float   # s
    energy: float       # J
    point: Point


def worst_arc(cell, library, where):
    """The arc with the largest cell_rise or cell_fall at the middle point; the first found of
    equal ones. None for a cell without timing."""
    scale = library.scale
    worst = None
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            arc_where = f"{where}: timing of pin {pin.names[0]} on {related}"
            for edge in EDGES:
                point = middle(timing, f"cell_{edge}", scale, arc_where)
                if worst is None or point.value > worst[0].value:
                    worst = (point, pin, timing, related, edge, arc_where)
    if worst is None:
        return None
    point, pin, timing, related, edge, arc_where = worst
    transition = middle(timing, f"{edge}_transition", scale, arc_where)
    same_point(point, transition, arc_where)
    powers = [group for group in pin.all("internal_power") if group.get("related_pin") == related]
    if len(powers) != 1:
        raise DatasheetError(f"{where}: {len(powers)} internal_power groups of pin {pin.names[0]} "
                             f"on {related}, not one")
    energy = middle(powers[0], f"{edge}_power", scale, f"{where}: internal_power of pin {pin.names[0]} on {related}")
    same_point(point, energy, arc_where)
    return Arc(related, pin.names[0], edge, point.slew, point.load, point.value * scale["time"],
               transition.value * scale["time"], energy.value * scale["energy"], point)


def leakage_states(cell, library, where):
    """[(when, W)] of the cell's leakage_power groups, in the Liberty's order."""
    out = []
    for group in cell.all("leakage_power"):
        when = _attribute(group, "when", f"{where}: leakage_power")
        out.append((when, _number(_attribute(group, "value", f"{where}: leakage_power {when}"),
                                  f"{where}: leakage_power {when}") * library.scale["leakage"]))
    return out


def largest_leakage(library):
    """(W, cell): the largest cell_leakage_power or leakage_power value of any cell of a
    library; the first found of equal ones."""
    largest = None
    for cell in library.group.all("cell"):
        where = f"{library.path}: cell {cell.names[0]}"
        values = [cell.get("cell_leakage_power")] + [group.get("value") for group in cell.all("leakage_power")]
        for value in values:
            if value is None:
                continue
            watts = _number(value, f"{where} leakage") * library.scale["leakage"]
            if largest is None or watts > largest[0]:
                largest = (watts, cell.names[0])
    if largest is None:
        raise DatasheetError(f"{library.path}: no cell with a leakage")
    return largest


def standing(watts, bound):
    """A state draws a standing current when it draws more than any state of any kit cell."""
    return watts > bound


@dataclass
class Entry:
    """One cell in the Liberty of one corner."""
    library: Library
    cell: object
    inputs: dict        # pin -> capacitance, F
    outputs: dict       # pin -> (function, max_capacitance in F)
    arc: Arc
    states: list        # [(when, W)]
    cell_leakage: float     # W
    marks: list         # the attributes of NO_LOGIC_MARKS that are true


def read_entry(library, name):
    cell = library.group.named("cell", name)
    if cell is None:
        return None
    where = f"{library.path}: cell {name}"
    inputs, outputs = {}, {}
    for pin in cell.all("pin"):
        pin_where = f"{where}: pin {pin.names[0]}"
        direction = _attribute(pin, "direction", pin_where)
        if direction == "input":
            inputs[pin.names[0]] = _number(_attribute(pin, "capacitance", pin_where),
                                           f"{pin_where} capacitance") * library.scale["capacitance"]
        elif direction == "output":
            outputs[pin.names[0]] = (_attribute(pin, "function", pin_where),
                                     _number(_attribute(pin, "max_capacitance", pin_where),
                                             f"{pin_where} max_capacitance") * library.scale["capacitance"])
        else:
            raise DatasheetError(f"{pin_where}: direction {direction!r}, not input or output")
    leakage = _number(_attribute(cell, "cell_leakage_power", where), f"{where} cell_leakage_power")
    return Entry(library, cell, inputs, outputs, worst_arc(cell, library, where),
                 leakage_states(cell, library, where), leakage * library.scale["leakage"],
                 [key for key in NO_LOGIC_MARKS if cell.get(key) == "true"])


def kit_xor(library, where):
    """({edge: Point}, cell_leakage_power in W): sg13g2_xor2_1's A to X cell_rise and cell_fall
    at the middle point, from its non_unate timing group."""
    cell = library.group.named("cell", KIT_XOR)
    if cell is None:
        raise DatasheetError(f"{where}: no cell {KIT_XOR}")
    related, out, sense = KIT_XOR_ARC
    pin = cell.named("pin", out)
    groups = [] if pin is None else [timing for timing in pin.all("timing")
                                      if timing.get("related_pin") == related and timing.get("timing_sense") == sense]
    if len(groups) != 1:
        raise DatasheetError(f"{where}: {KIT_XOR} has {len(groups)} {sense} timing groups of {out} on {related}, not one")
    arc_where = f"{where}: {KIT_XOR} timing of {out} on {related}"
    points = {edge: middle(groups[0], f"cell_{edge}", library.scale, arc_where) for edge in EDGES}
    same_point(points["rise"], points["fall"], arc_where)
    leakage = _number(_attribute(cell, "cell_leakage_power", f"{where}: {KIT_XOR}"), f"{where}: {KIT_XOR}")
    return points, leakage * library.scale["leakage"]


# Figures in words

def significant(value, digits=3):
    """value with about digits significant figures, and never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def ps(seconds):
    return significant(seconds * 1e12)


def ff(farads):
    return significant(farads * 1e15)


def fj(joules):
    return significant(joules * 1e15)


def um(value):
    return f"{round(value, 6):g}"


def grid_ps(seconds):
    """A grid point as the Liberty writes it, in ps."""
    return f"{round(seconds * 1e12, 6):g}"


def grid_ff(farads):
    return f"{round(farads * 1e15, 6):g}"


def power(watts):
    if watts == 0:
        return "0 W"
    for unit, scale in (("nW", 1e-9), ("uW", 1e-6), ("mW", 1e-3)):
        if abs(watts) < 1000 * scale:
            return f"{significant(watts / scale)} {unit}"
    return f"{significant(watts)} W"


def current(amperes):
    return f"{significant(amperes * 1e6)} uA"


def code(text):
    return "`" + text.replace("|", "\\|") + "`"


def listed(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def both(corners, figure):
    """figure at each corner, as 'X at typ and Y at slow'."""
    return listed(f"{figure(corner)} at {corner}" for corner in corners)


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(row) + " |" for row in rows]
    return out


# The datasheet

@dataclass
class Cell:
    name: str
    cdl: object
    description: str
    macro: Macro
    site: tuple          # (name, width, height)
    corners: list
    entries: dict        # corner -> Entry, or empty for a cell not in the Liberty
    kit: dict            # corner -> the kit's figures


def _description(path, name):
    found = re.search(rf"^\*\s*{re.escape(name)}\.cdl:\s*(.+?)\s*$", _text(path), re.M)
    if not found:
        raise DatasheetError(f"{path}: no banner line '* {name}.cdl: description'")
    return found.group(1)


def _check_ports(cdl, macro, lef_path):
    missing = [port for port in cdl.ports if port not in cdl.directions]
    if missing:
        raise DatasheetError(f"{cdl.path}: no PININFO direction for {', '.join(missing)}")
    if sorted(cdl.ports) != sorted(macro.pins):
        raise DatasheetError(f"{lef_path}: pins {' '.join(macro.pins)}, and {cdl.path} has ports {' '.join(cdl.ports)}")
    for port in cdl.ports:
        if macro.pins[port].direction != cdl.directions[port]:
            raise DatasheetError(f"{lef_path}: pin {port} is {macro.pins[port].direction}, and "
                                 f"{cdl.path} gives it {cdl.directions[port]}")


def _functions(entry):
    return {pin: function for pin, (function, _) in entry.outputs.items()}


def _check_entries(name, cdl, entries, paths):
    """The cell's entries of every corner, or none; pins, functions and states alike."""
    corners = list(entries)
    held = [corner for corner in corners if entries[corner] is not None]
    if not held:
        return {}
    if len(held) != len(corners):
        lacking = [str(paths[corner]) for corner in corners if entries[corner] is None]
        raise DatasheetError(f"{', '.join(lacking)}: no cell {name}, which the other corner's Liberty holds")
    first = entries[corners[0]]
    for corner in corners:
        found = entries[corner]
        for pin in list(found.inputs) + list(found.outputs):
            wanted = "INPUT" if pin in found.inputs else "OUTPUT"
            if cdl.directions.get(pin) != wanted:
                raise DatasheetError(f"{paths[corner]}: {name} has the {wanted.lower()} pin {pin}, "
                                     f"which {cdl.path} does not")
        if (list(found.inputs), _functions(found)) != (list(first.inputs), _functions(first)):
            raise DatasheetError(f"{paths[corner]}: {name}'s pins or functions differ from {paths[corners[0]]}")
        if [when for when, _ in found.states] != [when for when, _ in first.states]:
            raise DatasheetError(f"{paths[corner]}: {name}'s leakage states differ from {paths[corners[0]]}")
    return entries


def gather(name, files):
    """Everything the datasheet of cell name states, read and checked."""
    try:
        corners = list(specification_corners(files.root / LIMITS))
        cdl = read_cdl(files.cdl(name), name)
        description = _description(files.cdl(name), name)
        macro = read_macro(files.lef(name), name)
        _check_ports(cdl, macro, files.lef(name))
        site = (macro.site, *read_site(files.site_lef(), macro.site))
        sites(macro.width, site[1], f"{files.lef(name)}: MACRO {name}")
        if abs(macro.height - site[2]) > liberty.SAME * site[2]:
            raise DatasheetError(f"{files.lef(name)}: height {macro.height:g} um, and the site's is {site[2]:g} um")
        libraries = {corner: read_library(files.liberty(corner), corner) for corner in corners}
        entries = _check_entries(name, cdl, {corner: read_entry(libraries[corner], name) for corner in corners},
                                 {corner: files.liberty(corner) for corner in corners})
        kit = {}
        for corner in corners:
            library = read_library(files.kit_liberty(corner), corner)
            xor, xor_leakage = kit_xor(library, files.kit_liberty(corner))
            kit[corner] = {"library": library, "xor": xor, "xor_leakage": xor_leakage,
                           "largest": largest_leakage(library)}
            if entries and entries[corner].arc is not None:
                same_point(entries[corner].arc.point, xor["rise"],
                           f"{files.liberty(corner)} {name} and {files.kit_liberty(corner)} {KIT_XOR}")
    except (CdlError, CharError, liberty.LibertyError) as error:
        raise DatasheetError(str(error))
    return Cell(name, cdl, description, macro, site, corners, entries, kit)


def kit_adder(files):
    """(width, height, sites, site width, area) of the kit-mapped full adder from the kit's LEF."""
    path = files.kit_lef()
    width = area = 0.0
    heights, site_names = set(), set()
    for name, count in KIT_ADDER:
        macro = read_macro(path, name)
        width += count * macro.width
        area += count * macro.width * macro.height
        heights.add(macro.height)
        site_names.add(macro.site)
    if len(heights) != 1 or len(site_names) != 1:
        raise DatasheetError(f"{path}: {', '.join(name for name, _ in KIT_ADDER)} are not of one height and site")
    site_width, _ = read_site(path, site_names.pop())
    return width, heights.pop(), sites(width, site_width, f"{path}: the kit-mapped full adder"), site_width, area


def is_adder(cdl):
    return all(cdl.directions.get(port) == direction for port, direction in ADDER_PORTS.items())


def _reaches(cdl, port):
    gates = [device.name for device in cdl.devices if device.g == port]
    channels = [device.name for device in cdl.devices if port in (device.d, device.s)]
    parts = []
    if gates:
        parts.append(f"the gate{'s' if len(gates) > 1 else ''} of {listed(gates)}")
    if channels:
        parts.append(f"the channel{'s' if len(channels) > 1 else ''} of {listed(channels)}")
    return f"{port} reaches " + (" and ".join(parts) if parts else "no device")


def _libraries(cell, files):
    return listed(files.shown(files.liberty(corner)) for corner in cell.corners)


def _kit_libraries(cell, files):
    return listed(files.shown(files.kit_liberty(corner)) for corner in cell.corners)


def _intro(cell, files):
    ours = [files.shown(files.cdl(cell.name)), files.shown(files.lef(cell.name)), files.shown(files.site_lef())]
    ours += [files.shown(files.liberty(corner)) for corner in cell.corners]
    kit = [files.shown(files.kit_lef())] + [files.shown(files.kit_liberty(corner)) for corner in cell.corners]
    return [f"# {cell.name}", "",
            f"This datasheet is written by vosum/views/datasheet.py from {listed(ours)}, and from the "
            f"kit's {listed(kit)}. Its Liberty figures come from the characterisation that `make` runs "
            "on the netlists that `signoff extract` writes. `make` draws the layout into "
            f"build/datasheets/{cell.name}.png from build/gds/{cell.name}.gds, in the kit's layer colours of "
            f"{files.shown(files.colours())}; the picture is not committed.", ""]


def _function(cell, files):
    out = [f"{files.shown(files.cdl(cell.name))} describes {cell.name} in its banner line as \"{cell.description}\"."]
    libraries = _libraries(cell, files)
    if not cell.entries:
        out[0] += (f" {libraries} hold no {cell.name} yet, so this datasheet gives no function, input "
                   "capacitance, timing, leakage or load limit from them; those come with its characterisation.")
        return out
    entry = cell.entries[cell.corners[0]]
    if not entry.outputs:
        marks = f" and mark it {listed(entry.marks)}" if entry.marks else ""
        out[0] += f" {libraries} give it no pin{marks}."
        return out
    out += ["", f"The next table gives the function of each output as {libraries} state it.", ""]
    out += table(("output", "function"), [(pin, code(function)) for pin, (function, _) in entry.outputs.items()])
    return out


def _ports(cell, files):
    header = ["port", f"direction ({files.shown(files.cdl(cell.name))})", f"use ({files.shown(files.lef(cell.name))})"]
    logic = bool(cell.entries) and bool(cell.entries[cell.corners[0]].inputs)
    if logic:
        header += [f"capacitance at {corner} (fF)" for corner in cell.corners]
    rows = []
    for port in cell.cdl.ports:
        pin = cell.macro.pins[port]
        row = [port, cell.cdl.directions[port].lower(), pin.use.lower() + (", joined by abutment" if pin.abutment else "")]
        if logic:
            for corner in cell.corners:
                inputs = cell.entries[corner].inputs
                row.append(ff(inputs[port]) if port in inputs else
                           "no Liberty pin" if cell.cdl.directions[port] == "INPUT" else "")
        rows.append(row)
    intro = "The next table gives the ports in the CDL's order, with the direction of the CDL's PININFO and the use of the LEF"
    if logic:
        intro += ", and for an input its capacitance from the Liberty of each corner"
    out = [intro + ".", ""] + table(header, rows)
    tracks = [port for port in cell.cdl.ports
              if cell.macro.pins[port].abutment and cell.macro.pins[port].use == "SIGNAL"]
    if tracks:
        out += ["", "In the CDL, " + " ".join(_reaches(cell.cdl, port) + "." for port in tracks)]
        biased = [port for port in tracks if cell.cdl.directions[port] == "INPUT"
                  and any(device.g == port for device in cell.cdl.devices)]
        if biased:
            out[-1] += f" {listed(tracks)} come from the row's BIAS."
            if cell.entries:
                out[-1] += (" The Liberty figures were taken with an extracted BIAS that draws from a copy "
                            "of VDD, so BIAS's current is in neither this cell's leakage nor its energy.")
    passing = [port for port in cell.cdl.ports if cell.cdl.directions[port] == "INPUT"
               and any(port in (device.d, device.s) for device in cell.cdl.devices)]
    if passing and logic:
        out += ["", f"In the CDL, {listed(passing)} also reach the channels of pass devices. Their "
                    "capacitance is the charge that an ideal source gives from the start of its ramp to "
                    "the end of the characterisation window, which includes charge passed on "
                    "through those channels, and a real driver's strength sets the "
                    "delay of their arcs, which the block's ripple bench measures."]
    return out


def _devices(cell, files):
    cdl = files.shown(files.cdl(cell.name))
    if not cell.cdl.devices:
        return [f"{cdl} holds no device."]
    rows = []
    for model in MODELS:
        devices = [device for device in cell.cdl.devices if device.model == model]
        rows.append((model, str(len(devices)), str(sum(device.nf for device in devices))))
    rows.append(("all", str(len(cell.cdl.devices)), str(sum(device.nf for device in cell.cdl.devices))))
    return ([f"The next table counts the devices of {cdl} by model; a device drawn in several fingers "
             "(ng) counts once, and the last column gives the fingers.", ""]
            + table(("model", "devices", "fingers"), rows))


def _size(cell, files):
    lef = files.shown(files.lef(cell.name))
    name, width, height = cell.site
    return ([f"The next table gives the size from the SIZE line of {lef}, in sites of {name} "
             f"({um(width)} x {um(height)} um, {files.shown(files.site_lef())}).", ""]
            + table(("width (um)", "height (um)", "sites", "area (um2)"),
                    [(um(cell.macro.width), um(cell.macro.height), str(sites(cell.macro.width, width, lef)),
                      um(cell.macro.width * cell.macro.height))]))


def _worst(cell, files):
    arcs = [cell.entries[corner].arc for corner in cell.corners]
    point = arcs[0].point
    rows = [("arc", *(f"{arc.related} to {arc.pin}" for arc in arcs)),
            ("output edge", *(f"{arc.pin} {EDGES[arc.edge]} (cell_{arc.edge})" for arc in arcs)),
            ("input transition (ps)", *(grid_ps(arc.slew) for arc in arcs)),
            ("load (fF)", *(grid_ff(arc.load) for arc in arcs)),
            ("delay (ps)", *(ps(arc.delay) for arc in arcs)),
            ("output transition (ps)", *(ps(arc.transition) for arc in arcs)),
            ("internal energy (fJ)", *(fj(arc.energy) for arc in arcs))]
    return ([f"The worst arc of each corner is the one with the largest cell_rise or cell_fall of "
             f"{_libraries(cell, files)} at the middle point of the {point.rows} x {point.columns} grid, point "
             f"{point.row} of {point.rows} on both axes. The next table gives its delay, its output "
             "transition and its internal energy, the rise_power or fall_power of its internal_power group.", ""]
            + table(("figure", *cell.corners), rows))


def _leakage(cell, files):
    entries = cell.entries
    bound = {corner: cell.kit[corner]["largest"] for corner in cell.corners}
    bound_sentence = ("A figure counts as a standing current when it is more than the largest leakage of any "
                      "cell or state in the kit's Liberty at the same corner, which is "
                      + both(cell.corners, lambda corner: f"{power(bound[corner][0])} ({bound[corner][1]})") + ".")
    cell_leakage = both(cell.corners, lambda corner: power(entries[corner].cell_leakage))
    if not entries[cell.corners[0]].states:
        out = [f"{_libraries(cell, files)} give {cell.name} a cell_leakage_power of {cell_leakage}."]
        held = [corner for corner in cell.corners if standing(entries[corner].cell_leakage, bound[corner][0])]
        if held:
            drawn = both(held, lambda corner: current(entries[corner].cell_leakage / entries[corner].library.voltage))
            out[0] += (f" This is the standing power of a current that {cell.name} draws from VDD, {drawn} "
                       f"(the power over the Liberty's nom_voltage), not leakage. {bound_sentence}")
        return out
    rows = []
    for index, (when, _) in enumerate(entries[cell.corners[0]].states):
        row = [code(when)]
        for corner in cell.corners:
            watts = entries[corner].states[index][1]
            row.append(power(watts) + (", standing current" if standing(watts, bound[corner][0]) else ""))
        rows.append(row)
    out = [f"The next table gives the leakage_power of each input state from {_libraries(cell, files)}. "
           f"The cell's cell_leakage_power is {cell_leakage}.", ""]
    out += table(("state", *cell.corners), rows)
    held = {corner: [watts for _, watts in entries[corner].states if standing(watts, bound[corner][0])]
            for corner in cell.corners}
    xor = (f"The kit's {KIT_XOR} has a cell_leakage_power of "
           f"{both(cell.corners, lambda corner: power(cell.kit[corner]['xor_leakage']))} in {_kit_libraries(cell, files)}.")

    def drawn(corner):
        amperes = [watts / entries[corner].library.voltage for watts in held[corner]]
        low, high = current(min(amperes)), current(max(amperes))
        return low if low == high else f"{low} to {high}"

    out.append("")
    if any(held.values()):
        out.append(f"In the states marked as a standing current, {cell.name} draws a steady current from "
                   f"VDD, {both([corner for corner in cell.corners if held[corner]], drawn)} (the power over "
                   f"the Liberty's nom_voltage), and this is not leakage. {bound_sentence} {xor}")
    else:
        out.append(f"No state draws a standing current. {bound_sentence} {xor}")
    return out


def smallest_load(entry, where):
    """The first load of the grid of the cell's timing tables."""
    for pin in entry.cell.all("pin"):
        for timing in pin.all("timing"):
            (_, loads), _ = _table(timing, "cell_rise", where)
            return loads[0] * entry.library.scale["capacitance"]
    raise DatasheetError(f"{where}: no timing table")


def _loads(cell, files):
    rows = [(pin, *(ff(cell.entries[corner].outputs[pin][1]) for corner in cell.corners))
            for pin in cell.entries[cell.corners[0]].outputs]
    out = ([f"The next table gives the max_capacitance of each output from {_libraries(cell, files)}.", ""]
           + table(("output", *(f"{corner} (fF)" for corner in cell.corners)), rows))
    out += ["", f"Each max_capacitance is the largest load of the grid at which every characterised "
                f"edge of the output, driven by the grid's fastest input transition, comes within "
                f"{SETTLE_V * 1000:.0f} mV of its rail {SWING_NS:g} ns after the input starts, as the "
                f"full-swing rows ask. Above it the delay tables still give the 50 % crossing, but the "
                f"output has not finished its restore when those rows read it."]
    for corner in cell.corners:
        entry = cell.entries[corner]
        least = smallest_load(entry, f"{files.liberty(corner)}: cell {cell.name}")
        short = [pin for pin, (_, load) in entry.outputs.items() if abs(load - least) <= liberty.SAME * least]
        if short:
            out[-1] += (f" At {corner}, {listed(short)} {'meets' if len(short) == 1 else 'meet'} this only "
                        f"at the grid's smallest load, {ff(least)} fF: at every larger load the restore "
                        f"has not finished {SWING_NS:g} ns after the input.")
    return out


def _kit(cell, files):
    width, height, count, site_width, area = kit_adder(files)
    mapped = listed(f"{'two' if number == 2 else 'one'} {name}" for name, number in KIT_ADDER)
    ours = cell.macro.width * cell.macro.height
    our_sites = sites(cell.macro.width, cell.site[1], files.shown(files.lef(cell.name)))
    out = [f"A full adder mapped onto the kit's cells takes {mapped}. The next table sets {cell.name} "
           f"beside it, with the kit's sizes from the SIZE lines of {files.shown(files.kit_lef())}, summed.", ""]
    out += table(("figure", cell.name, "kit-mapped full adder"),
                 [("width (um)", um(cell.macro.width), um(width)),
                  ("height (um)", um(cell.macro.height), um(height)),
                  ("sites", f"{our_sites} of {um(cell.site[1])} um", f"{count} of {um(site_width)} um"),
                  ("area (um2)", um(ours), um(area))])
    out += ["", f"{cell.name} takes {significant(ours / area)} times the area of the kit-mapped full adder."]
    points = {corner: cell.kit[corner]["xor"] for corner in cell.corners}
    first = points[cell.corners[0]]["rise"]
    related, pin, sense = KIT_XOR_ARC
    rows = []
    if cell.entries:
        rows.append((f"{cell.name}, worst arc (ps)", *(ps(cell.entries[corner].arc.delay) for corner in cell.corners)))
    for edge in EDGES:
        rows.append((f"{KIT_XOR}, {related} to {pin}, cell_{edge} (ps)",
                     *(ps(points[corner][edge].value * cell.kit[corner]["library"].scale["time"])
                       for corner in cell.corners)))
    beside = f", beside {cell.name}'s worst arc" if cell.entries else ""
    out += ["", f"The next table gives {KIT_XOR}'s {related} to {pin} delay from its {sense} timing group "
            f"in {_kit_libraries(cell, files)}, at the middle point of the grid (input transition "
            f"{grid_ps(first.slew)} ps, load {grid_ff(first.load)} fF){beside}.", ""]
    out += table(("figure", *cell.corners), rows)
    return out


def text(name, files):
    """The datasheet of cell name, in Markdown."""
    cell = gather(name, files)
    sections = [("Function", _function(cell, files)), ("Ports", _ports(cell, files)),
                ("Devices", _devices(cell, files)), ("Size", _size(cell, files))]
    if cell.entries:
        entry = cell.entries[cell.corners[0]]
        if entry.arc is not None:
            sections.append(("Worst arc", _worst(cell, files)))
        sections.append(("Leakage" if entry.states else "Power", _leakage(cell, files)))
        if entry.outputs:
            sections.append(("Output load", _loads(cell, files)))
    if is_adder(cell.cdl):
        sections.append(("The kit beside it", _kit(cell, files)))
    out = _intro(cell, files)
    for number, (title, lines) in enumerate(sections, 1):
        out += [f"## {number}. {title}", ""] + lines + [""]
    return "\n".join(out).rstrip("\n") + "\n"


# The layout picture

def picture(name, files, path):
    """build/gds/NAME.gds drawn into a PNG at path, in the kit's layer colours."""
    import klayout.lay as lay
    gds, colours = files.gds(name), files.colours()
    if not gds.is_file():
        raise DatasheetError(f"{gds}: layout missing; run make {name}")
    if not colours.is_file():
        raise DatasheetError(f"{colours}: the kit's layer colours missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: nothing drawn")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    unfinished = path.with_name(path.name + ".tmp.png")
    view.save_image(str(unfinished), math.ceil(box.width() * PICTURE_PIXELS_PER_UM),
                    math.ceil(box.height() * PICTURE_PIXELS_PER_UM))
    os.replace(unfinished, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.views.datasheet",
                                     description="Write the datasheet NAME.md and the layout picture NAME.png of cells.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    parser.add_argument("--out", default=str(OUT.relative_to(ROOT)), metavar="FOLDER")
    args = parser.parse_args(argv)
    try:
        files = sources()
        texts = {name: text(name, files) for name in args.names}
        for name, sheet in texts.items():
            write(Path(args.out) / f"{name}.md", sheet)
            picture(name, files, Path(args.out) / f"{name}.png")
            print(Path(args.out) / f"{name}.md")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
