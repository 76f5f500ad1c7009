# ---------------------------------------------------------------------------------------------
# liberty.py: Liberty views of the characterised cells
# ---------------------------------------------------------------------------------------------
# The grid, units, thresholds and conditions of a corner are those of the kit's own Liberty of
# that corner, read from $PDK_ROOT; none of them is typed here.
import argparse
import functools
import json
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vosum.views.lef import write

ROOT = Path(__file__).resolve().parent.parent.parent
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
LEF_FOLDER = ROOT / "build" / "lef" / "cells"

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit", "capacitive_load_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
CONDITIONS = ("process", "temperature", "voltage")

# Liberty's own names for the two axes of a delay table and of an energy table
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
ENERGY_AXES = ("input_transition_time", "total_output_net_capacitance")

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASES = {"time_unit": "s", "voltage_unit": "v", "current_unit": "a", "pulling_resistance_unit": "ohm",
         "leakage_power_unit": "w", "capacitive_load_unit": "f"}

# Two numbers closer than this share of the larger are one grid point: the kit's index values
# pass through a float product into SI and back.
SAME = 1e-9

SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")
TABLES = {"delay": "cell_{}", "transition": "{}_transition"}
RUN_FIELDS = ("command", "commit", "date", "cores", "transients", "seconds")

# Cells without logic, by their LEF class: FILL as the kit's fill cells, TAP with is_tap_cell as
# the kit's sg13g2_io Liberty writes it, and BIAS, which a synthesis tool must neither use nor
# remove, with dont_use and dont_touch as the kit's decap and antenna cells.
SPACER = {"cell_footprint": '"fill"', "dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"}
WELLTAP = {"cell_footprint": '"tap"', "dont_touch": "true", "dont_use": "true", "is_tap_cell": "true"}
NO_LOGIC = {"CORE SPACER": SPACER, "CORE WELLTAP": WELLTAP,
            "CORE": {"dont_touch": "true", "dont_use": "true"}}


class LibertyError(Exception):
    pass


# Liberty text, read

@dataclass
class Group:
    kind: str
    names: list
    attributes: list = field(default_factory=list)   # (key, text) or (key, [texts])
    groups: list = field(default_factory=list)

    def get(self, key, default=None):
        for k, value in self.attributes:
            if k == key:
                return value
        return default

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def named(self, kind, name):
        found = [g for g in self.groups if g.kind == kind and g.names[:1] == [name]]
        return found[0] if found else None


TOKEN = re.compile(r'(\s+|\\[ \t]*\r?\n|/\*.*?\*/)|"([^"]*)"|([{}():;,])|([^\s{}():;,"\\]+)|(.)', re.S)


def _tokens(text, where):
    out = []
    for m in TOKEN.finditer(text):
        if m.group(1):
            continue
        if m.group(5) is not None:
            line = text.count("\n", 0, m.start()) + 1
            raise LibertyError(f"{where}:{line}: cannot read {text[m.start():m.start() + 20]!r}")
        if m.group(2) is not None:
            out.append(("string", m.group(2), m.start()))
        elif m.group(3):
            out.append((m.group(3), m.group(3), m.start()))
        else:
            out.append(("word", m.group(4), m.start()))
    return out


