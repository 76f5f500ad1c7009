# ---------------------------------------------------------------------------------------------
# spice.py: CDL to an ngspice deck
# ---------------------------------------------------------------------------------------------
# The kit's MOS models are subcircuits, so an M line becomes an X line.
import os
import re
import subprocess
from pathlib import Path

from vosum.cdl import read_cdl
from vosum.rules import pdk_root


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


def run_batch(folder, text, limit_s):
    """ngspice -b on the deck text in its own folder with the kit's .spiceinit, one thread;
    returns (exit code, output). A run past limit_s has hung: subprocess.TimeoutExpired."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                       timeout=limit_s, env=env)
    return r.returncode, r.stdout + r.stderr
