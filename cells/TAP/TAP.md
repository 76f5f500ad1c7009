# TAP

This datasheet is written by vosum/views/datasheet.py from cells/TAP/TAP.cdl, cells/TAP/TAP.lef, lef/vosum_site.lef, lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib, and from the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib. Its Liberty figures come from the characterisation that `make` runs on the netlists that `signoff extract` writes. `make` draws the layout into build/datasheets/TAP.png from build/gds/TAP.gds, in the kit's layer colours of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; the picture is not committed.

## 1. Function

cells/TAP/TAP.cdl describes TAP in its banner line as "well and substrate ties, no device". lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib give it no pin and mark it dont_touch, dont_use and is_tap_cell.

## 2. Ports

The next table gives the ports in the CDL's order, with the direction of the CDL's PININFO and the use of the LEF.

| port | direction (cells/TAP/TAP.cdl) | use (cells/TAP/TAP.lef) |
|---|---|---|
| VDD | inout | power, joined by abutment |
| VSS | inout | ground, joined by abutment |
| VBN | inout | signal, joined by abutment |
| VBP | inout | signal, joined by abutment |

In the CDL, VBN reaches no device. VBP reaches no device.

## 3. Devices

cells/TAP/TAP.cdl holds no device.

## 4. Size

The next table gives the size from the SIZE line of cells/TAP/TAP.lef, in sites of vosum_site (0.48 x 5.04 um, lef/vosum_site.lef).

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 0.96 | 5.04 | 2 | 4.8384 |

## 5. Power

lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib give TAP a cell_leakage_power of 0 W at typ_1p20V_25C and 0 W at slow_1p08V_125C.
