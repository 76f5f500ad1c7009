# BIAS

This datasheet is written by vosum/views/datasheet.py from cells/BIAS/BIAS.cdl, cells/BIAS/BIAS.lef, lef/vosum_site.lef, lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib, and from the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib. Its Liberty figures come from the characterisation that `make` runs on the netlists that `signoff extract` writes. `make` draws the layout into build/datasheets/BIAS.png from build/gds/BIAS.gds, in the kit's layer colours of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; the picture is not committed.

## 1. Function

cells/BIAS/BIAS.cdl describes BIAS in its banner line as "bias generator for the VBN and VBP tracks". lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib give it no pin and mark it dont_touch and dont_use.

## 2. Ports

The next table gives the ports in the CDL's order, with the direction of the CDL's PININFO and the use of the LEF.

| port | direction (cells/BIAS/BIAS.cdl) | use (cells/BIAS/BIAS.lef) |
|---|---|---|
| VBN | output | signal, joined by abutment |
| VBP | output | signal, joined by abutment |
| VDD | inout | power, joined by abutment |
| VSS | inout | ground, joined by abutment |

In the CDL, VBN reaches the gate of MND and the channels of MND and MPR. VBP reaches the gate of MPD and the channels of MNR and MPD.

## 3. Devices

The next table counts the devices of cells/BIAS/BIAS.cdl by model; a device drawn in several fingers (ng) counts once, and the last column gives the fingers.

| model | devices | fingers |
|---|---|---|
| sg13_lv_nmos | 2 | 2 |
| sg13_lv_pmos | 2 | 2 |
| all | 4 | 4 |

## 4. Size

The next table gives the size from the SIZE line of cells/BIAS/BIAS.lef, in sites of vosum_site (0.48 x 5.04 um, lef/vosum_site.lef).

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 4.8 | 5.04 | 10 | 24.192 |

## 5. Power

lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib give BIAS a cell_leakage_power of 20.1 uW at typ_1p20V_25C and 8.74 uW at slow_1p08V_125C. This is the standing power of a current that BIAS draws from VDD, 16.8 uA at typ_1p20V_25C and 8.09 uA at slow_1p08V_125C (the power over the Liberty's nom_voltage), not leakage. A figure counts as a standing current when it is more than the largest leakage of any cell or state in the kit's Liberty at the same corner, which is 1.58 nW (sg13g2_buf_16) at typ_1p20V_25C and 8.45 nW (sg13g2_buf_16) at slow_1p08V_125C.
