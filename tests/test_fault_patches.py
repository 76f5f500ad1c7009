# ---------------------------------------------------------------------------------------------
# test_fault_patches.py: planted faults apply to the tree exactly
# ---------------------------------------------------------------------------------------------
# A patch that applies only with fuzz plants its bug where its context happens to fit.
import subprocess
import tomllib

import pytest

from vosum.cell import ROOT

FAULTS = [fault for config in ("vosum.toml", "rca8.toml")
          for fault in tomllib.loads((ROOT / "signoff" / config).read_text())["fault"]]


def applies_exactly(patch_text, cwd=ROOT):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0"], input=patch_text,
                          cwd=cwd, capture_output=True, text=True)
    return done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_fault_applies_without_fuzz(fault):
    ok, out = applies_exactly((ROOT / fault["patch"]).read_text())
    assert ok, f"{fault['patch']} does not apply to the tree without fuzz:\n{out}"


def test_stale_context_is_refused():
    # one context line renamed, as a bench change leaves it
    text = (ROOT / "tests" / "faults" / "swing_vbn_to_vss.patch").read_text()
    stale = text.replace(" cco_csink CO_csink 0 20f", " cc_csink CO_csink 0 20f")
    assert stale != text
    assert not applies_exactly(stale)[0]


def test_every_patch_is_a_listed_fault():
    listed = {f["patch"] for f in FAULTS}
    on_disk = {str(p.relative_to(ROOT)) for p in (ROOT / "tests" / "faults").glob("*.patch")}
    assert on_disk == listed
