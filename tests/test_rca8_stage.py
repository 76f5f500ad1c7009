# ---------------------------------------------------------------------------------------------
# test_rca8_stage.py: the carry stage's hand estimate beside the bench
# ---------------------------------------------------------------------------------------------
# The bound keeps the bench's figure per stage at least the estimate and under twice it: the
# estimate leaves out only what slows a stage (the carry's ramp, an inner node, coupling), so it
# should read low, and a window one factor of 2 wide fails a figure doubled or halved either
# way. Cases in tests/STAGE_MISSES run as strict expected failures.
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import ROOT, listed, strict_miss

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import stage  # noqa: E402

MISSES = listed(Path(__file__).parent / "STAGE_MISSES", {"swapped_edges"})
LEAST = 1 / stage.FACTOR    # estimate over bench, not reached
MOST = 1.0                  # estimate over bench, reached
CHECK_SHARE = 0.05          # inv_1 and inv_2 per um; a width misread by its fingers is a factor of 2
EDGES = stage.bench.EDGES
TRANSITION = stage.bench.SLEW_PS * stage.PICO


def agrees(ratio):
    return LEAST < ratio <= MOST


@pytest.fixture(scope="module")
def src():
    """The sources of the estimate; a missing build/ file fails."""
    found = stage.sources()
    for path in (found.log, found.spef, found.extracted):
        assert path.is_file(), f"{path}: missing; run make ripple"
    return found


@pytest.fixture(scope="module")
def result(src):
    return stage.compare(src)


def bench_of(src, log):
    """The bench's figure per stage, per carry edge, from a log."""
    delays = stage.bench_delays(replace(src, log=log))
    return stage.per_stage(delays, stage.chain_name(), stage.chain_bits())


def chain_figures(edges=EDGES):
    """The names of the chain's sum-bit figures in the log, per carry-in edge."""
    return {edge: {stage.bench.figure(stage.bench.Chain(stage.chain_name(), 0, False), state, edge, f"s{i}") + "_ps"
                   for state, _, _ in stage.bench.STATES for i in range(stage.chain_bits())}
            for edge in edges}


def edited_log(src, tmp_path, change):
    """A copy of the bench's log with change(name, value) applied to each figure line."""
    lines = []
    for line in src.log.read_text().splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        lines.append(change(m.group(1), m.group(2)) if m else line)
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited_cell(text, cell, change):
    """Liberty text with change applied to one cell's group."""
    start = text.index(f"cell ({cell})")
    end = text.index("  cell (", start + 1)
    return text[:start] + change(text[start:end]) + text[end:]


def kit_copy(src, tmp_path, change):
    path = tmp_path / "kit.lib"
    path.write_text(edited_cell(src.kit_liberty.read_text(), stage.INVERTER, change))
    return replace(src, kit_liberty=path)


def scaled_tables(block, scale, kinds=("cell_rise", "cell_fall")):
    """A cell's delay tables with every value times scale."""
    def values(m):
        return re.sub(r"[0-9.]+(?:e-?\d+)?", lambda v: f"{float(v.group(0)) * scale:.9g}", m.group(0))
    for kind in kinds:
        block = re.sub(rf"{kind} \(\w+\) \{{.*?values \(.*?\);", lambda m: re.sub(
            r"values \(.*?\);", values, m.group(0), flags=re.S), block, count=1, flags=re.S)
    return block


# the estimate against the bench

@pytest.mark.parametrize("edge", EDGES)
def test_estimate_within_bound(result, edge):
    ratio = result.ratio(edge)
    assert agrees(ratio), (f"carry {edge}: estimate {result.estimate(edge).delay / stage.PICO:.0f} ps, "
                           f"bench {result.bench[edge][1] / stage.PICO:.0f} ps, ratio {ratio:.2f} "
                           f"outside ({LEAST:g}, {MOST:g}]")


@pytest.mark.parametrize("ratio, inside", [(LEAST, False), (LEAST * (1 + 1e-9), True),
                                           (MOST, True), (MOST * (1 + 1e-9), False)])
