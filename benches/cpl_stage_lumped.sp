cpl_stage_lumped: the first FA_CPL_X1 carry stage with capacitors in place of the second
* ---------------------------------------------------------------------------------------------
* cpl_stage_lumped.sp: the first carry stage on lumped loads
* ---------------------------------------------------------------------------------------------
* benches/cpl_stage.py puts the kit's models, the corner, the extracted cell and the parameters
* mid, ci_ramp, co_load, con_load and a .tran line in front of this deck. CI and CIN are the
* ramps of cpl_stage.sp; CO and CON carry co_load and con_load in place of the second stage's CI
* and CIN.
va A 0 {vdd}
van AN 0 0
vb B 0 0
vbn BN 0 {vdd}
vci CI 0 PWL(0 0 {mid - ci_ramp / 2} 0 {mid + ci_ramp / 2} {vdd})
vcin CIN 0 PWL(0 {vdd} {mid - ci_ramp / 2} {vdd} {mid + ci_ramp / 2} 0)
x1 A AN B BN CI CIN S SN CO CON VDD VSS VBN VBP FA_CPL_X1
cco CO 0 {co_load}
ccon CON 0 {con_load}
.control
set num_threads=1
run
meas tran vddv find v(VDD) at=1p
let half = vddv / 2
let low = 0.2 * vddv
let high = 0.8 * vddv
meas tran ci_half when v(CI)=$&half rise=1
meas tran co_half when v(CO)=$&half rise=1
meas tran con_half when v(CON)=$&half fall=1
meas tran co_low when v(CO)=$&low rise=1
meas tran co_high when v(CO)=$&high rise=1
meas tran con_high when v(CON)=$&high fall=1
meas tran con_low when v(CON)=$&low fall=1
let last = length(time) - 1
let co_end_v = v(CO)[last]
let con_end_v = v(CON)[last]
let vdd_v = vddv
let stage_delay_ps = 1e12 * (co_half - ci_half)
let co_transition_ps = 1e12 * (co_high - co_low)
let con_transition_ps = 1e12 * (con_low - con_high)
let con_skew_ps = 1e12 * (con_half - co_half)
print vdd_v co_end_v con_end_v stage_delay_ps co_transition_ps con_transition_ps con_skew_ps
.endc
.end
