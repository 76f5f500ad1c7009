# ---------------------------------------------------------------------------------------------
# test_found_cases.py: cases found by reading the code, now fixed
# ---------------------------------------------------------------------------------------------
import json
import tempfile
from pathlib import Path


from vosum import rules
from vosum.cdl import CdlError, read_cdl
from vosum.devices import DeviceError, implants, tap
from vosum.rules import R, RuleError

ROOT = Path(__file__).resolve().parent.parent
MND = "MND VBN VBN VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1"


def _cdl_error(tmp, new_mnd, says):
    """BIAS.cdl with MND's line replaced must fail with CdlError naming file, line and `says`."""
    text = (ROOT / "cells" / "BIAS" / "BIAS.cdl").read_text()
    line = text[:text.index(MND)].count("\n") + 1
    path = Path(tmp) / "BIAS.cdl"
    path.write_text(text.replace(MND, new_mnd))
    try:
        read_cdl(path, "BIAS")
    except CdlError as e:
        assert f"{path}:{line}:" in str(e) and says in str(e), f"CdlError without file:line or {says!r}: {e}"
        return
    raise AssertionError(f"{new_mnd!r} was read without error")


def test_tap_cnt_c_short_side():
    # Cnt.c: every tap Cont >= 0.07 inside the Activ, a side of exactly 0.30 included
    for kind in ("ntap1", "ptap1"):
        for w, h in [(1.00, 0.30), (0.30, 1.00), (1.32, 0.48)]:
            t = tap(kind, w, h)
            for c in t.drawing.on("Cont"):
                e = min(c.x0 - t.activ.x0, c.y0 - t.activ.y0, t.activ.x1 - c.x1, t.activ.y1 - c.y1)
                assert round(e, 6) >= R.Cnt_c, f"{kind} {w} x {h}: Cont {round(e, 6)} inside Activ (Cnt.c)"


def test_tap_act_d():
    # Act.d: a tap under the minimum Activ area is refused, in both orders of w and h
    for kind in ("ntap1", "ptap1"):
        for w, h in [(0.30, 0.30), (0.30, 0.405), (0.405, 0.30)]:
            try:
                t = tap(kind, w, h)
            except DeviceError:
                continue
            raise AssertionError(f"{kind} {w} x {h} accepted: Activ {round(w * h, 6)} um2 < Act.d {R.Act_d}, "
                                 f"{len(t.drawing.on('Cont'))} Cont, Metal1 {t.metal.w} x {t.metal.h}")


def test_ptap_psd_k():
    # pSD.k: a ptap1 drawn alone with implants() has pSD of at least 0.25 um2
    t = tap("ptap1", 0.30, 0.41)
    psd = implants(t).on("pSD")
    assert psd, "ptap1 0.30 x 0.41: no pSD drawn"
    for p in psd:
        assert round(p.w * p.h, 6) >= R.pSD_k, f"ptap1 0.30 x 0.41: pSD {round(p.w * p.h, 6)} um2 (pSD.k)"


def test_cdl_ng_zero():
    with tempfile.TemporaryDirectory() as tmp:
        _cdl_error(tmp, MND.replace("ng=1", "ng=0"), "ng")
        _cdl_error(tmp, MND.replace("ng=1", "ng=x"), "ng")


def test_cdl_two_dots():
    with tempfile.TemporaryDirectory() as tmp:
        _cdl_error(tmp, MND.replace("w=0.15u", "w=0.1.5u"), "0.1.5u")


def test_cdl_bare_number_is_meters():
    # SPICE/CDL: a number without a scale suffix is in meters (w=1.5e-07 is 0.15 um)
    with tempfile.TemporaryDirectory() as tmp:
        text = (ROOT / "cells" / "BIAS" / "BIAS.cdl").read_text()
        path = Path(tmp) / "BIAS.cdl"
        path.write_text(text.replace("w=0.15u l=0.13u", "w=1.5e-07 l=1.3e-07"))
        try:
            dev = read_cdl(path, "BIAS").devices[0]
        except CdlError as e:
            raise AssertionError(f"w=1.5e-07 refused: {e}")
        assert (dev.w, dev.l) == (0.15, 0.13), (dev.w, dev.l)


def test_cdl_pininfo_unknown_port():
    with tempfile.TemporaryDirectory() as tmp:
        text = (ROOT / "cells" / "BIAS" / "BIAS.cdl").read_text()
        path = Path(tmp) / "BIAS.cdl"
        path.write_text(text.replace("VSS:B", "VSS:B VBX:I"))
        try:
            sub = read_cdl(path, "BIAS")
        except CdlError as e:
            assert "VBX" in str(e), e
            return
        raise AssertionError(f"PININFO of a port not in the .SUBCKT accepted: {sub.directions}")


def test_rules_non_numeric_value():
    with tempfile.TemporaryDirectory() as tmp:
        data = json.loads(rules.deck_json_path().read_text())
        data["drc_rules"]["Cnt_f"] = "abc"
        path = Path(tmp) / "deck.json"
        path.write_text(json.dumps(data))
        try:
            rules.kit_values(path)
        except RuleError as e:
            assert "Cnt_f" in str(e) and "deck.json" in str(e), e
            return
        raise AssertionError("a non-numeric Cnt_f was read")