def parse(text, where="<text>"):
    """The one top-level group of Liberty text."""
    tokens = _tokens(text, where)
    at = 0

    def fail(message):
        pos = tokens[at][2] if at < len(tokens) else len(text)
        raise LibertyError(f"{where}:{text.count(chr(10), 0, pos) + 1}: {message}")

    def take(*kinds):
        nonlocal at
        if at >= len(tokens) or tokens[at][0] not in kinds:
            fail(f"expected {' or '.join(kinds)}")
        at += 1
        return tokens[at - 1]

    def peek():
        return tokens[at][0] if at < len(tokens) else None

    def body(group, top=False):
        nonlocal at
        while peek() != "}" or top:
            if peek() is None:
                if top:
                    return
                fail(f"group {group.kind} ({', '.join(group.names)}) is not closed")
            key = take("word")[1]
            if peek() == ":":
                take(":")
                group.attributes.append((key, take("word", "string")[1]))
                if peek() == ";":
                    take(";")
                continue
            take("(")
            args = []
            while peek() != ")":
                args.append(take("word", "string")[1])
                if peek() == ",":
                    take(",")
            take(")")
            if peek() == "{":
                take("{")
                child = Group(key, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                group.attributes.append((key, args))
                if peek() == ";":
                    take(";")

    root = Group("", [])
    body(root, top=True)
    if len(root.groups) != 1 or root.attributes:
        raise LibertyError(f"{where}: expected one top-level group")
    return root.groups[0]


@functools.lru_cache(maxsize=8)
def _read_cached(path, stamp):
    return parse(Path(path).read_text(), str(path))


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file missing")
    return _read_cached(str(path), path.stat().st_mtime_ns)


def numbers(text, where):
    try:
        return [float(v) for v in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: cannot read the numbers {text!r}")


# The kit's facts of a corner

@dataclass(frozen=True)
class Kit:
    corner: str
    path: Path
    library: str
    units: dict         # attribute -> its value as the kit writes it
    scale: dict         # time, voltage, capacitance, leakage, energy -> SI value of one Liberty unit
    thresholds: dict    # attribute -> percent
    nominal: dict       # nom_process, nom_temperature, nom_voltage
    conditions: dict    # process, temperature, voltage of the default operating conditions
    delay_template: Group
    energy_template: Group
    slews: tuple        # index_1, in the Liberty's time unit
    loads: tuple        # index_2, in the Liberty's capacitance unit


def _unit(key, value, where):
    text = "".join(value) if isinstance(value, list) else value
    base = BASES[key]
    m = re.fullmatch(rf"([0-9.]+)\s*([a-zA-Z]?){base}", text.strip(), re.I)
    if not m or m.group(2) not in PREFIXES:
        raise LibertyError(f"{where}: cannot read {key} {value!r}")
    return float(m.group(1)) * PREFIXES[m.group(2)]


def _template(library, kind, axes, where):
    found = [g for g in library.all(kind)
             if (g.get("variable_1"), g.get("variable_2")) == axes and g.get("index_1") and g.get("index_2")]
    if len(found) != 1:
        raise LibertyError(f"{where}: expected one {kind} over {axes[0]} and {axes[1]}, found {len(found)}")
    return found[0]


def kit_path(corner):
    if not os.environ.get("PDK_ROOT"):
        raise LibertyError("PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit")
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=corner)


def kit(corner):
    """The kit's grid, units, thresholds and conditions at corner."""
    path = kit_path(corner)
    if not path.is_file():
        raise LibertyError(f"corner {corner}: the kit has no Liberty {path}")
    library = read_liberty(path)
    where = str(path)
    missing = [k for k in UNITS + THRESHOLDS + NOMINAL + ("default_operating_conditions",) if library.get(k) is None]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)}")
    units = {k: library.get(k) for k in UNITS}
    scale = {"time": _unit("time_unit", units["time_unit"], where),
             "voltage": _unit("voltage_unit", units["voltage_unit"], where),
             "capacitance": _unit("capacitive_load_unit", units["capacitive_load_unit"], where),
             "leakage": _unit("leakage_power_unit", units["leakage_power_unit"], where)}
    # Liberty's internal energy unit is one load unit charged through one voltage unit squared.
    scale["energy"] = scale["capacitance"] * scale["voltage"] ** 2
    conditions = library.named("operating_conditions", library.get("default_operating_conditions"))
    if conditions is None or any(conditions.get(k) is None for k in CONDITIONS):
        raise LibertyError(f"{where}: no operating_conditions {library.get('default_operating_conditions')} "
                           "with process, temperature and voltage")
    delay = _template(library, "lu_table_template", DELAY_AXES, where)
    energy = _template(library, "power_lut_template", ENERGY_AXES, where)
    slews = numbers(delay.get("index_1")[0], f"{where}: {delay.names[0]} index_1")
    loads = numbers(delay.get("index_2")[0], f"{where}: {delay.names[0]} index_2")
    if (numbers(energy.get("index_1")[0], where), numbers(energy.get("index_2")[0], where)) != (slews, loads):
        raise LibertyError(f"{where}: {energy.names[0]} and {delay.names[0]} have different indices")
    for axis in (slews, loads):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
            raise LibertyError(f"{where}: {delay.names[0]} has an index that does not rise from above zero: {axis}")
    return Kit(corner, path, library.names[0], units, scale,
               {k: float(library.get(k)) for k in THRESHOLDS},
               {k: float(library.get(k)) for k in NOMINAL},
               {k: float(conditions.get(k)) for k in CONDITIONS},
               delay, energy, tuple(slews), tuple(loads))


