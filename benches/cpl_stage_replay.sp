cpl_stage_replay: one extracted FA_CPL_X1 on the carry waveforms that cpl_stage.sp recorded
* ---------------------------------------------------------------------------------------------
* cpl_stage_replay.sp: the second carry stage on recorded waveforms
* ---------------------------------------------------------------------------------------------
* benches/cpl_stage.py puts the kit's models, the corner, the extracted cell and the parameters
* load and a .tran line in front of this deck, and writes pair_waves.txt beside it, the
* waveforms that cpl_stage.sp recorded or a copy with one of them replaced by a ramp. Its two
* columns, the first stage's CO and CON, drive CI and CIN through ideal sources, so that the
* stage sees the voltages of the pair with no driver behind them.
va A 0 {vdd}
van AN 0 0
vb B 0 0
vbn BN 0 {vdd}
areplay %vd([CI 0 CIN 0]) replay
.model replay filesource (file="pair_waves.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
x2 A AN B BN CI CIN S SN CO CON VDD VSS VBN VBP FA_CPL_X1
cs S 0 {load}
cco CO 0 {load}
.control
set num_threads=1
run
meas tran vddv find v(VDD) at=1p
let half = vddv / 2
meas tran ci_half when v(CI)=$&half rise=1
meas tran co_half when v(CO)=$&half rise=1
let last = length(time) - 1
let co_end_v = v(CO)[last]
let vdd_v = vddv
let stage_delay_ps = 1e12 * (co_half - ci_half)
print vdd_v co_end_v stage_delay_ps
.endc
.end
