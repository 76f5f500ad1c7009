cpl_stage: stage 2 of two extracted FA_CPL_X1 in series, carry-in rising, A = 1, B = 0
* ---------------------------------------------------------------------------------------------
* cpl_stage.sp: one FA_CPL_X1 carry stage driven by another
* ---------------------------------------------------------------------------------------------
* benches/cpl_stage.py puts the kit's models, the corner, the extracted cell and the parameters
* mid, ci_ramp, load and a .tran line in front of this deck. The first stage's CI and CIN are
* ideal ramps of ci_ramp, 0 to 100 %, that cross 50 % at mid. Its CO and CON drive the second
* stage's CI and CIN through zero-volt sources, which read the current that the second stage
* draws. The second stage's S and CO carry load; every other output carries its own wiring only.
va A 0 {vdd}
van AN 0 0
vb B 0 0
vbn BN 0 {vdd}
vci CI1 0 PWL(0 0 {mid - ci_ramp / 2} 0 {mid + ci_ramp / 2} {vdd})
vcin CIN1 0 PWL(0 {vdd} {mid - ci_ramp / 2} {vdd} {mid + ci_ramp / 2} 0)
x1 A AN B BN CI1 CIN1 S1 SN1 CO1 CON1 VDD VSS VBN VBP FA_CPL_X1
vprobe_ci CO1 CI2 0
vprobe_cin CON1 CIN2 0
x2 A AN B BN CI2 CIN2 S2 SN2 CO2 CON2 VDD VSS VBN VBP FA_CPL_X1
cs2 S2 0 {load}
cco2 CO2 0 {load}
.control
set num_threads=1
run
meas tran vddv find v(VDD) at=1p
let half = vddv / 2
let low = 0.2 * vddv
let high = 0.8 * vddv
meas tran ci1_half when v(CI1)=$&half rise=1
meas tran co1_half when v(CO1)=$&half rise=1
meas tran con1_half when v(CON1)=$&half fall=1
meas tran co2_half when v(CO2)=$&half rise=1
meas tran co1_low when v(CO1)=$&low rise=1
meas tran co1_high when v(CO1)=$&high rise=1
meas tran con1_high when v(CON1)=$&high fall=1
meas tran con1_low when v(CON1)=$&low fall=1
* the second stage's inner node NC, whose fall switches its CO
meas tran nc2_half when v(x2.nc)=$&half fall=1
meas tran con1_at_nc2_half find v(CON1) when v(x2.nc)=$&half fall=1
meas tran icin2_at_nc2_half find i(vprobe_cin) when v(x2.nc)=$&half fall=1
meas tran pc2_at_nc2_half find v(x2.pc) when v(x2.nc)=$&half fall=1
meas tran qci2_whole integ i(vprobe_ci) from=0
meas tran qci2_early integ i(vprobe_ci) from=0 to=$&co1_half
meas tran qcin2_whole integ i(vprobe_cin) from=0
meas tran qcin2_early integ i(vprobe_cin) from=0 to=$&con1_half
let last = length(time) - 1
let co2_end_v = v(CO2)[last]
let con1_end_v = v(CON1)[last]
let co1_end_v = v(CO1)[last]
let vdd_v = vddv
let stage1_delay_ps = 1e12 * (co1_half - ci1_half)
let stage2_delay_ps = 1e12 * (co2_half - co1_half)
let co1_transition_ps = 1e12 * (co1_high - co1_low)
let con1_transition_ps = 1e12 * (con1_low - con1_high)
let con1_skew_ps = 1e12 * (con1_half - co1_half)
let nc2_after_co1_ps = 1e12 * (nc2_half - co1_half)
let con1_at_nc2_half_v = con1_at_nc2_half
let pc2_at_nc2_half_v = pc2_at_nc2_half
* the current that the second stage's CIN returns into the first stage's CON
let cin2_current_at_nc2_half_ua = -1e6 * icin2_at_nc2_half
let ci2_charge_fc = 1e15 * qci2_whole
let ci2_charge_early_fc = 1e15 * qci2_early
let cin2_charge_fc = -1e15 * qcin2_whole
let cin2_charge_early_fc = -1e15 * qcin2_early
print vdd_v co1_end_v con1_end_v co2_end_v
print stage1_delay_ps stage2_delay_ps co1_transition_ps con1_transition_ps con1_skew_ps
print nc2_after_co1_ps con1_at_nc2_half_v pc2_at_nc2_half_v cin2_current_at_nc2_half_ua
print ci2_charge_fc ci2_charge_early_fc cin2_charge_fc cin2_charge_early_fc
* the waveforms that drive the second stage, for cpl_stage_replay.sp
set wr_singlescale
wrdata pair_waves.txt v(CO1) v(CON1)
.endc
.end
