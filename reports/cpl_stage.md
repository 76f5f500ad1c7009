# FA_CPL_X1 carry stage beside OpenSTA

Every figure in this note comes from `taskset -c 2,3 .venv/bin/python benches/cpl_stage.py
typ_1p20V_25C` and `taskset -c 2,3 .venv/bin/python benches/cpl_stage.py slow_1p08V_125C`, run
on commit 03541e4 with a clean tree (`git describe --always --dirty` gives 03541e4), unless a
sentence names another source. Each run wrote its figures to build/cpl_stage/CORNER/figures.json
and its tables to build/cpl_stage/CORNER/tables.md, from which the tables below are copied. The
Liberty is lib/ at that commit, and the extracted netlist is the main tree's
build/extracted/FA_CPL_X1.spice, copied without a rebuild.

## 1. Question

The ripple comparison of reports/rca8_ripple.md (`make ripple` on commit f0a8ef8) finds
OpenSTA's carry path of the FA_CPL_X1 chain 31.2 % under the extracted ripple at typ_1p20V_25C
and 34.6 % under at slow_1p08V_125C for a rising carry-in. Bit 0, whose carry-in is an ideal
ramp, agrees within 1 %, and the gap grows from stage to stage. The suspected cause is that the
Liberty's tables, made with ideal ramps on CI and CIN, leave out the load that the pass network
puts on the driving stage and the driver's resistance in the pass path. This note tests that on
two stages at typ_1p20V_25C, and repeats the same runs at slow_1p08V_125C.

## 2. Circuit

In the propagate state A = 1, B = 0, the select P of FA_CPL_X1 is high, so the carry multiplexer
joins CI to the inner node PC through MN7 and CIN to NC through MN9, and the sum multiplexer
joins CI to NS through MN15 and CIN to PS through MN13. CO is the inverse of NC and CON the
inverse of PC. The cross-coupled sg13_lv_pmos MP3 and MP4 lift the high one of PC and NC to VDD,
and MP7 and MP8 do the same for PS and NS. A carry-in rise thus drives CI up and CIN down into
the sources of four sg13_lv_nmos pass devices, and CO rises once NC has fallen.

While CIN falls, MP4 and MP7 stay on until PC and NS have risen, so the current that they pass
flows through MN9 and MN13 into whatever drives CIN. The characterisation drives CIN with an
ideal source, which takes that current at 0 V; in a chain, the driver is the previous stage's
CON inverter.

## 3. Method

The study has three cases, all in the propagate state A = 1, B = 0 with the carry-in rising. The
table below lists them with their decks.

| case | deck | circuit | CI and CIN | loads |
|---|---|---|---|---|
| 1 | benches/cpl_stage.sp | two extracted FA_CPL_X1, CO and CON of the first on CI and CIN of the second | ideal ramps of 96.6 ps (20 to 80 %) on the first stage, crossing 50 % together | 20 fF on the second stage's S and CO |
| 2 | benches/cpl_stage_alone.sp | the second stage alone | ideal ramps of the transitions and skew that case 1 measured at CO(1) and CON(1) | 20 fF on S and CO |
| 2, replay | benches/cpl_stage_replay.sp | the second stage alone | the waveforms of CO(1) and CON(1) that case 1 recorded, from ideal sources, then the same with CO(1)'s or CON(1)'s replaced by the ramp of case 2 | 20 fF on S and CO |
| 3 | benches/cpl_stage_lumped.sp | the first stage alone | the ramps of case 1 | capacitors on CO and CON, first the Liberty's pin capacitances of CI and CIN, then the charge that case 1's second stage drew, divided by VDD |

Every output that the table does not load carries its own wiring only. The decks include the
kit's models and build/extracted/FA_CPL_X1.spice as the characterisation does (the header of
vosum/char/deck.py), run one ngspice thread each with a print step of 2 ps, and take every delay
from 50 % to 50 % and every transition from 20 to 80 %. A run whose outputs do not end within 10
% of their rails, or whose measures do not trigger, fails.

