# FA_CSINK_X1

This datasheet is written by vosum/views/datasheet.py from cells/FA_CSINK_X1/FA_CSINK_X1.cdl, cells/FA_CSINK_X1/FA_CSINK_X1.lef, lef/vosum_site.lef, lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib, and from the kit's $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib. Its Liberty figures come from the characterisation that `make` runs on the netlists that `signoff extract` writes. `make` draws the layout into build/datasheets/FA_CSINK_X1.png from build/gds/FA_CSINK_X1.gds, in the kit's layer colours of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp; the picture is not committed.

## 1. Function

cells/FA_CSINK_X1/FA_CSINK_X1.cdl describes FA_CSINK_X1 in its banner line as "BBL-PT full adder, current-sink inverter restorer".

The next table gives the function of each output as lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib state it.

| output | function |
|---|---|
| S | `A^B^CI` |
| CO | `(A&B)\|(CI&(A\|B))` |

## 2. Ports

The next table gives the ports in the CDL's order, with the direction of the CDL's PININFO and the use of the LEF, and for an input its capacitance from the Liberty of each corner.

| port | direction (cells/FA_CSINK_X1/FA_CSINK_X1.cdl) | use (cells/FA_CSINK_X1/FA_CSINK_X1.lef) | capacitance at typ_1p20V_25C (fF) | capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|---|
| A | input | signal | 7.88 | 7.76 |
| B | input | signal | 7.39 | 7.29 |
| CI | input | signal | 7.40 | 7.31 |
| S | output | signal |  |  |
| CO | output | signal |  |  |
| VDD | inout | power, joined by abutment |  |  |
| VSS | inout | ground, joined by abutment |  |  |
| VBN | input | signal, joined by abutment | no Liberty pin | no Liberty pin |
| VBP | input | signal, joined by abutment | no Liberty pin | no Liberty pin |

In the CDL, VBN reaches the gate of MN15. VBP reaches no device. VBN and VBP come from the row's BIAS. The Liberty figures were taken with an extracted BIAS that draws from a copy of VDD, so BIAS's current is in neither this cell's leakage nor its energy.

## 3. Devices

The next table counts the devices of cells/FA_CSINK_X1/FA_CSINK_X1.cdl by model; a device drawn in several fingers (ng) counts once, and the last column gives the fingers.

| model | devices | fingers |
|---|---|---|
| sg13_lv_nmos | 18 | 20 |
| sg13_lv_pmos | 13 | 14 |
| all | 31 | 34 |

## 4. Size

The next table gives the size from the SIZE line of cells/FA_CSINK_X1/FA_CSINK_X1.lef, in sites of vosum_site (0.48 x 5.04 um, lef/vosum_site.lef).

| width (um) | height (um) | sites | area (um2) |
|---|---|---|---|
| 21.6 | 5.04 | 45 | 108.864 |

## 5. Worst arc

The worst arc of each corner is the one with the largest cell_rise or cell_fall of lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib at the middle point of the 7 x 7 grid, point 4 of 7 on both axes. The next table gives its delay, its output transition and its internal energy, the rise_power or fall_power of its internal_power group.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| arc | B to S | B to S |
| output edge | S rising (cell_rise) | S rising (cell_rise) |
| input transition (ps) | 329.4 | 329.4 |
| load (fF) | 64.8 | 64.8 |
| delay (ps) | 1032 | 1673 |
| output transition (ps) | 434 | 711 |
| internal energy (fJ) | 44.1 | 35.3 |

## 6. Leakage

The next table gives the leakage_power of each input state from lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib. The cell's cell_leakage_power is 12.1 uW at typ_1p20V_25C and 6.35 uW at slow_1p08V_125C.

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| `!A&!B&!CI` | 0.187 nW | 0.885 nW |
| `!A&!B&CI` | 24.2 uW, standing current | 12.7 uW, standing current |
| `!A&B&!CI` | 24.2 uW, standing current | 12.7 uW, standing current |
| `!A&B&CI` | 0.193 nW | 1.22 nW |
| `A&!B&!CI` | 24.2 uW, standing current | 12.7 uW, standing current |
| `A&!B&CI` | 0.185 nW | 1.07 nW |
| `A&B&!CI` | 0.196 nW | 1.28 nW |
| `A&B&CI` | 24.2 uW, standing current | 12.7 uW, standing current |

In the states marked as a standing current, FA_CSINK_X1 draws a steady current from VDD, 20.2 uA at typ_1p20V_25C and 11.8 uA at slow_1p08V_125C (the power over the Liberty's nom_voltage), and this is not leakage. A figure counts as a standing current when it is more than the largest leakage of any cell or state in the kit's Liberty at the same corner, which is 1.58 nW (sg13g2_buf_16) at typ_1p20V_25C and 8.45 nW (sg13g2_buf_16) at slow_1p08V_125C. The kit's sg13g2_xor2_1 has a cell_leakage_power of 0.185 nW at typ_1p20V_25C and 0.862 nW at slow_1p08V_125C in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib.

## 7. Output load

The next table gives the max_capacitance of each output from lib/vosum_typ_1p20V_25C.lib and lib/vosum_slow_1p08V_125C.lib.

| output | typ_1p20V_25C (fF) | slow_1p08V_125C (fF) |
|---|---|---|
| S | 108 | 39.0 |
| CO | 64.8 | 39.0 |

Each max_capacitance is the largest load of the grid at which every characterised edge of the output, driven by the grid's fastest input transition, comes within 50 mV of its rail 2 ns after the input starts, as the full-swing rows ask. Above it the delay tables still give the 50 % crossing, but the output has not finished its restore when those rows read it.

## 8. The kit beside it

A full adder mapped onto the kit's cells takes two sg13g2_xnor2_1, two sg13g2_nor2_1 and one sg13g2_a21oi_1. The next table sets FA_CSINK_X1 beside it, with the kit's sizes from the SIZE lines of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, summed.

| figure | FA_CSINK_X1 | kit-mapped full adder |
|---|---|---|
| width (um) | 21.6 | 13.92 |
| height (um) | 5.04 | 3.78 |
| sites | 45 of 0.48 um | 29 of 0.48 um |
| area (um2) | 108.864 | 52.6176 |

FA_CSINK_X1 takes 2.07 times the area of the kit-mapped full adder.

The next table gives sg13g2_xor2_1's A to X delay from its non_unate timing group in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib, at the middle point of the grid (input transition 329.4 ps, load 64.8 fF), beside FA_CSINK_X1's worst arc.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| FA_CSINK_X1, worst arc (ps) | 1032 | 1673 |
| sg13g2_xor2_1, A to X, cell_rise (ps) | 550 | 807 |
| sg13g2_xor2_1, A to X, cell_fall (ps) | 451 | 663 |
