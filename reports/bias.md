# BIAS, TAP and FILL

## 1. Run

Every figure of sections 2 and 3 comes from one run, `signoff run signoff/vosum.toml`, on the
commit "Review repairs: tests that assert what they mean, one region helper, whole-word names,
ruled banners, datasheet documents". The run used extracted netlists (C only) and the corners
of the locked specification. Areas come from the same run (`CELL.area_um2`), and the kit's
areas from its LEF (`sg13g2_stdcell.lef`). The first run, on the commit that drew the three
cells, gave the same figures to the digits shown.

## 2. Bias voltages and currents

The next table gives the figures of the bias and passive benches at both corners, beside their
bounds in signoff/vosum.toml.

| figure | typ 1.20 V 25 C | slow 1.08 V 125 C | bound |
|---|---|---|---|
| VBN (V) | 0.635 | 0.605 | 0.55 to 0.70 |
| VDD - VBP (V) | 0.630 | 0.571 | 0.50 to 0.70 |
| BIAS static current (uA) | 16.8 | 8.1 | at most 30 |
| TAP, FILL current between their nets (nA) | 0 | 0 | at most 1 |

## 3. Area

The next table gives each cell's size and area beside the nearest cell of the kit.

| cell | size (um) | area (um2) | nearest kit cell | kit area (um2) |
|---|---|---|---|---|
| BIAS | 4.80 x 5.04 | 24.19 | none, the kit has no bias cell | none |
| TAP | 0.96 x 5.04 | 4.84 | none, the kit's cells carry their ties | none |
| FILL | 0.48 x 5.04 | 2.42 | sg13g2_fill_1, 0.48 x 3.78 | 1.81 |

Our rows are 12 tracks high against the kit's 9, to hold VBN, VBP and a wider device area, so
every one-site cell has 1.33 times the kit's area.

## 4. Circuit

BIAS drives VBN with a current source into a diode NMOS. The diode NMOS has the length of the
restorer's sink (0.13 um), so VBN follows the sink's threshold over corners.
cells/BIAS/BIAS.cdl gives the sizes of all four devices and the reason for each.