OpenSTA reads lib/vosum_CORNER.lib on a netlist of four FA_CPL_X1 instances, with no wiring
parasitics. Two of them form the pair of case 1, with the ripple bench's input transition of
96.6 ps on CI and CIN and 20 fF on the second stage's S and CO. The third stands alone with CI's
input transition set to the transition of CO(1) in case 1. The fourth takes 96.6 ps on CI and
carries on CO and CON the charge-equivalent capacitances of case 3.

## 4. What the Liberty holds

The Liberty has timing arcs from CI to CO but none from CIN. Its CI tables were characterised
with CIN ramping as CI's complement at the same instant, so a CIN edge enters OpenSTA only
through CI's. In the pair, `find_timing_paths` from CIN's fall to CO(2)'s rise finds 0 paths at
both corners, and the ripple comparison's own OpenSTA run
(build/block/sta/typ_1p20V_25C/sta.log, `make ripple` on commit f0a8ef8) finds no path from the
chain's CIN to any of its 9 outputs after either edge.

The next table gives the pin capacitances that OpenSTA puts on the first stage's CO and CON, and
its delays of the pair.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CI rise_capacitance (fF) | 8.25 | 8.07 |
| CIN fall_capacitance (fF) | 16.25 | 16.47 |
| first stage, CI to CO(1) (ps) | 203.1 | 305.3 |
| CO(1) transition, as OpenSTA propagates it (ps) | 120.9 | 188.6 |
| second stage, CO(1) to CO(2) (ps) | 311.4 | 508.6 |
| pair, CI to CO(2) (ps) | 514.6 | 813.9 |

## 5. Case 1, one stage driven by another

The next table gives the figures of the pair. The skew is CON(1)'s 50 % crossing less CO(1)'s.
The last three rows are read at the instant that the second stage's NC falls through 50 %.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| first stage, CI to CO(1) (ps) | 231.7 | 342.2 |
| second stage, CO(1) to CO(2) (ps) | 422.5 | 732.1 |
| pair, CI to CO(2) (ps) | 654.3 | 1074.3 |
| CO(1) transition, rising (ps) | 132.4 | 198.9 |
| CON(1) transition, falling (ps) | 192.9 | 268.3 |
| skew of CON(1) on CO(1) (ps) | -5.8 | +17.5 |
| CON(1) at NC(2)'s 50 % crossing (V) | 0.237 | 0.201 |
| PC(2), the gate of MP4, at the same instant (V) | 0.527 | 0.453 |
| current from the second stage's CIN into CON(1) at the same instant (uA) | 66.6 | 35.0 |

OpenSTA's pair is 139.7 ps (21.4 %) under ngspice's at typ_1p20V_25C and 260.4 ps (24.2 %) under
at slow_1p08V_125C. OpenSTA's second stage is 26.3 % under the pair's at typ_1p20V_25C and 30.5
% under at slow_1p08V_125C, close to the ripple comparison's 31.2 % and 34.6 % over eight
stages.

While the second stage's NC falls through 50 % at typ_1p20V_25C, CON(1) stands at 0.237 V and
takes 66.6 uA from the second stage's CIN, a ratio of 3.6 kOhm. MP4's gate PC is then still at
0.527 V, so MP4 is on and pulls NC up against MN9. CON(1) reaches 20 % of VDD (0.24 V) at about
that instant, so the slow end of its 20 to 80 % transition is this hold.

## 6. Case 2, the second stage on ideal ramps

The next table gives the second stage's delay, CI's 50 % crossing to CO's, on ideal ramps.

| CI and CIN | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) |
|---|---|---|
| ramps of 96.6 ps, together, as in the characterisation | 300.9 | 463.9 |
| ramps of CO(1)'s transition, together | 319.5 | 517.7 |
| CI at CO(1)'s transition and CIN at CON(1)'s, together | 351.4 | 555.7 |
| the same, CIN moved by CON(1)'s skew | 345.8 | 572.8 |
| the recorded waveforms of CO(1) and CON(1) | 422.5 | 732.1 |
| CO(1)'s recorded waveform replaced by its ramp, CON(1)'s kept | 422.0 | 731.1 |
| CON(1)'s recorded waveform replaced by its ramp, CO(1)'s kept | 346.4 | 573.8 |

