# ---------------------------------------------------------------------------------------------
# cdl.py: one .SUBCKT of a CDL file, read strictly
# ---------------------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from vosum.devices import check_size, DeviceError

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PININFO = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
_UNITS = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}   # to um; a bare number is metres


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float      # total width, um
    l: float
    nf: int
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: Path = None
    directions: dict = field(default_factory=dict)   # port -> LEF direction, from *.PININFO


def _um(text, where):
    m = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not m:
        raise CdlError(f"{where}: cannot read the length {text!r}")
    return round(float(m.group(1)) * _UNITS[m.group(2)], 6)


def _lines(text):
    """Join '+' continuations; yield (line number, text)."""
    out = []
    for i, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((i, s))
    return out


def read_cdl(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: CDL file missing")
    sub = None
    for n, s in _lines(text):
        where = f"{path}:{n}"
        if sub is not None and s.upper().startswith("*.PININFO"):
            for item in s.split()[1:]:
                port, _, kind = item.partition(":")
                if kind not in PININFO:
                    raise CdlError(f"{where}: cannot read PININFO {item!r}")
                sub.directions[port] = PININFO[kind]
            continue
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            if len(parts) >= 2 and parts[1] == name:
                sub = Subckt(name, parts[2:], path=path)
            continue
        if low.startswith(".ends"):
            if sub is not None:
                _check(sub)
                return sub
            continue
        if sub is None:
            continue
        if s[0] in "Mm":
            sub.devices.append(_mos(s, n, where))
        else:
            raise CdlError(f"{where}: only MOS devices are read in {name}, not {s.split()[0]!r}")
    if sub is None:
        raise CdlError(f"{path}: no .SUBCKT {name}")
    raise CdlError(f"{path}: .SUBCKT {name} has no .ENDS")


def _mos(s, n, where):
    parts = s.split()
    if len(parts) < 6:
        raise CdlError(f"{where}: a MOS needs D G S B and a model: {s!r}")
    name, d, g, src, b, model = parts[:6]
    if model not in MOS_MODELS:
        raise CdlError(f"{where}: {name} has model {model!r}, not one of {sorted(MOS_MODELS)}")
    params = {}
    for p in parts[6:]:
        if "=" not in p:
            raise CdlError(f"{where}: cannot read parameter {p!r}")
        k, v = p.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise CdlError(f"{where}: {name} has no {k}")
    w, l = _um(params["w"], where), _um(params["l"], where)
    ng = params.get("ng", params.get("nf", "1"))
    if not ng.isdigit() or int(ng) < 1:
        raise CdlError(f"{where}: {name} has ng={ng!r}; fingers are a whole number >= 1")
    nf = int(ng)
    if params.get("m", "1") not in ("1",):
        raise CdlError(f"{where}: {name}: m other than 1 is not drawn; use ng")
    kind = "nmos" if model.endswith("nmos") else "pmos"
    try:
        check_size(kind, round(w / nf, 6), l)
    except DeviceError as e:
        raise CdlError(f"{where}: {e}")
    return Device(name, d, g, src, b, model, w, l, nf, n)


def _check(sub):
    names = [d.name for d in sub.devices]
    dup = {x for x in names if names.count(x) > 1}
    if dup:
        raise CdlError(f"{sub.path}: {sub.name} repeats device names {sorted(dup)}")
    if len(set(sub.ports)) != len(sub.ports):
        raise CdlError(f"{sub.path}: {sub.name} repeats a port")
    stray = sorted(set(sub.directions) - set(sub.ports))
    if stray:
        raise CdlError(f"{sub.path}: {sub.name} has PININFO for {stray}, which are not its ports")
