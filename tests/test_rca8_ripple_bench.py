# ---------------------------------------------------------------------------------------------
# test_rca8_ripple_bench.py: the block's ripple deck, its chains and logic
# ---------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
sys.path.insert(0, str(ROOT / "benches"))
import rca8  # noqa: E402
import rca8_ripple as bench  # noqa: E402

DECK = ROOT / "benches" / "rca8_ripple.sp"
PLANTED = ROOT / "tests" / "planted" / "ripple_carry_or.patch"


def ports():
    return rca8.block_ports(rca8.build())


def without(port):
    out = [p for p in ports() if p != port]
    assert len(out) == len(ports()) - 1
    return out


# -- chains ----------------------------------------------------------------------------------
def test_block_ports_give_three_chains():
    assert bench.chains(ports()) == [bench.Chain("csink", 8, False), bench.Chain("csrc", 8, False),
                                     bench.Chain("cpl", 8, True)]


def test_missing_pin_fails():
    with pytest.raises(bench.BenchError, match="chain csink: pins co missing"):
        bench.chains(without("csink_co"))


def test_complements_without_their_carry_in_fail():
    with pytest.raises(bench.BenchError, match="chain cpl: complement pins an, bn, sn, con without cpl_cin"):
        bench.chains(without("cpl_cin"))


def test_bus_with_a_bit_missing_fails():
    with pytest.raises(bench.BenchError, match=r"chain csrc: b holds bits \[0, 1, 2, 4, 5, 6, 7\], not 0 to 7"):
        bench.chains(without("csrc_b[3]"))


def test_scalar_pin_with_an_index_fails():
    named = [p if p != "csink_ci" else "csink_ci[0]" for p in ports()]
    with pytest.raises(bench.BenchError, match=r"port 'csink_ci\[0\]': ci is a single pin"):
        bench.chains(named)


def test_bus_pin_without_an_index_fails():
    with pytest.raises(bench.BenchError, match="port 'csink_a': a is a bus"):
        bench.chains(ports() + ["csink_a"])


@pytest.mark.parametrize("port", ["clk", "csink_x", "csink_a[x]"])
def test_unknown_port_fails(port):
    with pytest.raises(bench.BenchError, match=rf"port '{re.escape(port)}' is neither a supply nor a chain's pin"):
        bench.chains(ports() + [port])


def test_supplies_alone_fail():
    with pytest.raises(bench.BenchError, match="no chain among the ports"):
        bench.chains(list(rca8.SUPPLIES))


# -- the committed deck ----------------------------------------------------------------------
def generated(root=ROOT, *args):
    return subprocess.run([sys.executable, str(root / "benches" / "rca8_ripple.py"), *args],
                          capture_output=True, text=True)


def test_deck_is_fresh():
    done = generated()
    assert done.returncode == 0, done.stderr
    assert DECK.read_text() == done.stdout, \
        "benches/rca8_ripple.sp is stale: python benches/rca8_ripple.py > benches/rca8_ripple.sp"


def test_generator_with_an_argument_fails():
    done = generated(ROOT, "nokit")
    assert done.returncode != 0 and "takes no arguments, not nokit" in done.stderr


def instance_line(deck):
    found = [line.split() for line in deck.splitlines() if line.startswith("xdut ")]
    assert len(found) == 1
    return found[0]


def test_supply_node_is_not_the_bare_name_vdd():
    # ngspice reads names without regard to case
    deck = DECK.read_text()
    words = instance_line(deck)
    nodes, top = words[1:-1], words[-1]
    assert top == rca8.TOP and len(nodes) == len(ports())
    assert bench.SUPPLY.lower() != "vdd"
    assert nodes[ports().index("VDD")] == bench.SUPPLY
    assert "vdd" not in [n.lower() for n in nodes]
    # nor on a source or a load
    two_nodes = [line.split()[1:3] for line in deck.splitlines() if line[:1] in ("v", "c")]
    assert len(two_nodes) == 50 and not [n for pair in two_nodes for n in pair if n.lower() == "vdd"]
    assert re.search(rf"^vdd {bench.SUPPLY} 0 {{vdd}}$", deck, re.M)


