# rca8_all block

This report was written on 2026-12-20 17:04 UTC by blocks/rca8/report.py from the folder
build/block, which the command `make block` writes. The tree was at commit
bb704ef07f63f6917b5e147f20ac5ec6609c41ce (`git describe --always --dirty` gives bb704ef). The
report's process could use 2 cores (os.sched_getaffinity), and OpenROAD ran the route step on 2
threads.

## 1. Floorplan

The die comes from the DIEAREA of 6_final.def. The core is the box of its ROW lines, with the
width and height of vosum_site from the site's LEF. The table below gives their sizes.

| figure | value |
|---|---|
| die | 94.08 x 55.44 um, 5215.8 um2 |
| core | 89.28 x 45.36 um, 4049.7 um2 |
| rows | 9 of 186 sites |
| utilisation, every cell | 100.0 % |
| utilisation, without TAP and FILL | 87.6 % |

Utilisation is the sum of the placed cells' areas, each from the SIZE of its LEF, over the
core's area.

## 2. Instances

The COMPONENTS section of 6_final.def holds 223 instances. The next table counts them by cell.

| cell | instances | area of one (um2) | area of all (um2) |
|---|---|---|---|
| FILL | 172 | 2.42 | 416.1 |
| TAP | 18 | 4.84 | 87.1 |
| BIAS | 9 | 24.19 | 217.7 |
| FA_CPL_X1 | 8 | 104.03 | 832.2 |
| FA_CSINK_X1 | 8 | 108.86 | 870.9 |
| FA_CSRC_X1 | 8 | 203.21 | 1625.7 |

## 3. Routing

The router's figures are the detailed router's summary at the end of 3_route.log, which prints
whole micrometres cut down. The second reading sums the routed segments of the NETS section of
6_final.def point to point. The table below gives both for each routing layer; the router puts
the total at 2234 um.

| layer | router (um) | DEF reading (um) |
|---|---|---|
| Metal1 | 0 | 0.00 |
| Metal2 | 832 | 832.98 |
| Metal3 | 1388 | 1388.22 |
| Metal4 | 13 | 13.02 |
| Metal5 | 0 | 0.00 |
| TopMetal1 | 0 | 0.00 |
| TopMetal2 | 0 | 0.00 |

The two readings agree within 5 % on every layer.

The router's up-via summary counts 287 vias. The next table gives them by cut layer, each cut
named from the kit's tech LEF.

| cut layer | joins | vias |
|---|---|---|
| Cont | GatPoly to Metal1 | 0 |
| Via1 | Metal1 to Metal2 | 160 |
| Via2 | Metal2 to Metal3 | 123 |
| Via3 | Metal3 to Metal4 | 4 |
| Via4 | Metal4 to Metal5 | 0 |
| TopVia1 | Metal5 to TopMetal1 | 0 |
| TopVia2 | TopMetal1 to TopMetal2 | 0 |

The detailed router ended with 0 violations, the last count in 3_route.log. The report
route_drc.rpt lists none.

## 4. Step times

Each step's wall time is its STEP.seconds file, which the block target writes around the step's
command. The table below lists them.

| step | wall time (s) |
|---|---|
| 1_floorplan | 0.3 |
| 2_pdn | 0.3 |
| 3_route | 32.0 |
| 4_finish | 0.2 |
| 5_merge | 0.4 |
| all steps | 33.2 |

## 5. Picture

The routed block, drawn by KLayout from 6_final.gds in the kit's layer colours, is
build/block/rca8_all.png. It is written with this report and not committed.
