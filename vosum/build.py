# ---------------------------------------------------------------------------------------------
# build.py: GDS and LEF of cells from their sources
# ---------------------------------------------------------------------------------------------
import argparse
import hashlib
import pickle
import sys
from pathlib import Path

from vosum import gridroute
from vosum.cdl import read_cdl
from vosum.cell import ROOT, build
from vosum.drawing import recording_off_grid
from vosum.views import lef


class BuildError(Exception):
    pass


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.build",
                                     description="Build cells from their generators and CDL into build/.")
    parser.add_argument("names", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    # views go into build/ only; `make views` copies them to their committed places
    for name in args.names:
        cell, off_grid = recorded_build(name)
        line = rounds_line(cell)
        if line:
            print(line)
        sub = read_cdl(ROOT / "cells" / name / f"{name}.cdl", name)
        cell.write_gds(ROOT / "build" / "gds" / f"{name}.gds")
        save(cell, off_grid)
        lef.write(ROOT / "build" / "lef" / "cells" / f"{name}.lef", lef.cell_lef(cell, sub.ports, sub.directions))
    lef.write(ROOT / "build" / "lef" / "vosum_site.lef", lef.site_lef())
    return 0


def recorded_build(name, root=ROOT):
    """Cell name built from its sources, and the rectangles its generator asked for off the
    drawing grid, before Rect.of snapped them."""
    with recording_off_grid() as off_grid:
        cell = build(name, root)
    return cell, list(off_grid)


def rounds_line(cell):
    """A grid-routed cell's negotiation rounds against the router's bound, or None for a
    cell the grid router did not wire; a cell routed past the bound fails."""
    channel = getattr(cell, "channel", None)
    if not isinstance(channel, gridroute.Routed):
        return None
    if channel.rounds > gridroute.ROUNDS:
        raise BuildError(f"{cell.name}: routed in {channel.rounds} rounds, past the bound of {gridroute.ROUNDS}")
    return f"{cell.name}: routed in {channel.rounds} of at most {gridroute.ROUNDS} rounds"


# Characterisation and the Liberty, Verilog and datasheet writers read a built cell but never
# draw one.
NOT_LAYOUT = ("vosum/char/", "vosum/views/liberty.py", "vosum/views/verilog.py", "vosum/views/datasheet.py")


def sources(name):
    """The files a cell's build reads: the package, the cell's generator and its CDL."""
    package = [path for path in sorted((ROOT / "vosum").rglob("*.py"))
               if not str(path.relative_to(ROOT)).startswith(NOT_LAYOUT)]
    return package + [ROOT / "cells" / name / f"{name}.py", ROOT / "cells" / name / f"{name}.cdl"]


def fingerprint(name):
    digest = hashlib.sha256()
    for path in sources(name):
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


BUILT = ROOT / "build" / "cells"


def save(cell, off_grid, folder=BUILT):
    """The built cell for the tests, with its off-grid record and the fingerprint of the
    sources it was built from."""
    path = Path(folder) / f"{cell.name}.pickle"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    record = {"fingerprint": fingerprint(cell.name), "cell": cell, "off_grid": list(off_grid)}
    tmp.write_bytes(pickle.dumps(record))
    tmp.replace(path)


class StaleBuild(Exception):
    pass


def load(name, folder=BUILT):
    """A cell as `make` built it; a missing, unreadable or stale build raises, naming the make
    target that builds it again."""
    return read_saved(name, folder)["cell"]


def load_off_grid(name, folder=BUILT):
    """The rectangles cell name's generator asked for off the drawing grid in the build that
    `make` ran, before they were snapped; raises as load does."""
    return read_saved(name, folder)["off_grid"]


def read_saved(name, folder=BUILT):
    path = Path(folder) / f"{name}.pickle"
    if not path.exists():
        raise StaleBuild(f"{path}: missing; run make {name}")
    try:
        record = pickle.loads(path.read_bytes())
    except (pickle.UnpicklingError, EOFError, AttributeError, ImportError) as e:
        raise StaleBuild(f"{path}: unreadable ({e}); run make {name}")
    if not isinstance(record, dict) or record.get("fingerprint") != fingerprint(name):
        raise StaleBuild(f"{path}: built from other sources; run make {name}")
    if "cell" not in record or not isinstance(record.get("off_grid"), list):
        raise StaleBuild(f"{path}: no built cell or off-grid record; run make {name}")
    return record


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