# -- the deck's logic against a full adder ---------------------------------------------------
MEASURE = re.compile(r"^meas tran (\w+)_(ab\d\d)_ci(rise|fall)_(s\d|co) TRIG v\((\w+)\) VAL=\$&half (RISE|FALL)=1 "
                  r"TD=([\d.]+)n TARG v\((\w+)\) VAL=\$&half (RISE|FALL)=1 TD=([\d.]+)n$")
PWL = re.compile(r"^v\w+ (\w+) 0 PWL\((.*)\)$")


def levels(deck):
    """Each source's (time ns, level) points."""
    out = {}
    for line in deck.splitlines():
        match = PWL.match(line)
        if match:
            points = re.findall(r"([\d.]+)n? \{(\d)\*vdd\}", match.group(2))
            out[match.group(1)] = [(float(t), int(x)) for t, x in points]
    return out


def level_at(points, t):
    """A source's level at t (ns), its ramps being far shorter than the gaps between them."""
    return [x for when, x in points if when <= t][-1]


def test_every_measure_follows_a_full_adder():
    deck = DECK.read_text()
    sources = levels(deck)
    seen = {}
    for line in deck.splitlines():
        if not line.startswith("meas tran ") or " TRIG " not in line:
            continue
        match = MEASURE.match(line)
        assert match, line
        chain, state, edge, out, trigger, trigger_edge, trigger_start, target, target_edge, target_start = \
            match.groups()
        a, b = int(state[2]), int(state[3])
        start = float(trigger_start)
        # the sources hold the state and step the carry-in at the window's start
        assert (level_at(sources[f"{chain}_a"], start), level_at(sources[f"{chain}_b"], start)) == (a, b), line
        ci = level_at(sources[f"{chain}_ci"], start + 0.5)
        assert (level_at(sources[f"{chain}_ci"], start - 0.5), ci) == (1 - ci, 1 if edge == "rise" else 0), line
        assert (trigger, trigger_edge) == (f"{chain}_ci", edge.upper()), line
        assert (target, target_start) == (f"{chain}_{out}", trigger_start), line
        total = a + b + ci
        want = total % 2 if out.startswith("s") else int(total >= 2)
        assert target_edge == ("RISE" if want else "FALL"), line
        name = f"{chain}_{state}_ci{edge}_{out}"
        assert re.search(rf"^let {chain}_wrong = {chain}_wrong \+ \(abs\(end_{name} - {want} \* vddv\) gt ",
                         deck, re.M), name
        seen.setdefault(chain, set()).add((state, edge, out))
    # both states, both edges, eight sum bits and the carry-out of each chain
    assert {chain: len(found) for chain, found in seen.items()} == {"csink": 36, "csrc": 36, "cpl": 36}


def test_complement_sources_are_inverted():
    sources = levels(DECK.read_text())
    for pin in ("a", "b", "ci"):
        true, complement = sources[f"cpl_{pin}"], sources[f"cpl_{pin}n"]
        assert [t for t, _ in true] == [t for t, _ in complement]
        assert [1 - x for _, x in true] == [x for _, x in complement]


# -- planted bug: the carry-out an OR ----------------------------------------------------------
def test_generator_refuses_an_or_carry(tmp_path):
    for folder in ("benches", "blocks/rca8"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for cell in rca8.VARIANTS.values():
        (tmp_path / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.cdl", tmp_path / "cells" / cell)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "vosum.limits.toml", tmp_path / "signoff")
    assert generated(tmp_path).stdout == DECK.read_text()
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PLANTED)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # with A = 1 and B = 0 an OR holds the carry-out high through both carry-in edges
    done = generated(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "rca8_ripple.py: chain csink: co does not switch in state ab10" in done.stderr
