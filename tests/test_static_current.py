# ---------------------------------------------------------------------------------------------
# test_static_current.py: the swing bench's static current against the sink
# ---------------------------------------------------------------------------------------------
# With SI low the current-sink restorer draws its sink's current from VDD through MP9. The swing
# bench's figure for vector 1 (A B CI = 001, S = 1, SI low) is compared with a second
# simulation: the sink MN15 alone, its gate on a BIAS, its drain at VDD (saturation), at typ.
from vosum import sizing as S
from vosum.cdl import read_cdl
from vosum.cell import ROOT
from vosum.spice import subckt

CELL = "FA_CSINK_X1"
CORNER = "typ_1p20V_25C"
TOLERANCE = 0.25       # MP9 leaves XR a little under VDD, and the rest of the cell leaks


def sink_alone():
    proc, vdd, temp = S.CORNERS[CORNER]
    sink = next(d for d in read_cdl(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL).devices if d.name == "MN15")
    return "\n".join([
        "sink alone at the BIAS's VBN", f".lib cornerMOSlv.lib mos_{proc}", f".temp {temp}",
        subckt(ROOT / "cells" / "BIAS" / "BIAS.cdl", "BIAS"),
        f"vdd VDD 0 {vdd}", "xbias VBN VBP VDD 0 BIAS",
        f"xsink DRAIN VBN 0 0 {sink.model} w={sink.w}u l={sink.l}u ng={sink.nf}",
        f"vdrain DRAIN 0 {vdd}",
        ".control", "set num_threads=1", "op", "let vbn_v = v(VBN)", "let sink_ua = -1e6 * i(vdrain)",
        "print vbn_v sink_ua", ".endc", ".end"]) + "\n"


def test_bench_current_is_the_sink_current(tmp_path):
    plan = S.load_plan(ROOT / "cells" / CELL / "sizing.toml")
    cdl = ROOT / "cells" / CELL / f"{CELL}.cdl"
    bench = S.run_deck(tmp_path / "bench", S.deck(plan, CORNER, S.schematic(cdl, CELL, {}, {})))
    alone = S.run_deck(tmp_path / "alone", sink_alone())
    got, want = bench["fa_csink_idd_v1_ua"], alone["sink_ua"]
    print(f"bench {got:.2f} uA, sink alone {want:.2f} uA at VBN {alone['vbn_v']:.3f} V")
    assert abs(got - want) <= TOLERANCE * want, (got, want)
    # the other state: SI high turns MP9 off, and only leakage is left
    assert bench["fa_csink_idd_v0_ua"] < 0.05 * want
