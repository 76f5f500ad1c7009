* ---------------------------------------------------------------------------------------------
* FA_CSINK_X1.cdl: BBL-PT full adder, current-sink inverter restorer
* ---------------------------------------------------------------------------------------------
* Reference: Tirumalasetty and Avireni, "Modified Level Restorers Using Current Sink and Current
* Source Inverter Structures for BBL-PT Full Adder", sections 2.1 and 2.3, eq. 1 to 3.
*
* 31 devices, not the reference's 23. Carry: the branch-based mirror of eq. 3, both networks
* CI(A+B)+AB; its output X is the inverted carry, so CO = NOT X (MN6/MP6), a true carry.
* Sum: no single-rail NMOS pass network gives A xor B xor CI from {A, B, CI, X, CO} with fewer
* than two input complements, and an input pin passed onto S would see S's load. So AN, CIN and
* BN (MN7/MP7, MN8/MP8, MN16/MP11) feed six pass NMOS that put the inverted sum on the inner
* node SI: A = 1 gives SI = NA = (CI ? BN : CARRY), A = 0 gives SI = NB = (CI ? CARRY : BN).
* CARRY is a private copy of the carry (MN18/MP13 from X), so that S does not wait on the load
* of the CO pin. S = NOT SI (MN17/MP12), a full CMOS output.
* Restorer on SI (section 2.1): the pull-up MP10 is gated by XR, the output of a current-sink
* inverter, MP9 (gate SI) over MN15 (gate VBN, always on, its current set by BIAS). When SI
* rises towards VDD - Vtn, MP9 turns off, MN15 pulls XR low and MP10 lifts SI to VDD. With SI
* low, MP9 and MN15 carry the sink's current from VDD: the cell's static current in half its
* states. VBP passes through unused.
* Sizes: the reference's (PMOS 0.4/0.13, NMOS 0.2/0.13) for the carry and the complements; the
* pass NMOS, the sink, the restorer and the S inverter are the chosen point of the sizing grid
* (cells/FA_CSINK_X1/sizing.toml, report reports/sizing_FA_CSINK_X1.md). MN15, MN17 and MP12 are drawn as
* two fingers each. Widths under 0.30 um are drawn as dogbones.
.SUBCKT FA_CSINK_X1 A B CI S CO VDD VSS VBN VBP
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VBN:I VBP:I
* carry mirror, NMOS: VSS-B-N1-A-X and X-CI-N2-(A|B)-VSS
MN1 N1 B VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MN2 X A N1 VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MN3 X CI N2 VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MN4 N2 A VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MN5 N2 B VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
* carry mirror, PMOS
MP1 P1 B VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MP2 X A P1 VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MP3 X CI P2 VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MP4 P2 A VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MP5 P2 B VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
* CO = NOT X
MN6 CO X VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MP6 CO X VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
* CARRY = NOT X: a private copy of the carry for the pass network
MN18 CARRY X VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MP13 CARRY X VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
* complements for the sum network
MN7 AN A VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MP7 AN A VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN8 CIN CI VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MP8 CIN CI VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MN16 BN B VSS VSS sg13_lv_nmos m=1 w=0.2u l=0.13u ng=1
MP11 BN B VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
* inverted-sum pass network onto SI
MN9 SI A NA VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN10 NA CI BN VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN11 NA CIN CARRY VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN12 SI AN NB VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN13 NB CIN BN VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN14 NB CI CARRY VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* level restorer on SI: current-sink inverter MP9 / MN15 drives the pull-up MP10
MP9 XR SI VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.2u ng=1
MN15 XR VBN VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=2
MP10 SI XR VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.3u ng=1
* S = NOT SI: a full CMOS output, so the restore does not wait on the load of S
MN17 S SI VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=2
MP12 S SI VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=2
.ENDS
