# ---------------------------------------------------------------------------------------------
# cpl_stage.py: runs the FA_CPL_X1 carry-stage study at one corner
# ---------------------------------------------------------------------------------------------
# A study outside CI: no sign-off row reads its figures.
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rca8_ripple  # noqa: E402
import ripple  # noqa: E402

from vosum.char import deck as D  # noqa: E402
from vosum.sizing import SizingError, run_deck  # noqa: E402
from vosum.views import liberty  # noqa: E402

CELL = "FA_CPL_X1"
OUT = ROOT / "build" / "cpl_stage"
SLEW_PS = rca8_ripple.SLEW_PS     # the ripple bench's carry-in, 20 to 80 %
LOAD_FF = rca8_ripple.LOAD_FF     # on the second stage's S and CO, as on the ripple's sum bits
MID_NS = 1.0           # 50 % crossing of every ideal carry-in ramp
STOP_NS = 3.0          # at the slow corner the second stage's CO crosses 50 % 1.1 ns after mid
# Print step, which caps the solver's: against 1 ps it moved the second stage's delay by 0.003
# ps at typ, and 1 ps ended the pair's run in a time step too small at its last point.
STEP_PS = 2
LEVEL_SHARE = 0.1      # an output at the end of a run within 10 % of its rail
STA_LINE = re.compile(r"^(\w+) = (\S+)$")
STA_NAMES = ("stage1_arrival_s", "stage2_arrival_s", "co1_slew_ns", "cin_paths",
             "alone_arrival_s", "equivalent_arrival_s")


class StageError(Exception):
    pass


def deck(name, corner, params):
    """A committed deck made whole: its title, the models and the cell as the characterisation
    includes them, its parameters and the transient that its control section runs."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise StageError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith(("*", ".")) or not lines[0].strip():
        raise StageError(f"{path}: its first line is no title")
    expressions = re.findall(r"\{([^}]*)\}", "\n".join(lines[1:]))
    wanted = {word for text in expressions for word in re.findall(r"[a-z_]\w*", text)} - {"vdd"}
    missing = sorted(wanted - set(params))
    if missing:
        raise StageError(f"{path}: no value for {', '.join(missing)}")
    for key, value in params.items():
        if not math.isfinite(value):
            raise StageError(f"{path}: {key} is {value}")
    head = D.header(CELL, corner, lines[0])
    head += [f".param {key}={value:.6g}" for key, value in params.items()]
    head += [f".tran {STEP_PS * 1e-12:g} {STOP_NS * 1e-9:g}"]
    return "\n".join(head + lines[1:]) + "\n"


def need(figs, names, where):
    """The named figures of a run; a missing or non-finite one fails."""
    out = {}
    for name in names:
        if name not in figs:
            raise StageError(f"{where}: no line '{name} = number'")
        if not math.isfinite(figs[name]):
            raise StageError(f"{where}: {name} is {figs[name]}")
        out[name] = figs[name]
    return out


def on_rail(figs, levels, where):
    """Each named end voltage within LEVEL_SHARE of VDD of its rail (1 high, 0 low)."""
    vdd = figs["vdd_v"]
    for name, level in levels.items():
        if abs(figs[name] - level * vdd) > LEVEL_SHARE * vdd:
            raise StageError(f"{where}: {name} ends at {figs[name]:.3f} V, off its rail")


def ramp_fits(ramp_s, skew_s=0.0):
    """A ramp of ramp_s that crosses 50 % at MID_NS + skew_s starts after 0 and ends before the
    run's stop; one that does not fails."""
    start = MID_NS * 1e-9 + skew_s - ramp_s / 2
    end = MID_NS * 1e-9 + skew_s + ramp_s / 2
    if ramp_s <= 0 or start <= 0 or end >= STOP_NS * 1e-9:
        raise StageError(f"a ramp of {ramp_s * 1e12:.1f} ps at {skew_s * 1e12:+.1f} ps does not "
                         f"fit between 0 and {STOP_NS:g} ns")
    return ramp_s


def run(folder, name, corner, params, names, levels, files=None):
    """One deck in its own folder, beside the files {name: text}; its named figures, its end
    levels checked."""
    text = deck(name, corner, params)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, file_text in (files or {}).items():
        (folder / file_name).write_text(file_text)
    try:
        figs = run_deck(folder, text)
    except SizingError as error:
        raise StageError(str(error))
    where = folder / "run.log"
    found = need(figs, ["vdd_v", *levels, *names], where)
    on_rail(found, levels, where)
    return found


