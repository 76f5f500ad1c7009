# ---------------------------------------------------------------------------------------------
# test_bias_fault.py: planted fault 4 swaps BIAS's bias straps
# ---------------------------------------------------------------------------------------------
# The fault renames pins only: the drawing, and so the GDS, stays the clean one.
import shutil
import subprocess

from vosum.cell import build
from vosum.connectivity import nets

PATCH = "tests/faults/bias_vbn_vbp_swapped.patch"


def straps(cell):
    return {net: r for net in ("VBN", "VBP") for layer, r in cell.pins[net] if layer == "Metal2"}


def without_straps(cell):
    return {net: [s for s in shapes if s[0] != "Metal2"] for net, shapes in cell.pins.items()}


def test_bias_fault_swaps_straps(root, built, tmp_path):
    # patched copy
    shutil.copytree(root / "vosum", tmp_path / "vosum")
    shutil.copytree(root / "cells" / "BIAS", tmp_path / "cells" / "BIAS")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(root / PATCH)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "Hunk" not in done.stdout, done.stdout + done.stderr
    clean, patched = built["BIAS"], build("BIAS", tmp_path)

    # straps trade nets
    before, after = straps(clean), straps(patched)
    assert before["VBN"].cx != before["VBP"].cx
    assert (after["VBN"], after["VBP"]) == (before["VBP"], before["VBN"])

    # nothing else changed
    assert patched.drawing.rects == clean.drawing.rects
    assert patched.drawing.labels == clean.drawing.labels
    assert without_straps(patched) == without_straps(clean)

    # the VBN pin's strap is drawn on VBP
    strap = after["VBN"]
    assert {"VBP", "VBN strap"} in nets(patched.drawing, [("VBN strap", "Metal2", strap.cx, strap.cy)]).values()
