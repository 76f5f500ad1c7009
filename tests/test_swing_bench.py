# ---------------------------------------------------------------------------------------------
# test_swing_bench.py: the committed swing deck and its input tour
# ---------------------------------------------------------------------------------------------
import re

from vosum import sizing as S
from vosum.cell import ROOT


def test_deck_is_fresh():
    assert (ROOT / "benches" / "swing.sp").read_text() == S.swing_bench().deck(), \
        "benches/swing.sp is stale: python benches/swing.py > benches/swing.sp"


def test_tour_has_every_change_once():
    seq = S.swing_bench().tour()
    changes = list(zip(seq, seq[1:]))
    assert len(changes) == 56 and len(set(changes)) == 56
    assert all(a != b for a, b in changes)


def cpl_deck():
    bench = S.swing_bench()
    return bench.deck([a for a in bench.CELLS if a.cell == "FA_CPL_X1"])


def test_complements_switch_with_their_inputs():
    # every PWL level of AN, BN and CIN is 1 minus that of A, B and CI at the same point
    levels = {}
    for line in cpl_deck().splitlines():
        m = re.match(r"^v\w+ (A|AN|B|BN|CI|CIN) 0 PWL\((.*)\)$", line)
        if m:
            levels[m.group(1)] = [int(x) for x in re.findall(r"\{(\d)\*vdd\}", m.group(2))]
    assert sorted(levels) == ["A", "AN", "B", "BN", "CI", "CIN"]
    for pin in ("A", "B", "CI"):
        assert len(levels[pin]) == 113 and [1 - x for x in levels[pin]] == levels[pin + "N"]


def test_complement_outputs_are_judged_against_the_other_rail():
    # SN and CON of each change are read against 1 minus the level of S and CO
    want = {}
    for out, k, level in re.findall(r"let d_cpl\[\d+\] = abs\((s|co|sn|con)(\d+)_cpl - (\d) \* vddv\)", cpl_deck()):
        want[(out, int(k))] = int(level)
    assert len(want) == 4 * 56
    for k in range(1, 57):
        assert want[("sn", k)] == 1 - want[("s", k)] and want[("con", k)] == 1 - want[("co", k)]


def test_each_restored_node_rises_where_its_level_goes_up():
    # PP = A xor B rises in the changes that take A xor B from 0 to 1, and no others
    bench = S.swing_bench()
    seq = bench.tour()
    rising = [k for k in range(1, 57) if (lambda a, b, c: a ^ b)(*bench.bits(seq[k])) == 1
              and (lambda a, b, c: a ^ b)(*bench.bits(seq[k - 1])) == 0]
    deck = cpl_deck()
    found = [float(m) for m in re.findall(r"let w_cpl = band0_cpl and \(tt ge ([\d.]+)n\)", deck)]
    assert [round(t / bench.STEP_NS) for t in found] == rising and rising
