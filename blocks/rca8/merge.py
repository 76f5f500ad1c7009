# ---------------------------------------------------------------------------------------------
# merge.py: the routed DEF merged with the cells' GDS
# ---------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from vosum.rules import kit_root, RuleError


class MergeError(Exception):
    pass


def merge(definition, top, lefs, cells_gds, out):
    """Read the DEF over the LEFs, put each cell's own GDS in place of its abstract, write the top."""
    tech = db.Technology()
    tech.load(str(kit_root() / "sg13g2.lyt"))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.map_file = str(kit_root() / "sg13g2.map")
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(definition), options)
    if not layout.has_cell(top):
        raise MergeError(f"{definition}: no design {top}")
    abstracts = [cell for cell in layout.each_cell()
                 if cell.name != top and not cell.name.startswith("VIA_")]
    for cell in abstracts:
        cell.clear()
    for path in cells_gds:
        layout.read(str(path))
    empty = sorted(cell.name for cell in abstracts if cell.is_empty())
    if empty:
        raise MergeError(f"no GDS holds the cells {', '.join(empty)}")
    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))
    orphans = [cell.name for cell in merged.each_cell() if cell.name != top and cell.parent_cells() == 0]
    if orphans:
        raise MergeError(f"cells outside {top}: {', '.join(orphans)}")
    out = Path(out)
    tmp = out.with_name(out.name + ".tmp.gds")
    merged.write(str(tmp))
    tmp.replace(out)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="the routed DEF merged with the cells' GDS")
    parser.add_argument("definition")
    parser.add_argument("out")
    parser.add_argument("--top", default="rca8_all")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        merged = merge(args.definition, args.top, args.lef, args.gds, args.out)
    except (MergeError, RuleError, RuntimeError) as error:
        sys.exit(f"merge.py: {error}")
    print(f"{args.out}: {merged.cells()} cells, database unit {merged.dbu} um")


if __name__ == "__main__":
    main()