def read_waves(text, where):
    """Rows (time, CO(1), CON(1)) of the pair's recorded waveforms; a row that is not three
    numbers, or times that do not rise, fail."""
    rows = []
    for k, line in enumerate(text.splitlines()):
        try:
            row = tuple(float(v) for v in line.split())
        except ValueError:
            row = ()
        if len(row) != 3 or not all(math.isfinite(v) for v in row):
            raise StageError(f"{where}:{k + 1}: not a time and two voltages")
        if rows and row[0] <= rows[-1][0]:
            raise StageError(f"{where}:{k + 1}: time {row[0]:g} does not follow {rows[-1][0]:g}")
        rows.append(row)
    if len(rows) < 2:
        raise StageError(f"{where}: fewer than two rows")
    return rows


def ramp_at(t, half_s, ramp_s, vdd, rising):
    """An ideal ramp's voltage at t: it crosses 50 % at half_s and takes ramp_s, 0 to 100 %."""
    share = min(1.0, max(0.0, (t - half_s) / ramp_s + 0.5))
    return vdd * (share if rising else 1 - share)


def waves_text(rows, column, half_s, ramp_s, vdd):
    """The rows with column 1 (CO(1), rising) or 2 (CON(1), falling) replaced by a ramp."""
    out = []
    for row in rows:
        values = list(row)
        values[column] = ramp_at(row[0], half_s, ramp_s, vdd, column == 1)
        out.append(" ".join(f"{v:.9e}" for v in values))
    return "\n".join(out) + "\n"


def pin_caps(path):
    """CI's rise and CIN's fall capacitance (F) of the cell in a Liberty file."""
    try:
        library = liberty.read_liberty(path)
    except liberty.LibertyError as error:
        raise StageError(str(error))
    unit = library.get("capacitive_load_unit")
    if unit != ["1", "pf"]:
        raise StageError(f"{path}: capacitive_load_unit {unit}, not (1, pf)")
    cell = library.named("cell", CELL)
    if cell is None:
        raise StageError(f"{path}: no cell {CELL}")
    out = {}
    for pin, key in (("CI", "rise_capacitance"), ("CIN", "fall_capacitance")):
        group = cell.named("pin", pin)
        value = group.get(key) if group else None
        try:
            out[pin] = float(value) * 1e-12
        except (TypeError, ValueError):
            raise StageError(f"{path}: {CELL} pin {pin} has no {key}")
    return out


VERILOG = """module cpl_stage (a, an, b, bn, ci, cin, ci_alone, cin_alone, ci_heavy, cin_heavy,
                  s1, sn1, s2, sn2, co1, con1, co2, con2, s_alone, sn_alone, co_alone, con_alone,
                  s_heavy, sn_heavy, co_heavy, con_heavy);
  input a, an, b, bn, ci, cin, ci_alone, cin_alone, ci_heavy, cin_heavy;
  output s1, sn1, s2, sn2, co1, con1, co2, con2, s_alone, sn_alone, co_alone, con_alone;
  output s_heavy, sn_heavy, co_heavy, con_heavy;
  FA_CPL_X1 first (.A(a), .AN(an), .B(b), .BN(bn), .CI(ci), .CIN(cin), .S(s1), .SN(sn1),
                   .CO(co1), .CON(con1));
  FA_CPL_X1 second (.A(a), .AN(an), .B(b), .BN(bn), .CI(co1), .CIN(con1), .S(s2), .SN(sn2),
                    .CO(co2), .CON(con2));
  FA_CPL_X1 alone (.A(a), .AN(an), .B(b), .BN(bn), .CI(ci_alone), .CIN(cin_alone), .S(s_alone),
                   .SN(sn_alone), .CO(co_alone), .CON(con_alone));
  FA_CPL_X1 heavy (.A(a), .AN(an), .B(b), .BN(bn), .CI(ci_heavy), .CIN(cin_heavy), .S(s_heavy),
                   .SN(sn_heavy), .CO(co_heavy), .CON(con_heavy));
endmodule
"""


