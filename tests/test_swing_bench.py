# ---------------------------------------------------------------------------------------------
# test_swing_bench.py: the committed swing deck and its input tour
# ---------------------------------------------------------------------------------------------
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