def test_bound_just_past_each_limit(ratio, inside):
    assert agrees(ratio) == inside


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_bench_doubled_or_halved_fails(result, src, tmp_path, edge, scale):
    names = chain_figures()[edge]
    log = edited_log(src, tmp_path, lambda name, value: f"{name} = {float(value) * scale:.10e}"
                     if name.lower() in names else f"{name} = {value}")
    state, value = bench_of(src, log)[edge]
    assert value == pytest.approx(result.bench[edge][1] * scale)
    assert not agrees(result.estimate(edge).delay / value)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_estimate_doubled_or_halved_fails(result, src, tmp_path, scale):
    kit = stage.inverter(stage.INVERTER, kit_copy(src, tmp_path, lambda b: scaled_tables(b, scale)), TRANSITION)
    states = stage.estimate(src, kit, stage.schematic(src), result.load)
    for edge in EDGES:
        estimate = stage.slower(states[edge]).delay
        assert estimate == pytest.approx(result.estimate(edge).delay * scale)
        assert not agrees(estimate / result.bench[edge][1])


@pytest.mark.parametrize("case", [pytest.param("swapped_edges", marks=strict_miss(MISSES, "swapped_edges"))])
def test_swapped_edges_fail(result, src, tmp_path, case):
    # the log's carry-in rise and fall figures trade names
    other = {"cirise": "cifall", "cifall": "cirise"}
    names = set().union(*chain_figures().values())
    log = edited_log(src, tmp_path, lambda name, value: re.sub(r"ci(rise|fall)", lambda m: other[m.group(0)], name)
                     + f" = {value}" if name.lower() in names else f"{name} = {value}")
    swapped = bench_of(src, log)
    assert swapped["rise"][1] == pytest.approx(result.bench["fall"][1])
    assert not all(agrees(result.estimate(edge).delay / swapped[edge][1]) for edge in EDGES)


# the slower state, in both orders

@pytest.mark.parametrize("slow", ["ab10", "ab01"])
def test_bench_takes_slower_state(slow):
    step = {"ab10": 300e-12, "ab01": 300e-12}
    step[slow] = 350e-12
    delays = {("c", state, edge, f"s{i}"): 100e-12 + i * step[state]
              for state in step for edge in EDGES for i in range(8)}
    for edge in EDGES:
        assert stage.per_stage(delays, "c", 8)[edge] == (slow, pytest.approx(350e-12))


@pytest.mark.parametrize("wide, slow", [("MN5", "ab10"), ("MN4", "ab01")])
def test_estimate_takes_slower_state(result, src, tmp_path, wide, slow):
    # one lower device of the NMOS pair widened: the state that turns on the other is slower
    text = src.cdl.read_text()
    text = re.sub(rf"^({wide} .* w=)0\.2u", r"\g<1>0.4u", text, count=1, flags=re.M)
    path = tmp_path / f"{stage.CELL}.cdl"
    path.write_text(text)
    wider = replace(src, cdl=path)
    states = stage.estimate(wider, result.kit, stage.schematic(wider), result.load)
    assert stage.slower(states["rise"]).state == slow
    assert states["rise"]["ab10"].delay != states["rise"]["ab01"].delay


def test_bench_figure_falling_along_the_chain_fails():
    delays = {("c", state, edge, f"s{i}"): 1e-9 - i * 1e-11
              for state in ("ab10", "ab01") for edge in EDGES for i in range(8)}
    with pytest.raises(stage.StageError, match="does not grow"):
        stage.per_stage(delays, "c", 8)


# the kit's inverters

@pytest.mark.parametrize("model", [stage.NMOS, stage.PMOS])
def test_second_inverter_agrees(result, model):
    assert result.check.resistance[model] == pytest.approx(result.kit.resistance[model], rel=CHECK_SHARE)


def test_second_inverter_gate_agrees(result):
    assert result.check.gate == pytest.approx(result.kit.gate, rel=CHECK_SHARE)


