# FA_CPL_X1

This datasheet is written by vosum/views/datasheet.py from cells/FA_CPL_X1/FA_CPL_X1.cdl, cells/FA_CPL_X1/FA_CPL_X1.lef, lef/vosum_site.lef, lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib, and from the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib. Its Liberty figures come from the characterisation that `make` runs on the netlists that `signoff extract` writes. `make` draws the layout into build/datasheets/FA_CPL_X1.png from build/gds/FA_CPL_X1.gds, in the kit's layer colours of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; the picture is not committed.

## 1. Function

cells/FA_CPL_X1/FA_CPL_X1.cdl describes FA_CPL_X1 in its banner line as "CPL full adder, dual rail in and out".

The next table gives the function of each output as lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib state it.

| output | function |
|---|---|
| S | `A^B^CI` |
| SN | `!(A^B^CI)` |
| CO | `(A&B)\|(CI&(A\|B))` |
| CON | `!((A&B)\|(CI&(A\|B)))` |

## 2. Ports

The next table gives the ports in the CDL's order, with the direction of the CDL's PININFO and the use of the LEF, and for an input its capacitance from the Liberty of each corner.

| port | direction (cells/FA_CPL_X1/FA_CPL_X1.cdl) | use (cells/FA_CPL_X1/FA_CPL_X1.lef) | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|---|
| A | input | signal | 10.4 | 10.3 |
| AN | input | signal | 10.8 | 10.8 |
| B | input | signal | 5.41 | 5.44 |
| BN | input | signal | 5.33 | 5.36 |
| CI | input | signal | 12.8 | 12.8 |
| CIN | input | signal | 12.0 | 12.0 |
| S | output | signal |  |  |
| SN | output | signal |  |  |
| CO | output | signal |  |  |
| CON | output | signal |  |  |
| VDD | inout | power, joined by abutment |  |  |
| VSS | inout | ground, joined by abutment |  |  |
| VBN | input | signal, joined by abutment | no Liberty pin | no Liberty pin |
| VBP | input | signal, joined by abutment | no Liberty pin | no Liberty pin |

In the CDL, VBN reaches no device. VBP reaches no device.

In the CDL, A, AN, B, BN, CI and CIN also reach the channels of pass devices. Their capacitance is the charge that an ideal source gives from the start of its ramp to the end of the characterisation window, which includes charge passed on through those channels, and a real driver's strength sets the delay of their arcs, which the block's ripple bench measures.

## 3. Devices

The next table counts the devices of cells/FA_CPL_X1/FA_CPL_X1.cdl by model; a device drawn in several fingers (ng) counts once, and the last column gives the fingers.

| model | devices | fingers |
|---|---|---|
| sg13_lv_nmos | 18 | 18 |
| sg13_lv_pmos | 12 | 12 |
| all | 30 | 30 |

## 4. Size

The next table gives the size from the SIZE line of cells/FA_CPL_X1/FA_CPL_X1.lef, in sites of vosum_site (0.48 x 5.04 um, lef/vosum_site.lef).

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 20.64 | 5.04 | 43 | 104.026 |

## 5. Worst arc

The worst arc of each corner is the one with the largest cell_rise or cell_fall of lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib at the middle point of the 7 x 7 grid, point 4 of 7 on both axes. The next table gives its delay, its output transition and its internal energy, the rise_power or fall_power of its internal_power group.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| arc | A to CON | A to CON |
| output edge | CON rising (cell_rise) | CON rising (cell_rise) |
| input transition (ps) | 329.4 | 329.4 |
| load (fF) | 64.8 | 64.8 |
| delay (ps) | 951 | 1443 |
| output transition (ps) | 733 | 1152 |
| internal energy (fJ) | 44.1 | 34.6 |

## 6. Leakage

The next table gives the leakage_power of each input state from lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib. The cell's cell_leakage_power is 0.226 nW at typ_1p20V_25C and 1.15 nW at slow_1p08V_125C.

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| `!A&!B&!CI` | 0.223 nW | 1.13 nW |
| `!A&!B&CI` | 0.229 nW | 1.16 nW |
| `!A&B&!CI` | 0.223 nW | 1.13 nW |
| `!A&B&CI` | 0.229 nW | 1.16 nW |
| `A&!B&!CI` | 0.229 nW | 1.16 nW |
| `A&!B&CI` | 0.223 nW | 1.13 nW |
| `A&B&!CI` | 0.229 nW | 1.16 nW |
| `A&B&CI` | 0.223 nW | 1.13 nW |

No state draws a standing current. A figure counts as a standing current when it is more than the largest leakage of any cell or state in the kit's Liberty at the same corner, which is 1.58 nW (sg13g2_buf_16) at typ_1p20V_25C and 8.45 nW (sg13g2_buf_16) at slow_1p08V_125C. The kit's sg13g2_xor2_1 has a cell_leakage_power of 0.185 nW at typ_1p20V_25C and 0.862 nW at slow_1p08V_125C in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib.

## 7. Output load

The next table gives the max_capacitance of each output from lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib.

| output | typ_1p20V_25C (fF) | slow_1p08V_125C (fF) |
|---|---|---|
| S | 64.8 | 39.0 |
| SN | 64.8 | 39.0 |
| CO | 64.8 | 39.0 |
| CON | 64.8 | 39.0 |

Each max_capacitance is the largest load of the grid at which every characterised edge of the output, driven by the grid's fastest input transition, comes within 50 mV of its rail 2 ns after the input starts, as the full-swing rows ask. Above it the delay tables still give the 50 % crossing, but the output has not finished its restore when those rows read it.

## 8. The kit beside it

A full adder mapped onto the kit's cells takes two sg13g2_xnor2_1, two sg13g2_nor2_1 and one sg13g2_a21oi_1. The next table sets FA_CPL_X1 beside it, with the kit's sizes from the SIZE lines of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, summed.

| figure | FA_CPL_X1 | kit-mapped full adder |
|---|---|---|
| width (um) | 20.64 | 13.92 |
| height (um) | 5.04 | 3.78 |
| sites | 43 of 0.48 um | 29 of 0.48 um |
| area (um2) | 104.026 | 52.6176 |

FA_CPL_X1 takes 1.98 times the area of the kit-mapped full adder.

The next table gives sg13g2_xor2_1's A to X delay from its non_unate timing group in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, at the middle point of the grid (input transition 329.4 ps, load 64.8 fF), beside FA_CPL_X1's worst arc.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| FA_CPL_X1, worst arc (ps) | 951 | 1443 |
| sg13g2_xor2_1, A to X, cell_rise (ps) | 550 | 807 |
| sg13g2_xor2_1, A to X, cell_fall (ps) | 451 | 663 |