The recorded waveforms give the pair's second-stage delay within 0.03 ps at both corners, so the
stage's delay depends on the voltages on its CI and CIN alone. Ramps of the same 20 to 80 %
times and skew give 76.8 ps less at typ_1p20V_25C and 159.3 ps less at slow_1p08V_125C. With
CO(1)'s waveform a ramp and CON(1)'s kept, the delay moves by 1.0 ps or less; with CON(1)'s a
ramp and CO(1)'s kept, it falls to within 1 ps of the ramps' figure. The whole difference is
thus in CON(1)'s waveform, in the part that a ramp of its 20 to 80 % time does not hold, its
stay near 0.2 V while the second stage returns its current through the first stage's CON
pull-down.

## 7. Case 3, the load on the first stage

The next table sets the charge that the second stage draws through its CI and returns through
its CIN, over the whole run, beside the Liberty's pin capacitances. The equivalent capacitance
is the charge over VDD. The share before 50 % is the part drawn before CO(1)'s (or CON(1)'s) 50
% crossing.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CI(2) charge (fC) | 12.14 | 10.71 |
| CI(2) equivalent capacitance against CI rise_capacitance (fF) | 10.12 against 8.25 | 9.91 against 8.07 |
| CI(2) charge before CO(1)'s 50 % crossing (%) | 55 | 52 |
| CIN(2) charge (fC) | 22.34 | 19.96 |
| CIN(2) equivalent capacitance against CIN fall_capacitance (fF) | 18.62 against 16.25 | 18.48 against 16.47 |
| CIN(2) charge before CON(1)'s 50 % crossing (%) | 12 | 13 |

The second stage's CI draws 23 % more charge than the Liberty's pin capacitance holds, at both
corners, and draws over half of it before CO(1)'s 50 % crossing, where a capacitor draws half.
Its CIN returns 87 to 88 % of its charge after CON(1)'s 50 % crossing. While CON(1) is above VDD
less a threshold, MN9 and MN13 are off and CON(1) sees little load; below it, the current of MP4
and MP7 comes back as the hold of section 5.

The next table gives the first stage's delay, CI to CO(1), under each load.

| load on CO(1) and CON(1) | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) |
|---|---|---|
| OpenSTA, the Liberty's pin capacitances | 203.1 | 305.3 |
| ngspice, the Liberty's pin capacitances | 207.0 | 312.3 |
| OpenSTA, the charge-equivalent capacitances | 218.4 | 329.2 |
| ngspice, the charge-equivalent capacitances | 221.9 | 335.5 |
| ngspice, the second stage | 231.7 | 342.2 |

## 8. Where the gap goes

The next tables take each stage from OpenSTA's delay to the pair's in ngspice, one change of
conditions a step; each change is the step's delay less the one before it. They are copied from
build/cpl_stage/typ_1p20V_25C/tables.md.

| step | first stage at typ_1p20V_25C | delay (ps) | change (ps) |
|---|---|---|---|
| 1 | OpenSTA, the Liberty's CI pin capacitance on CO | 203.1 |  |
| 2 | ngspice, the same capacitances on CO and CON | 207.0 | +3.9 |
| 3 | ngspice, the second stage's charge as capacitances | 221.9 | +14.8 |
| 4 | ngspice, the second stage itself | 231.7 | +9.8 |

| step | second stage at typ_1p20V_25C | delay (ps) | change (ps) |
|---|---|---|---|
| 1 | OpenSTA, at OpenSTA's CO(1) transition | 311.4 |  |
| 2 | OpenSTA, at CO(1)'s transition in ngspice | 317.4 | +6.0 |
| 3 | ngspice, CI and CIN ramps of CO(1)'s transition | 319.5 | +2.1 |
| 4 | ngspice, CIN's ramp of CON(1)'s transition | 351.4 | +31.9 |
| 5 | ngspice, CIN's ramp moved by CON(1)'s skew | 345.8 | -5.6 |
| 6 | ngspice, the first stage driving it | 422.5 | +76.8 |