def sta_script(corner, measured):
    """OpenSTA on the pair, a stage alone at the CO(1) transition that ngspice measured, and a
    stage whose CO and CON carry the charge-equivalent loads; one 'name = value' line each."""
    pf = 1e-12
    arrival = ("[[lindex [find_timing_paths -rise_from [get_ports {0}] -rise_to [get_ports {1}] "
               "-unconstrained -path_delay max] 0] data_arrival_time]")
    lines = [f"read_liberty {ROOT / 'lib' / f'vosum_{corner}.lib'}",
             "read_verilog cpl_stage.v",
             "link_design cpl_stage",
             "set_cmd_units -time ns -capacitance pF",
             f"set_input_transition {SLEW_PS / 1000:g} [get_ports {{ci cin ci_heavy cin_heavy}}]",
             f"set_input_transition {measured['co1_transition_ps'] / 1000:.6g} "
             "[get_ports ci_alone]",
             f"set_input_transition {measured['con1_transition_ps'] / 1000:.6g} "
             "[get_ports cin_alone]",
             f"set_load {LOAD_FF / 1000:g} [get_ports {{s2 co2 s_alone co_alone}}]",
             f"set_load {measured['ci_equivalent_f'] / pf:.6g} [get_ports co_heavy]",
             f"set_load {measured['cin_equivalent_f'] / pf:.6g} [get_ports con_heavy]",
             f'puts "stage1_arrival_s = {arrival.format("ci", "co1")}"',
             f'puts "stage2_arrival_s = {arrival.format("ci", "co2")}"',
             'puts "co1_slew_ns = [get_property [get_pins first/CO] slew_max_rise]"',
             "set cin [find_timing_paths -fall_from [get_ports cin] -rise_to [get_ports co2] "
             "-unconstrained -path_delay max]",
             'puts "cin_paths = [llength $cin]"',
             f'puts "alone_arrival_s = {arrival.format("ci_alone", "co_alone")}"',
             f'puts "equivalent_arrival_s = {arrival.format("ci_heavy", "co_heavy")}"']
    return "\n".join(lines) + "\n"


