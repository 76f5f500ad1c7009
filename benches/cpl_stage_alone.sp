cpl_stage_alone: one extracted FA_CPL_X1 on ideal carry-in ramps, carry-in rising, A = 1, B = 0
* ---------------------------------------------------------------------------------------------
* cpl_stage_alone.sp: the second carry stage on ideal ramps
* ---------------------------------------------------------------------------------------------
* benches/cpl_stage.py puts the kit's models, the corner, the extracted cell and the parameters
* mid, ci_ramp, cin_ramp, cin_skew, load and a .tran line in front of this deck. CI's ramp
* crosses 50 % at mid and CIN's at mid + cin_skew; each ramp's 0 to 100 % time is its own.
va A 0 {vdd}
van AN 0 0
vb B 0 0
vbn BN 0 {vdd}
vci CI 0 PWL(0 0 {mid - ci_ramp / 2} 0 {mid + ci_ramp / 2} {vdd})
vcin CIN 0 PWL(0 {vdd} {mid + cin_skew - cin_ramp / 2} {vdd} {mid + cin_skew + cin_ramp / 2} 0)
x2 A AN B BN CI CIN S SN CO CON VDD VSS VBN VBP FA_CPL_X1
cs S 0 {load}
cco CO 0 {load}
.control
set num_threads=1
run
meas tran vddv find v(VDD) at=1p
let half = vddv / 2
meas tran ci_half when v(CI)=$&half rise=1
meas tran cin_half when v(CIN)=$&half fall=1
meas tran co_half when v(CO)=$&half rise=1
let last = length(time) - 1
let co_end_v = v(CO)[last]
let vdd_v = vddv
let stage_delay_ps = 1e12 * (co_half - ci_half)
let cin_skew_ps = 1e12 * (cin_half - ci_half)
print vdd_v co_end_v stage_delay_ps cin_skew_ps
.endc
.end