GARBLED = {
    "no_cell_fall": (lambda b: re.sub(r"cell_fall \(\w+\) \{.*?\n        \}\n", "", b, count=1, flags=re.S),
                     "0 cell_fall tables"),
    "garbled_value": (lambda b: b.replace("0.0398334", "0.03983x4", 1), "cannot read the numbers"),
    "short_row": (lambda b: b.replace('"0.0398334, ', '"', 1), "a row of values without 7 values"),
    "index_moved": (lambda b: b.replace('index_1 ("0.0186, 0.0966,', 'index_1 ("0.0186, 0.0967,', 1),
                    "not a point of index_1"),
    "delay_falls": (lambda b: b.replace('"0.0398334, 0.127379, 0.172342, 0.243951, 0.363448, 0.563548, 0.894211"',
                                        '"0.894211, 0.563548, 0.363448, 0.243951, 0.172342, 0.127379, 0.0398334"', 1),
                    "does not rise with the load"),
    "no_pin_capacitance": (lambda b: re.sub(r"\n\s*capacitance : [0-9.]+;", "", b, count=1),
                           "cannot read the number None"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_kit_table_fails(src, tmp_path, case):
    change, message = GARBLED[case]
    garbled = kit_copy(src, tmp_path, change)
    assert garbled.kit_liberty.read_text() != src.kit_liberty.read_text()
    with pytest.raises(stage.StageError, match=message):
        stage.inverter(stage.INVERTER, garbled, TRANSITION)


def test_missing_kit_liberty_fails(src, tmp_path):
    with pytest.raises(stage.StageError, match="Liberty file missing"):
        stage.inverter(stage.INVERTER, replace(src, kit_liberty=tmp_path / "nokit.lib"), TRANSITION)


def test_garbled_kit_unit_fails(src, tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(src.kit_liberty.read_text().replace('time_unit : "1ns";', 'time_unit : "1 fortnight";', 1))
    with pytest.raises(stage.StageError, match="cannot read time_unit"):
        stage.inverter(stage.INVERTER, replace(src, kit_liberty=path), TRANSITION)


def test_unknown_inverter_fails(src):
    with pytest.raises(stage.StageError, match="0 cells sg13g2_inv_0, not one"):
        stage.inverter("sg13g2_inv_0", src, TRANSITION)


# missing and garbled files

@pytest.mark.parametrize("field", ["log", "spef", "extracted"])
def test_missing_build_file_fails(src, tmp_path, field):
    with pytest.raises(stage.StageError, match="missing; run make ripple"):
        stage.compare(replace(src, **{field: tmp_path / "missing"}))


@pytest.mark.parametrize("field, message", [("liberty", "Liberty file missing"), ("cdl", "CDL file missing")])
def test_missing_committed_file_fails(src, tmp_path, field, message):
    with pytest.raises(stage.StageError, match=message):
        stage.compare(replace(src, **{field: tmp_path / "missing"}))


def test_garbled_bench_figure_fails(src, tmp_path):
    first = sorted(chain_figures()["rise"])[0]
    log = edited_log(src, tmp_path, lambda name, value: f"{name} = 5.3x2e+02" if name.lower() == first
                     else f"{name} = {value}")
    with pytest.raises(stage.StageError, match="cannot read the figure line"):
        bench_of(src, log)


def test_routed_mean_reads_its_unit(src, tmp_path):
    path = tmp_path / "block.spef"
    path.write_text("*C_UNIT 1 PF\n*D_NET n1 0.002\n*D_NET other 5\n*D_NET n2 0.006\n")
    assert stage.routed(replace(src, spef=path), ["n1", "n2"]) == pytest.approx(4e-15)


@pytest.mark.parametrize("text, message", [("*C_UNIT 1 XF\n*D_NET n1 2\n", "cannot read"),
                                           ("*C_UNIT 1 FF\n*D_NET n1 2\n", "1 carry nets missing"),
                                           ("*D_NET n1 2\n*D_NET n2 2\n", "a net before"),
                                           ("*C_UNIT 1 FF\n*D_NET n1 2\n*D_NET n1 2\n*D_NET n2 1\n", "twice")])
def test_garbled_spef_fails(src, tmp_path, text, message):
    path = tmp_path / "block.spef"
    path.write_text(text)
    with pytest.raises(stage.StageError, match=message):
        stage.routed(replace(src, spef=path), ["n1", "n2"])


# the report's section

def test_section_reads_as_a_numbered_section(result):
    lines = stage.render(7, result)
    assert lines[0] == "## 7. Hand estimate of one carry stage"
    tables = [k for k, line in enumerate(lines) if line.startswith("| ") and not lines[k - 1].startswith("|")]
    assert len(tables) == 2
    for k in tables:
        assert lines[k - 1] == "" and lines[k - 2].startswith("The next table") and lines[k - 2].endswith(".")
    rows = [line for line in lines if line.startswith("| carry ")]
    assert [row.split(" | ")[0] for row in rows] == ["| carry rise (carry-in rise)", "| carry fall (carry-in fall)"]
