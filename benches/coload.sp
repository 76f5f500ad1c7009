coload: CI to S delay of FA_CSINK_X1 with 2 fF and with 300 fF on CO
* ---------------------------------------------------------------------------------------------
* coload.sp: does S wait on the load of the CO pin
* ---------------------------------------------------------------------------------------------
* A = 1 and B = 0, so that each CI edge switches both S (= NOT CI) and CO (= CI). Two copies of
* the cell differ only in the load on CO; S carries 20 fF on both. Delays are 50 % to 50 %.
* csink_s_co_load_pct is the larger change of the CI to S delay, over both edges, in % of the
* delay with 2 fF on CO.
vdd VDD 0 {vdd}
vss VSS 0 0
ehalf HALF 0 VDD 0 0.5
ebias VDDB 0 VDD 0 1
xbias VBN VBP VDDB VSS BIAS
xlight A B CI S_light CO_light VDD VSS VBN VBP FA_CSINK_X1
xheavy A B CI S_heavy CO_heavy VDD VSS VBN VBP FA_CSINK_X1
cs_light S_light 0 20f
cs_heavy S_heavy 0 20f
cc_light CO_light 0 2f
cc_heavy CO_heavy 0 300f
va A 0 {vdd}
vb B 0 0
vci CI 0 PWL(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0)
.control
set num_threads=1
tran 2p 20n
meas tran ci_rise when v(CI)=v(HALF) rise=1
meas tran ci_fall when v(CI)=v(HALF) fall=1
meas tran light_fall when v(S_light)=v(HALF) fall=1
meas tran light_rise when v(S_light)=v(HALF) rise=1
meas tran heavy_fall when v(S_heavy)=v(HALF) fall=1
meas tran heavy_rise when v(S_heavy)=v(HALF) rise=1
let csink_ci_s_fall_light_ps = 1e12 * (light_fall - ci_rise)
let csink_ci_s_fall_heavy_ps = 1e12 * (heavy_fall - ci_rise)
let csink_ci_s_rise_light_ps = 1e12 * (light_rise - ci_fall)
let csink_ci_s_rise_heavy_ps = 1e12 * (heavy_rise - ci_fall)
let change = vector(2)
let change[0] = abs(csink_ci_s_fall_heavy_ps - csink_ci_s_fall_light_ps) / csink_ci_s_fall_light_ps
let change[1] = abs(csink_ci_s_rise_heavy_ps - csink_ci_s_rise_light_ps) / csink_ci_s_rise_light_ps
let csink_s_co_load_pct = 100 * vecmax(change)
print csink_ci_s_fall_light_ps csink_ci_s_fall_heavy_ps csink_ci_s_rise_light_ps csink_ci_s_rise_heavy_ps
print csink_s_co_load_pct
.endc
.end