def grid(corner):
    """(input transitions in s, output loads in F): the kit's 7 x 7 table grid at corner."""
    k = kit(corner)
    return ([v * k.scale["time"] for v in k.slews], [v * k.scale["capacitance"] for v in k.loads])


def _inside(value, axis):
    return axis[0] * (1 - SAME) <= value <= axis[-1] * (1 + SAME)


def check_point(k, slew, load, where):
    """Refuses a table point (s, F) outside the kit's index range."""
    for value, axis, name, scale, unit in ((slew, k.slews, "input transition", k.scale["time"], "ns"),
                                           (load, k.loads, "output load", k.scale["capacitance"], "pF")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibertyError(f"{where}: the {name} {value!r} is not a number")
        if not _inside(value / scale, axis):
            raise LibertyError(f"{where}: the {name} {value / scale:.6g} is outside the kit's index, "
                               f"{axis[0]:g} to {axis[-1]:g} (Liberty units)")


# Characterisation results, checked

def _number(value, where, positive=False, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not finite")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value!r} is not above zero")
    if least is not None and value < least:
        raise LibertyError(f"{where}: {value!r} is below {least}")
    return float(value)


def _field(record, key, where, kind):
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: not a JSON object")
    if key not in record:
        raise LibertyError(f"{where}: no {key}")
    if isinstance(record[key], bool) or not isinstance(record[key], kind):
        names = " or ".join(t.__name__ for t in (kind if isinstance(kind, tuple) else (kind,)))
        raise LibertyError(f"{where}: {key} is not a {names}")
    return record[key]


def _axis(record, key, k, where):
    values = _field(record, key, where, list)
    if len(values) != len(k.slews if key == "slews" else k.loads):
        raise LibertyError(f"{where}: {key} has {len(values)} values, the kit's template {len(k.slews)}")
    values = [_number(v, f"{where}: {key}[{i}]", positive=True) for i, v in enumerate(values)]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {key} do not rise")
    for v in values:
        if key == "slews":
            check_point(k, v, k.loads[0] * k.scale["capacitance"], f"{where}: {key}")
        else:
            check_point(k, k.slews[0] * k.scale["time"], v, f"{where}: {key}")
    return values


def _table(values, rows, columns, where, positive):
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: {len(values) if isinstance(values, list) else 'no'} rows, not {rows}")
    for i, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{where}: row {i + 1} has {len(row) if isinstance(row, list) else 'no'} "
                               f"values, not {columns}")
        for j, v in enumerate(row):
            _number(v, f"{where}: row {i + 1}, value {j + 1}", positive=positive)
    return values


NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _names_in(expression, pins, where):
    stray = sorted(set(NAME.findall(expression)) - set(pins))
    if stray or not expression.strip():
        raise LibertyError(f"{where}: {expression!r} names {stray or 'nothing'}, not pins of the cell")


