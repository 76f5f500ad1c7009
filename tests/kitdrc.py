# ---------------------------------------------------------------------------------------------
# kitdrc.py: the kit's KLayout DRC deck, its report read strictly
# ---------------------------------------------------------------------------------------------
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from vosum import rules

NUM = re.compile(r"-?\d+(?:\.\d+)?")


def deck_command(gds, run_dir, top):
    exe = os.environ.get("PYTHON_EXE")
    assert exe and Path(exe).exists(), "PYTHON_EXE (a python with the klayout module) is not set or missing"
    run_drc = rules.kit_root() / "drc" / "run_drc.py"
    assert run_drc.exists(), f"{run_drc}: the kit's DRC runner is missing"
    return [exe, str(run_drc), f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={top}", "--no_density"]


def report(run_dir, top):
    """(rule names judged, [(rule, [y of each marker point])]) from the run's one .lyrdb;
    a missing or partial report, or an item we cannot read, fails."""
    dbs = sorted(Path(run_dir).glob("*.lyrdb"))
    assert len(dbs) == 1, f"{run_dir}: expected one .lyrdb, found {[p.name for p in dbs]}"
    root = ET.parse(dbs[0]).getroot()
    assert root.findtext("top-cell") == top, f"{dbs[0]}: top cell {root.findtext('top-cell')!r}"
    cats, items = root.find("categories"), root.find("items")
    assert cats is not None and items is not None, f"{dbs[0]}: no categories or items section"
    names = {c.findtext("name") for c in cats.iter("category")}
    found = []
    for it in items:
        cat = it.findtext("category")
        values = [v.text or "" for v in it.iter("value")]
        assert it.tag == "item" and cat and values, f"{dbs[0]}: unreadable item {ET.tostring(it)[:200]!r}"
        ys = [float(n) for v in values for n in NUM.findall(v.split(":", 1)[-1])[1::2]]
        assert ys, f"{dbs[0]}: marker without coordinates: {values}"
        found.append((cat.strip("'"), ys))
    return names, found
