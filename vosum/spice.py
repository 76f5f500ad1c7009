# ---------------------------------------------------------------------------------------------
# spice.py: CDL to an ngspice deck
# ---------------------------------------------------------------------------------------------
# The kit's MOS models are subcircuits, so an M line becomes an X line.
import re
from pathlib import Path

from vosum.cdl import read_cdl


def subckt(path, name):
    """The .SUBCKT NAME of a CDL file, as ngspice reads it; read_cdl checks it first."""
    read_cdl(path, name)
    out, inside = [], False
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt") and s.split()[1] == name:
            inside = True
        if not inside or not s or s.startswith("*"):
            continue
        if s[0] in "Mm":
            s = "X" + s
            s = re.sub(r"\s+m=1\b", "", s)
            s = re.sub(r"\s+ng=1\b", "", s)
        out.append(s)
        if low.startswith(".ends"):
            break
    return "\n".join(out)