The same tables at slow_1p08V_125C follow, copied from
build/cpl_stage/slow_1p08V_125C/tables.md.

| step | first stage at slow_1p08V_125C | delay (ps) | change (ps) |
|---|---|---|---|
| 1 | OpenSTA, the Liberty's CI pin capacitance on CO | 305.3 |  |
| 2 | ngspice, the same capacitances on CO and CON | 312.3 | +6.9 |
| 3 | ngspice, the second stage's charge as capacitances | 335.5 | +23.2 |
| 4 | ngspice, the second stage itself | 342.2 | +6.7 |

| step | second stage at slow_1p08V_125C | delay (ps) | change (ps) |
|---|---|---|---|
| 1 | OpenSTA, at OpenSTA's CO(1) transition | 508.6 |  |
| 2 | OpenSTA, at CO(1)'s transition in ngspice | 514.2 | +5.6 |
| 3 | ngspice, CI and CIN ramps of CO(1)'s transition | 517.7 | +3.5 |
| 4 | ngspice, CIN's ramp of CON(1)'s transition | 555.7 | +38.0 |
| 5 | ngspice, CIN's ramp moved by CON(1)'s skew | 572.8 | +17.1 |
| 6 | ngspice, the first stage driving it | 732.1 | +159.3 |

The next table gathers the steps by cause, over the whole pair. The driver's resistance in the
pass path is step 6 of the second stage (case 1 against case 2). CIN's slower edge is step 4 of
the second stage, which OpenSTA cannot see, since the Liberty has no CIN arc. The skew is step 5
of the second stage. The pass network's load on the first stage is steps 3 and 4 of the first
stage and step 2 of the second, which is CO(1)'s slower edge. The tables' own error is step 2 of
the first stage and step 3 of the second, where OpenSTA and ngspice see the same conditions.

| cause | typ_1p20V_25C (ps) | share (%) | slow_1p08V_125C (ps) | share (%) |
|---|---|---|---|---|
| the driver's resistance in the pass path, beyond a ramp | 76.8 | 55 | 159.3 | 61 |
| CIN's slower edge | 31.9 | 23 | 38.0 | 15 |
| the pass network's load on the first stage | 30.7 | 22 | 35.5 | 14 |
| the tables' own error | 6.0 | 4 | 10.5 | 4 |
| the skew of CON(1) on CO(1) | -5.6 | -4 | 17.1 | 7 |
| pair, ngspice less OpenSTA | 139.7 | 100 | 260.4 | 100 |

Each figure is rounded on its own, so a column may miss its total by 0.1 ps or 1 %.

## 9. Finding

The runs show the cause. The largest part, 55 % of the pair's gap at typ_1p20V_25C and 61 % at
slow_1p08V_125C, is the driver's resistance in the pass path. While CIN falls, MP4 and MP7 of
the driven stage are still on, and their current returns through MN9 and MN13 into the driving
stage's CON pull-down, which holds CIN near 0.2 V where the characterisation's ideal source
holds 0 V, so NC falls late. Replaying the pair's waveforms places this part wholly on CIN. The
same current slows CON's edge (23 % and 15 %), which OpenSTA cannot see, since the Liberty has
no arc from CIN. The pass network's load on the driving stage's CO, 23 % more charge than the
pin capacitance and drawn early in the edge, gives 22 % and 14 %. The skew between CO and CON is
small (-5.8 ps and +17.5 ps) and its part is -4 % and +7 %. The tables themselves agree with
ngspice within 4 ps at typ_1p20V_25C and 7 ps at slow_1p08V_125C where both see the same
conditions.

## 10. Limits

The study runs the carry-in's rise in the propagate state A = 1, B = 0 only. The ripple
comparison gives both propagate states equal figures for this chain, and its falling carry-in,
10.0 % under at typ_1p20V_25C, was not run here. The pair carries no routed wiring between its
stages, and the second stage carries 20 fF on CO where a chain stage carries the next stage and
a routed net, so the shares above are those of this pair, not of a stage of rca8_all.
