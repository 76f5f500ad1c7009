* ---------------------------------------------------------------------------------------------
* BIAS.cdl: bias generator for the VBN and VBP tracks
* ---------------------------------------------------------------------------------------------
* VBN branch: MPR, a PMOS current source (gate at VSS, L = 0.70 um), feeds MND, a diode NMOS of
* the restorer sink's length (0.13 um), so VBN mirrors a current into every current-sink
* restorer of the row and tracks the sink's threshold over corners. FA_CSINK_X1's sink
* (0.8/0.13) is 5.3 times as wide as MND. MPR's length sets VBN for the slow corner
* (1.08 V, 125 C); benches/bias.sp measures it.
* VBP branch: MNR, an NMOS current sink (gate at VDD, L = 2.0 um), loads MPD, a diode PMOS of
* the current source's length (0.13 um), so VBP mirrors a current into every current-source
* restorer of the row.
* The tracks carry gate loads only. Sources reach the tie strips through Activ.
.SUBCKT BIAS VBN VBP VDD VSS
*.PININFO VBN:O VBP:O VDD:B VSS:B
MND VBN VBN VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPR VBN VSS VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.70u ng=1
MNR VBP VDD VSS VSS sg13_lv_nmos m=1 w=0.15u l=2.00u ng=1
MPD VBP VBP VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
.ENDS
