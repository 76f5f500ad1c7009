# ---------------------------------------------------------------------------------------------
# test_rca8_ripple.py: the ripple comparison's readers, picks and criterion
# ---------------------------------------------------------------------------------------------
import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import ripple  # noqa: E402

bench = ripple.bench
PORTS = ([f"x_{p}[{i}]" for p in ("a", "b") for i in range(2)] + ["x_ci"]
         + [f"x_s[{i}]" for i in range(2)] + ["x_co"]
         + [f"y_{p}[{i}]" for p in ("a", "an", "b", "bn") for i in range(2)] + ["y_ci", "y_cin"]
         + [f"y_{p}[{i}]" for p in ("s", "sn") for i in range(2)] + ["y_co", "y_con", "VDD", "VSS"])
CHAINS = bench.chains(PORTS)
STATES = [s for s, _, _ in bench.STATES]


def row(output="co", ngspice=1e-9, sta=1e-9, states=None):
    return ripple.Row("typ", "x", "rise", output, states or {s: ngspice for s in STATES}, sta)


# ---- criterion ----

@pytest.mark.parametrize("factor, miss", [(1.1001, True), (1.0999, False), (0.8999, True), (0.9001, False)])
def test_carry_path_just_past_ten_percent_is_a_miss(factor, miss):
    assert row(sta=1e-9 * factor).miss is miss


def test_a_sum_bit_is_judged_by_no_bound():
    assert not row(output="s1", sta=2e-9).miss


def test_a_corner_without_liberty_is_no_miss():
    assert not row(sta=None).miss and row(sta=None).difference_pct is None


def test_difference_is_against_the_slower_state():
    assert row(states={STATES[0]: 1e-9, STATES[1]: 2e-9}, sta=2.1e-9).difference_pct == pytest.approx(5.0)


# ---- slower state ----

@pytest.mark.parametrize("values, picked", [((1.0, 2.0), 1), ((2.0, 1.0), 0)])
def test_slower_state_in_both_orders(values, picked):
    assert ripple.slowest(dict(zip(STATES, values))) == (STATES[picked], max(values))


def test_no_state_fails():
    with pytest.raises(ripple.RippleError):
        ripple.slowest({})


# ---- edges ----

def test_a_rising_carry_in_makes_every_sum_fall_and_the_carry_rise():
    assert ripple.output_edge("rise", "s3") == "fall" and ripple.output_edge("rise", "co") == "rise"
    assert ripple.output_edge("fall", "s0") == "rise" and ripple.output_edge("fall", "co") == "fall"


# ---- OpenSTA output ----

def sta_lines(skip=(), value=lambda name, start: 1e-9, nopath=()):
    out = []
    for chain in CHAINS:
        for edge in bench.EDGES:
            for output in bench.outputs(chain):
                name = f"{chain.name}_ci{edge}_{output}"
                for start in [f"{chain.name}_ci"] + ([f"{chain.name}_cin"] if chain.dual else []):
                    if (name, start) in skip:
                        continue
                    if (name, start) in nopath:
                        out.append(f"nopath {name} {start}")
                    else:
                        out.append(f"arrival {name} {start} {value(name, start)}")
    return "\n".join(out) + "\n"


def test_sta_output_read():
    found = ripple.read_sta_output(sta_lines(), CHAINS, "fixture")
    assert len(found) == 2 * 2 * 3 and set(found.values()) == {1e-9}