def check_record(record, k, where):
    """A characteriser's JSON of one cell, refused with a message naming cell, arc and table."""
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: not a JSON object")
    cell = _field(record, "cell", where, str)
    where = f"{where}: {cell}"
    if _field(record, "corner", where, str) != k.corner:
        raise LibertyError(f"{where}: corner {record['corner']}, not {k.corner}")
    for key, stated in (("vdd", k.nominal["nom_voltage"] * k.scale["voltage"]),
                        ("temp", k.nominal["nom_temperature"])):
        if abs(_number(_field(record, key, where, (int, float)), f"{where}: {key}") - stated) > 1e-6:
            raise LibertyError(f"{where}: {key} {record[key]}, and the kit's {k.corner} has {stated:g}")
    _field(record, "process", where, str)
    run = _field(record, "run", where, dict)
    for key in RUN_FIELDS:
        value = _field(run, key, f"{where}: run", (str, int, float))
        if "*/" in str(value) or "\n" in str(value):
            raise LibertyError(f"{where}: run {key} {value!r} cannot stand in a comment")
    _number(_field(record, "cell_leakage", where, (int, float)), f"{where}: cell_leakage", least=0)
    pins = _field(record, "pins", where, list)
    arcs = _field(record, "arcs", where, list)
    leakage = _field(record, "leakage", where, list)
    if not pins:
        if arcs or leakage:
            raise LibertyError(f"{where}: arcs or leakage states, and no pins")
        return record
    slews, loads = _axis(record, "slews", k, where), _axis(record, "loads", k, where)
    names = {}
    for pin in pins:
        name = _field(pin, "name", f"{where}: pin", str)
        direction = _field(pin, "direction", f"{where}: pin {name}", str)
        if name in names or not NAME.fullmatch(name):
            raise LibertyError(f"{where}: pin name {name!r} repeated or unreadable")
        names[name] = direction
        if direction == "input":
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                _number(_field(pin, key, f"{where}: pin {name}", (int, float)), f"{where}: pin {name} {key}", positive=True)
        elif direction == "output":
            _field(pin, "function", f"{where}: pin {name}", str)
            _number(_field(pin, "max_capacitance", f"{where}: pin {name}", (int, float)),
                    f"{where}: pin {name} max_capacitance", positive=True)
        else:
            raise LibertyError(f"{where}: pin {name} has direction {direction!r}, not input or output")
    inputs = [n for n, d in names.items() if d == "input"]
    for pin in pins:
        if pin["direction"] == "output":
            _names_in(pin["function"], inputs, f"{where}: function of {pin['name']}")
    seen = set()
    for arc in arcs:
        related = _field(arc, "related_pin", f"{where}: arc", str)
        out = _field(arc, "pin", f"{where}: arc", str)
        arc_where = f"{where}: arc {related} to {out}"
        if names.get(related) != "input" or names.get(out) != "output":
            raise LibertyError(f"{arc_where}: needs an input and an output of the cell")
        if (related, out) in seen:
            raise LibertyError(f"{arc_where}: stated twice")
        seen.add((related, out))
        if _field(arc, "sense", arc_where, str) not in SENSES:
            raise LibertyError(f"{arc_where}: sense {arc['sense']!r} is not one of {', '.join(SENSES)}")
        for edge in EDGES:
            tables = _field(arc, edge, arc_where, dict)
            _field(tables, "state", f"{arc_where} {edge}", str)
            for table in ("delay", "transition", "energy"):
                _table(_field(tables, table, f"{arc_where} {edge}", list), len(slews), len(loads),
                       f"{arc_where}, {edge} {table}", positive=table == "transition")
    bare = [n for n, d in names.items() if d == "output" and not any(out == n for _, out in seen)]
    if bare:
        raise LibertyError(f"{where}: outputs {', '.join(bare)} have no arc")
    for i, state in enumerate(leakage):
        when = _field(state, "when", f"{where}: leakage state {i + 1}", str)
        _names_in(when, list(names), f"{where}: leakage state {when!r}")
        _number(_field(state, "power", f"{where}: leakage state {when!r}", (int, float)),
                f"{where}: leakage state {when!r} power", least=0)
    return record


