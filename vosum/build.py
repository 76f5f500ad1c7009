# ---------------------------------------------------------------------------------------------
# build.py: GDS and LEF of cells from their sources
# ---------------------------------------------------------------------------------------------
import argparse
import sys

from vosum.cdl import read_cdl
from vosum.cell import ROOT, build
from vosum.views import lef


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m vosum.build",
                                     description="Build cells from their generators and CDL.")
    parser.add_argument("what", choices=("gds", "views", "all"),
                        help="gds: GDS into build/gds/ and LEF into build/lef/; views: the committed "
                             "LEF, cells/NAME/NAME.lef and lef/vosum_site.lef; all: both, one build each")
    parser.add_argument("names", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    what, names = args.what, args.names
    for name in names:
        cell = build(name)
        sub = read_cdl(ROOT / "cells" / name / f"{name}.cdl", name)
        text = lef.cell_lef(cell, sub.ports, sub.directions)
        if what in ("gds", "all"):
            cell.write_gds(ROOT / "build" / "gds" / f"{name}.gds")
            lef.write(ROOT / "build" / "lef" / "cells" / f"{name}.lef", text)
        if what in ("views", "all"):
            # signoff's rebuilt check compares this committed LEF with build/lef/
            lef.write(ROOT / "cells" / name / f"{name}.lef", text)
    for folder in (("build/lef",) if what == "gds" else ("lef",) if what == "views" else ("build/lef", "lef")):
        lef.write(ROOT / folder / "vosum_site.lef", lef.site_lef())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