@pytest.mark.parametrize("ci, cin", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_dual_rail_takes_the_later_path_in_both_orders(ci, cin):
    found = ripple.read_sta_output(sta_lines(value=lambda n, s: cin if s.endswith("cin") else ci), CHAINS, "fixture")
    assert found["y", "rise", "co"] == 2e-9


def test_dual_rail_with_one_path_takes_it():
    found = ripple.read_sta_output(sta_lines(nopath=[("y_cirise_co", "y_cin")]), CHAINS, "fixture")
    assert found["y", "rise", "co"] == 1e-9


@pytest.mark.parametrize("nopath", [[("x_cirise_co", "x_ci")], [("y_cifall_s1", "y_ci"), ("y_cifall_s1", "y_cin")]])
def test_a_missing_path_fails(nopath):
    with pytest.raises(ripple.RippleError, match="no path"):
        ripple.read_sta_output(sta_lines(nopath=nopath), CHAINS, "fixture")


def test_a_missing_line_fails():
    with pytest.raises(ripple.RippleError, match="no line"):
        ripple.read_sta_output(sta_lines(skip=[("x_cifall_s0", "x_ci")]), CHAINS, "fixture")


@pytest.mark.parametrize("extra", ["Warning: 6_final.spef line 12, net csink_carry3 not found.",
                                   "arrival x_cirise_co x_ci 1.2e-9 ps", "arrival x_cirise_s9 x_ci 1e-9",
                                   "arrival x_cirise_co x_ci 1e-9"])
def test_an_unparsed_or_repeated_line_fails(extra):
    with pytest.raises(ripple.RippleError):
        ripple.read_sta_output(sta_lines() + extra + "\n", CHAINS, "fixture")


@pytest.mark.parametrize("bad", ["nan", "-1e-9", "0", "1e-9x"])
def test_a_garbled_arrival_fails(bad):
    with pytest.raises(ripple.RippleError):
        ripple.read_sta_output(sta_lines(value=lambda n, s: bad if n == "x_cirise_co" else 1e-9), CHAINS, "fixture")


# ---- bench log ----

def bench_log(tmp_path, drop=None, replace=None, extra=""):
    lines = []
    for chain in CHAINS:
        for state in STATES:
            for edge in bench.EDGES:
                for output in bench.outputs(chain):
                    name = bench.figure(chain, state, edge, output) + "_ps"
                    if name != drop:
                        lines.append(f"{name} = {replace if replace and name.endswith('_s1_ps') else '1.5e+02'}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_bench_log_read(tmp_path):
    found = ripple.read_bench_log(bench_log(tmp_path), CHAINS)
    assert len(found) == 2 * 2 * 2 * 3 and all(v == pytest.approx(150e-12) for v in found.values())


def test_a_missing_delay_fails(tmp_path):
    with pytest.raises(ripple.RippleError, match="missing"):
        ripple.read_bench_log(bench_log(tmp_path, drop="y_ab01_cifall_co_ps"), CHAINS)


@pytest.mark.parametrize("bad", ["1.5e+0x", "nan", "-3"])
def test_a_garbled_delay_fails(tmp_path, bad):
    with pytest.raises(ripple.RippleError):
        ripple.read_bench_log(bench_log(tmp_path, replace=bad), CHAINS)


@pytest.mark.parametrize("extra", ["x_ab10_cirise_co_ps = 1.6e+02\n",
                                   "Error: measure  x_ab10_cirise_s1  trig(TRIG) : out of interval\n",
                                   "doAnalyses: TRAN:  Timestep too small\n"])
def test_a_repeated_delay_or_an_error_fails(tmp_path, extra):
    with pytest.raises(ripple.RippleError):
        ripple.read_bench_log(bench_log(tmp_path, extra=extra), CHAINS)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ripple.RippleError, match="missing"):
        ripple.read_bench_log(tmp_path / "run.log", CHAINS)


# ---- pending rows ----

def test_a_miss_needs_its_row_and_a_row_needs_its_miss():
    missed = row(sta=1.2e-9)
    key = ripple.pending_key(missed)
    assert ripple.pending_faults([missed], {key: "figures"}) == []
    assert "no row" in ripple.pending_faults([missed], {})[0]
    assert "remove it" in ripple.pending_faults([row()], {key: "figures"})[0]


def test_pending_rows_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nsta:x:cirise:typ   the reason\nplan:other  not ours\n")
    assert ripple.read_pending(path) == {"sta:x:cirise:typ": "the reason"}
    with pytest.raises(ripple.RippleError):
        ripple.read_pending(tmp_path / "none")


# ---- OpenSTA script ----

def test_the_script_asks_both_rails_of_a_dual_chain_with_opposite_edges(tmp_path):
    text = ripple.sta_script("typ_1p20V_25C", CHAINS, tmp_path, tmp_path / "block.spef")
    assert "arrival y_cirise_co y_ci rise {y_co} rise" in text
    assert "arrival y_cirise_co y_cin fall {y_co} rise" in text
    assert "arrival x_cirise_s1 x_ci rise {x_s[1]} fall" in text
    assert f"set_input_transition {bench.SLEW_PS / 1000:g}" in text
    assert f"set_load {bench.LOAD_FF / 1000:g}" in text


# ---- signoff's run ----

def signoff_folder(tmp_path, inputs, verdict="PASS"):
    import json
    (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict, "inputs": inputs}))
    return tmp_path


def digest(name):
    import hashlib
    return hashlib.sha256((ROOT / name).read_bytes()).hexdigest()


def test_signoff_run_of_the_tree_is_read(tmp_path):
    folder = signoff_folder(tmp_path, {"benches/rca8_ripple.sp": digest("benches/rca8_ripple.sp")})
    assert ripple.signoff_run(folder, ["benches/rca8_ripple.sp"])[0] == "PASS"


def test_signoff_run_of_another_deck_fails(tmp_path):
    folder = signoff_folder(tmp_path, {"benches/rca8_ripple.sp": "0" * 64})
    with pytest.raises(ripple.RippleError, match="another benches/rca8_ripple.sp"):
        ripple.signoff_run(folder, ["benches/rca8_ripple.sp"])


def test_signoff_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ripple.RippleError, match="missing"):
        ripple.signoff_run(tmp_path, ["benches/rca8_ripple.sp"])
    (tmp_path / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(ripple.RippleError, match="cannot read"):
        ripple.signoff_run(tmp_path, ["benches/rca8_ripple.sp"])


def test_corners_read_in_order_and_a_file_without_fails(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text('[[corner]]\nname = "b"\n[[corner]]\nname = "a"\n')
    assert ripple.corner_names(path) == ["b", "a"]
    path.write_text('kind = "analog"\n')
    with pytest.raises(ripple.RippleError, match="no"):
        ripple.corner_names(path)


# ---- OpenSTA runner ----

def test_opensta_output_and_log(tmp_path):
    script = tmp_path / "ok.tcl"
    script.write_text('puts "arrival x 1"\n')
    stdout, log = ripple.opensta(script)
    assert stdout.strip() == "arrival x 1" and log.read_text().strip() == "arrival x 1"


def test_opensta_error_fails(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("read_liberty nokit.lib\n")
    with pytest.raises(ripple.RippleError, match="OpenSTA exited"):
        ripple.opensta(script)


def test_opensta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ripple.RippleError, match="not installed"):
        ripple.opensta(tmp_path / "none.tcl")