def read_sta(text, where):
    """The script's lines, each once; anything else, a repeat or a missing line fails."""
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = STA_LINE.match(line.strip())
        if not m or m.group(1) not in STA_NAMES:
            raise StageError(f"{where}: cannot read OpenSTA's line {line.strip()!r}")
        if m.group(1) in out:
            raise StageError(f"{where}: {m.group(1)} twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise StageError(f"{where}: cannot read OpenSTA's line {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise StageError(f"{where}: {m.group(1)} is {m.group(2)}")
        out[m.group(1)] = value
    missing = [name for name in STA_NAMES if name not in out]
    if missing:
        raise StageError(f"{where}: no line for {', '.join(missing)}")
    return out


def run_sta(folder, corner, measured):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpl_stage.v").write_text(VERILOG)
    script = folder / "cpl_stage.tcl"
    script.write_text(sta_script(corner, measured))
    try:
        stdout, log = ripple.opensta(script)
    except ripple.RippleError as error:
        raise StageError(str(error))
    return read_sta(stdout, log)


def steps(result):
    """Per stage, the delays (ps) from OpenSTA's to the pair's, one change of conditions a step:
    [(stage, [(condition, delay)])]. Each step's change is the delay less the one before it."""
    pair, alone, lumped, sta = result["pair"], result["alone"], result["lumped"], result["sta"]
    ps = 1e12
    first = [("OpenSTA, the Liberty's CI pin capacitance on CO", sta["stage1_arrival_s"] * ps),
             ("ngspice, the same capacitances on CO and CON", lumped["liberty"]["stage_delay_ps"]),
             ("ngspice, the second stage's charge as capacitances",
              lumped["equivalent"]["stage_delay_ps"]),
             ("ngspice, the second stage itself", pair["stage1_delay_ps"])]
    second = [("OpenSTA, at OpenSTA's CO(1) transition",
               (sta["stage2_arrival_s"] - sta["stage1_arrival_s"]) * ps),
              ("OpenSTA, at CO(1)'s transition in ngspice", sta["alone_arrival_s"] * ps),
              ("ngspice, CI and CIN ramps of CO(1)'s transition",
               alone["co1_transition"]["stage_delay_ps"]),
              ("ngspice, CIN's ramp of CON(1)'s transition",
               alone["measured_transitions"]["stage_delay_ps"]),
              ("ngspice, CIN's ramp moved by CON(1)'s skew", alone["measured_skew"]["stage_delay_ps"]),
              ("ngspice, the first stage driving it", pair["stage2_delay_ps"])]
    return [("first", first), ("second", second)]


def tables(result):
    """Markdown rows of each stage's steps: condition, delay and change, in ps."""
    out = []
    for stage, rows in steps(result):
        out += [f"{stage} stage at {result['corner']}", "",
                "| step | condition | delay (ps) | change (ps) |", "|---|---|---|---|"]
        for k, (condition, delay) in enumerate(rows):
            change = "" if k == 0 else f"{delay - rows[k - 1][1]:+.1f}"
            out.append(f"| {k + 1} | {condition} | {delay:.1f} | {change} |")
        out.append("")
    return "\n".join(out)


def git_describe():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise StageError(f"git describe: {done.stderr.strip()}")
    return done.stdout.strip()


def study(corner_name, out=OUT):
    corners = D.corners()
    if corner_name not in corners:
        raise StageError(f"corner {corner_name!r} is not one of {', '.join(corners)}")
    corner = corners[corner_name]
    folder = Path(out) / corner_name
    ps, ff = 1e-12, 1e-15
    base = {"mid": MID_NS * 1e-9, "load": LOAD_FF * ff}
    ci_ramp = ramp_fits(SLEW_PS * ps / D.SLEW_SPAN)

    # case 1: the pair
    pair = run(folder / "pair", "cpl_stage", corner, dict(base, ci_ramp=ci_ramp),
               ["stage1_delay_ps", "stage2_delay_ps", "co1_transition_ps", "con1_transition_ps",
                "con1_skew_ps", "nc2_after_co1_ps", "con1_at_nc2_half_v", "pc2_at_nc2_half_v",
                "cin2_current_at_nc2_half_ua", "ci2_charge_fc", "ci2_charge_early_fc",
                "cin2_charge_fc", "cin2_charge_early_fc"],
               {"co1_end_v": 1, "con1_end_v": 0, "co2_end_v": 1})
    vdd = pair["vdd_v"]
    pair["ci_equivalent_f"] = pair["ci2_charge_fc"] * ff / vdd
    pair["cin_equivalent_f"] = pair["cin2_charge_fc"] * ff / vdd

    # case 2: the second stage alone on ideal ramps
    co1_ramp = ramp_fits(pair["co1_transition_ps"] * ps / D.SLEW_SPAN)
    con1_ramp = ramp_fits(pair["con1_transition_ps"] * ps / D.SLEW_SPAN, pair["con1_skew_ps"] * ps)
    variants = {"characterised": (ci_ramp, ci_ramp, 0.0),
                "co1_transition": (co1_ramp, co1_ramp, 0.0),
                "measured_transitions": (co1_ramp, con1_ramp, 0.0),
                "measured_skew": (co1_ramp, con1_ramp, pair["con1_skew_ps"] * ps)}
    alone = {}
    for name, (ci, cin, skew) in variants.items():
        alone[name] = run(folder / f"alone_{name}", "cpl_stage_alone", corner,
                          dict(base, ci_ramp=ci, cin_ramp=cin, cin_skew=skew),
                          ["stage_delay_ps", "cin_skew_ps"], {"co_end_v": 1})

    # case 2, the recorded waveforms, then each with one of them a ramp
    waves = folder / "pair" / "pair_waves.txt"
    if not waves.is_file():
        raise StageError(f"{waves}: missing; the pair's run wrote no waveforms")
    recorded = waves.read_text()
    rows = read_waves(recorded, waves)
    co1_half = MID_NS * 1e-9 + pair["stage1_delay_ps"] * ps
    con1_half = co1_half + pair["con1_skew_ps"] * ps
    sources = {"replay": recorded,
               "replay_ci_ramp": waves_text(rows, 1, co1_half, co1_ramp, vdd),
               "replay_cin_ramp": waves_text(rows, 2, con1_half, con1_ramp, vdd)}
    replay = {}
    for name, text in sources.items():
        replay[name] = run(folder / name, "cpl_stage_replay", corner, {"load": LOAD_FF * ff},
                           ["stage_delay_ps"], {"co_end_v": 1}, files={"pair_waves.txt": text})

    # case 3: the first stage on lumped loads, and OpenSTA
    caps = pin_caps(ROOT / "lib" / f"vosum_{corner_name}.lib")
    loads = {"liberty": (caps["CI"], caps["CIN"]),
             "equivalent": (pair["ci_equivalent_f"], pair["cin_equivalent_f"])}
    lumped = {}
    for name, (co_load, con_load) in loads.items():
        lumped[name] = run(folder / f"lumped_{name}", "cpl_stage_lumped", corner,
                           dict(base, ci_ramp=ci_ramp, co_load=co_load, con_load=con_load),
                           ["stage_delay_ps", "co_transition_ps", "con_transition_ps",
                            "con_skew_ps"],
                           {"co_end_v": 1, "con_end_v": 0})
    sta = run_sta(folder / "sta", corner_name, pair)
    result = {"corner": corner_name, "describe": git_describe(), "slew_ps": SLEW_PS,
              "load_ff": LOAD_FF, "pin_caps_f": caps, "pair": pair, "alone": alone,
              "replay": replay, "lumped": lumped, "sta": sta}
    (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    (folder / "tables.md").write_text(tables(result))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="FA_CPL_X1 carry-stage study at one corner")
    parser.add_argument("corner")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        result = study(args.corner, Path(args.out))
    except StageError as error:
        sys.exit(f"cpl_stage: {error}")
    print(tables(result))


if __name__ == "__main__":
    main()
