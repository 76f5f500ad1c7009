bias: VBN, VBP and static current of one BIAS cell
* ---------------------------------------------------------------------------------------------
* bias.sp: operating point of one BIAS cell
* ---------------------------------------------------------------------------------------------
* The tracks carry no DC load, as in a row, where they reach gates only.
xbias VBN VBP VDD VSS BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
.control
set num_threads=1
op
let vbn_v = v(VBN)
* source-gate voltage VBP gives a PMOS
let vbp_vsg_v = v(VDD) - v(VBP)
let idd_ua = -i(vdd) * 1e6
print vbn_v vbp_vsg_v idd_ua
.endc
.end
