* ---------------------------------------------------------------------------------------------
* TAP.cdl: well and substrate ties, no device
* ---------------------------------------------------------------------------------------------
* The ntap1 strip ties the well to VDD and the ptap1 strip the substrate to VSS; both are wires
* to LVS, so the cell holds no device. VBN and VBP pass through.
.SUBCKT TAP VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:B VBP:B
.ENDS