# Liberty text, written

def _f(value):
    return f"{value:.6g}"


def _index(values, scale):
    return '"' + ", ".join(_f(v / scale) for v in values) + '"'


def _lef_cell(name, folder):
    """(area in um2, LEF class) from the SIZE and CLASS of build/lef/cells/NAME.lef."""
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"{name}: LEF {path} missing; run make {name}")
    text = path.read_text()
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    kind = re.findall(r"^\s*CLASS\s+([A-Z ]+?)\s*;", text, re.M)
    if len(size) != 1 or len(kind) != 1:
        raise LibertyError(f"{path}: expected one SIZE and one CLASS line, found {len(size)} and {len(kind)}")
    try:
        width, height = float(size[0][0]), float(size[0][1])
    except ValueError:
        raise LibertyError(f"{path}: cannot read SIZE {size[0]}")
    return round(width * height, 6), kind[0]


def _values(rows, scale, indent):
    lines = [f'{indent}  "' + ", ".join(_f(v / scale) for v in row) + '"' for row in rows]
    return f"{indent}values ( \\\n" + ", \\\n".join(lines) + f" \\\n{indent});\n"


def _lookup(kind, template, rows, record, k, scale, indent):
    return (f"{indent}{kind} ({template}) {{\n"
            f"{indent}  index_1 ({_index(record['slews'], k.scale['time'])});\n"
            f"{indent}  index_2 ({_index(record['loads'], k.scale['capacitance'])});\n"
            + _values(rows, scale, indent + "  ") + f"{indent}}}\n")


def template_names(k):
    return (f"vosum_delay_{len(k.slews)}x{len(k.loads)}", f"vosum_energy_{len(k.slews)}x{len(k.loads)}")


