passive: leakage between the four nets of the cells with no device (TAP, FILL)
* ---------------------------------------------------------------------------------------------
* passive.sp: leakage between the nets of TAP and FILL
* ---------------------------------------------------------------------------------------------
* Each net of each cell has its own source at its level in a row, so any path between two nets
* shows as current in its sources.
xtap VDD1 VSS1 VBN1 VBP1 TAP
xfill VDD2 VSS2 VBN2 VBP2 FILL
vdd1 VDD1 0 {vdd}
vss1 VSS1 0 0
vbn1 VBN1 0 0.6
vbp1 VBP1 0 {vdd - 0.6}
vdd2 VDD2 0 {vdd}
vss2 VSS2 0 0
vbn2 VBN2 0 0.6
vbp2 VBP2 0 {vdd - 0.6}
.control
set num_threads=1
op
let tap_leak_na = 1e9 * vecmax(abs(i(vdd1)) + abs(i(vss1)) + abs(i(vbn1)) + abs(i(vbp1)))
let fill_leak_na = 1e9 * vecmax(abs(i(vdd2)) + abs(i(vss2)) + abs(i(vbn2)) + abs(i(vbp2)))
print tap_leak_na fill_leak_na
.endc
.end
