* ---------------------------------------------------------------------------------------------
* FILL.cdl: one site of rails and tracks, no device
* ---------------------------------------------------------------------------------------------
.SUBCKT FILL VDD VSS VBN VBP
*.PININFO VDD:B VSS:B VBN:B VBP:B
.ENDS