def cell_text(record, k, lef_folder):
    name = record["cell"]
    area, lef_class = _lef_cell(name, lef_folder)
    out = [f"  cell ({name}) {{\n", f"    area : {area:.10g};\n"]
    if not record["pins"]:
        attributes = NO_LOGIC.get(lef_class)
        if attributes is None:
            raise LibertyError(f"{name}: no logic, and its LEF class {lef_class} is none of {', '.join(NO_LOGIC)}")
        out += [f"    {key} : {value};\n" for key, value in attributes.items()]
        out.append(f"    cell_leakage_power : {_f(record['cell_leakage'] / k.scale['leakage'])};\n  }}\n")
        return "".join(out)
    if lef_class != "CORE":
        raise LibertyError(f"{name}: pins, and its LEF class is {lef_class}, not CORE")
    delay, energy = template_names(k)
    out.append(f"    cell_leakage_power : {_f(record['cell_leakage'] / k.scale['leakage'])};\n")
    for state in record["leakage"]:
        out.append(f"    leakage_power () {{\n      value : {_f(state['power'] / k.scale['leakage'])};\n"
                   f"      when : \"{state['when']}\";\n    }}\n")
    for pin in record["pins"]:
        out.append(f"    pin ({pin['name']}) {{\n      direction : {pin['direction']};\n")
        if pin["direction"] == "input":
            out += [f"      {key} : {_f(pin[key] / k.scale['capacitance'])};\n"
                    for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
            out.append("    }\n")
            continue
        out.append(f"      function : \"{pin['function']}\";\n"
                   f"      max_capacitance : {_f(pin['max_capacitance'] / k.scale['capacitance'])};\n")
        arcs = [arc for arc in record["arcs"] if arc["pin"] == pin["name"]]
        for arc in arcs:
            out.append(f"      timing () {{\n        related_pin : \"{arc['related_pin']}\";\n"
                       f"        timing_sense : {arc['sense']};\n        timing_type : combinational;\n")
            for edge in EDGES:
                out.append(f"        /* {edge}: {arc[edge]['state']} */\n")
                for table, form in TABLES.items():
                    out.append(_lookup(form.format(edge), delay, arc[edge][table], record, k,
                                       k.scale["time"], "        "))
            out.append("      }\n")
        for arc in arcs:
            out.append(f"      internal_power () {{\n        related_pin : \"{arc['related_pin']}\";\n")
            for edge in EDGES:
                out.append(_lookup(f"{edge}_power", energy, arc[edge]["energy"], record, k,
                                   k.scale["energy"], "        "))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def _template_text(kind, name, template):
    lines = [f"  {kind} ({name}) {{\n"]
    for key in ("variable_1", "variable_2"):
        lines.append(f"    {key} : {template.get(key)};\n")
    for key in ("index_1", "index_2"):
        lines.append(f"    {key} (\"{template.get(key)[0]}\");\n")
    return "".join(lines) + "  }\n"


def _attribute(key, value):
    if isinstance(value, list):
        return f"  {key} ({','.join(value)});\n"
    return f"  {key} : \"{value}\";\n" if key in UNITS else f"  {key} : {value};\n"


def header(corner, records, command):
    runs = []
    for record in records:
        run = record["run"]
        # only what every rebuild repeats: the commit, date and time of a run stay in its JSON
        runs.append(f"     {record['cell']}: {run['command']}, {run['transients']} transients\n")
    name = f"vosum_{corner}.lib"
    return ("/* " + "-" * 93 + "\n"
            f"   {name}: Liberty of the vosum cells at {corner}\n"
            "   " + "-" * 93 + "\n"
            "   Generated by vosum/views/liberty.py; do not edit. Command:\n"
            f"     {command}\n"
            "   The characterisation run of each cell:\n" + "".join(runs) + "*/\n")


def library_text(corner, records, lef_folder=LEF_FOLDER, command="", sources=None):
    """The Liberty of corner from the characteriser's records (JSON objects), checked."""
    k = kit(corner)
    sources = sources or [f"record {i + 1}" for i in range(len(records))]
    if not records:
        raise LibertyError(f"corner {corner}: no cell to write")
    cells = []
    for record, source in zip(records, sources):
        check_record(record, k, source)
        if record["cell"] in cells:
            raise LibertyError(f"{source}: {record['cell']} is given twice")
        cells.append(record["cell"])
    name = f"vosum_{corner}"
    delay, energy = template_names(k)
    out = [header(corner, records, command), f"library ({name}) {{\n", "  delay_model : table_lookup;\n"]
    out += [_attribute(key, k.units[key]) for key in UNITS]
    out += [f"  {key} : {k.thresholds[key]:g};\n" for key in THRESHOLDS]
    out += [f"  {key} : {k.nominal[key]:g};\n" for key in NOMINAL]
    out.append(f"  operating_conditions ({name}) {{\n"
               + "".join(f"    {key} : {k.conditions[key]:g};\n" for key in CONDITIONS) + "  }\n")
    out.append(f"  default_operating_conditions : {name};\n")
    out.append(_template_text("lu_table_template", delay, k.delay_template))
    out.append(_template_text("power_lut_template", energy, k.energy_template))
    out += [cell_text(record, k, lef_folder) for record in records]
    out.append("}\n")
    return "".join(out)


def load(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: missing")
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read JSON: {e}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.views.liberty",
                                     description="Write the Liberty of one corner from the characteriser's JSON files.")
    parser.add_argument("corner")
    parser.add_argument("records", nargs="+", metavar="JSON")
    parser.add_argument("--out", required=True, metavar="PATH")
    parser.add_argument("--lef", default=str(LEF_FOLDER.relative_to(ROOT)), metavar="FOLDER",
                        help="folder of the cells' LEF, for their areas (default: build/lef/cells)")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "vosum.views.liberty", *argv])
    try:
        records = [load(path) for path in args.records]
        text = library_text(args.corner, records, args.lef, command, args.records)
    except LibertyError as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 1
    write(args.out, text)
    print(f"{args.out}: {len(records)} cells at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
