# rca8_all ripple beside OpenSTA

This report was written on 2026-12-20 22:46 UTC by blocks/rca8/ripple.py (`make ripple`), with
the tree at commit 0e6a29f6ad4026f21247e50e3741257ee2453c7e (`git describe --always --dirty`
gives 0e6a29f). Its ngspice figures are those of the ripple bench in the run of
`signoff run signoff/rca8.toml` that ended on 2026-12-20 22:15 UTC with SIGNOFF PASS, whose
logs it read in build/signoff/rca8 and whose deck and layout are the tree's, and its OpenSTA
figures come from the runs in build/block/sta.

## 1. Method

The bench `benches/rca8_ripple.sp` runs on the block that signoff extracts from the routed
layout. Each chain's carry-in is a straight ramp of 96.6 ps from 20 to 80 %, the input
transition that the Liberty's tables assume, and every sum bit and the last carry-out carry 20
fF. The carry ripples only where every bit propagates, so the bench holds each chain in the two
propagate states, A = 1, B = 0 on every bit and then A = 0, B = 1, and steps the carry-in up
and down in each. A delay runs from the carry-in's 50 % crossing to the output's.

OpenSTA reads the committed Liberty of each corner, the block's Verilog and a SPEF that
blocks/rca8/spef.py writes from the netlist that signoff extracts and the bench simulates: each
routed net's capacitance there, less the wiring of its pins inside the cells, which their
Liberty holds since it was characterised on the cells' own extraction. Both sides thus see the
same wiring, and the comparison judges the Liberty and the delay calculation alone. OpenSTA
takes the same input transition and loads, and gives the latest arrival at each output after
the carry-in's edge. On the dual-rail chain it is asked for the paths from the carry-in and
from its complement and takes the later, but the Liberty holds arcs from the true inputs only,
each characterised with its complement ramping at the same time, so every path starts at the
carry-in. Its tables hold the slowest side state of each arc, so it is set beside the slower of
the two propagate states.

A second OpenSTA column reads the SPEF of OpenROAD's extraction of the routed wires, with the
rules of the flow's ihp-sg13g2 platform (the kit holds no extraction rules of its own). On the
carry nets it gives 0.55 to 0.9 times the routed capacitance of signoff's extraction, so it is
printed beside the other and judged by no bound.

The criterion is the specification's: OpenSTA's carry path, from the carry-in to the last
carry-out, within 10 % of the extracted ripple, per chain, carry-in edge and corner. A miss
stands in signoff/pending. The sum bits' differences are printed beside it and judged by no
bound.

## 2. csink chain at typ_1p20V_25C

The table gives the delay in ps from the carry-in's edge to each output of the csink chain at
typ_1p20V_25C, in both propagate states, and OpenSTA's beside the slower, with their difference
in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 538 | 696 | 699 | +0.4 | 700 | +0.5 |
| rise | s1 | 891 | 1040 | 987 | -5.1 | 970 | -6.7 |
| rise | s2 | 1189 | 1332 | 1264 | -5.1 | 1236 | -7.2 |
| rise | s3 | 1620 | 1744 | 1654 | -5.1 | 1590 | -8.8 |
| rise | s4 | 1976 | 2121 | 1964 | -7.4 | 1866 | -12.0 |
| rise | s5 | 2297 | 2430 | 2268 | -6.6 | 2148 | -11.6 |
| rise | s6 | 2686 | 2807 | 2623 | -6.6 | 2486 | -11.4 |
| rise | s7 | 3035 | 3169 | 2940 | -7.2 | 2771 | -12.6 |
| rise | co | 2840 | 2826 | 2598 | -8.5 | 2430 | -14.4 |
| fall | s0 | 686 | 480 | 683 | -0.5 | 684 | -0.4 |
| fall | s1 | 1051 | 845 | 992 | -5.6 | 975 | -7.3 |
| fall | s2 | 1353 | 1158 | 1288 | -4.8 | 1261 | -6.8 |
| fall | s3 | 1776 | 1589 | 1697 | -4.4 | 1634 | -8.0 |
| fall | s4 | 2152 | 1970 | 2026 | -5.9 | 1930 | -10.3 |
| fall | s5 | 2475 | 2303 | 2349 | -5.1 | 2231 | -9.9 |
| fall | s6 | 2868 | 2707 | 2722 | -5.1 | 2589 | -9.7 |
| fall | s7 | 3234 | 3077 | 3059 | -5.4 | 2894 | -10.5 |
| fall | co | 2912 | 2974 | 2757 | -7.3 | 2594 | -12.8 |

## 3. csrc chain at typ_1p20V_25C

The table gives the delay in ps from the carry-in's edge to each output of the csrc chain at
typ_1p20V_25C, in both propagate states, and OpenSTA's beside the slower, with their difference
in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 656 | 961 | 953 | -0.8 | 947 | -1.5 |
| rise | s1 | 1112 | 1331 | 1317 | -1.0 | 1314 | -1.2 |
| rise | s2 | 1582 | 1799 | 1756 | -2.4 | 1747 | -2.9 |
| rise | s3 | 1965 | 2198 | 2123 | -3.4 | 2116 | -3.7 |
| rise | s4 | 2506 | 2719 | 2642 | -2.8 | 2586 | -4.9 |
| rise | s5 | 2928 | 3160 | 3053 | -3.4 | 2976 | -5.8 |
| rise | s6 | 3413 | 3650 | 3548 | -2.8 | 3428 | -6.1 |
| rise | s7 | 3861 | 4109 | 3975 | -3.2 | 3831 | -6.7 |
| rise | co | 3470 | 3521 | 3372 | -4.2 | 3231 | -8.2 |
| fall | s0 | 888 | 694 | 912 | +2.7 | 903 | +1.7 |
| fall | s1 | 1270 | 1104 | 1277 | +0.6 | 1276 | +0.4 |
| fall | s2 | 1736 | 1585 | 1726 | -0.5 | 1719 | -0.9 |
| fall | s3 | 2122 | 1985 | 2097 | -1.2 | 2095 | -1.3 |
| fall | s4 | 2656 | 2539 | 2623 | -1.2 | 2572 | -3.1 |
| fall | s5 | 3058 | 2954 | 3037 | -0.7 | 2969 | -2.9 |
| fall | s6 | 3571 | 3480 | 3539 | -0.9 | 3428 | -4.0 |
| fall | s7 | 3991 | 3913 | 3973 | -0.5 | 3840 | -3.8 |
| fall | co | 3482 | 3591 | 3436 | -4.3 | 3308 | -7.9 |

## 4. cpl chain at typ_1p20V_25C

The table gives the delay in ps from the carry-in's edge to each output of the cpl chain at
typ_1p20V_25C, in both propagate states, and OpenSTA's beside the slower, with their difference
in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 299 | 299 | 301 | +0.8 | 299 | -0.0 |
| rise | s1 | 704 | 704 | 566 | -19.6 | 539 | -23.4 |
| rise | s2 | 1120 | 1120 | 828 | -26.1 | 780 | -30.4 |
| rise | s3 | 1521 | 1521 | 1074 | -29.4 | 1013 | -33.4 |
| rise | s4 | 1980 | 1980 | 1434 | -27.6 | 1350 | -31.8 |
| rise | s5 | 2388 | 2388 | 1696 | -29.0 | 1590 | -33.4 |
| rise | s6 | 2811 | 2810 | 1970 | -29.9 | 1838 | -34.6 |
| rise | s7 | 3238 | 3237 | 2260 | -30.2 | 2092 | -35.4 |
| rise | co | 3304 | 3303 | 2272 | -31.2 | 2103 | -36.4 |
| fall | s0 | 325 | 325 | 324 | -0.2 | 321 | -1.2 |
| fall | s1 | 782 | 782 | 695 | -11.1 | 675 | -13.6 |
| fall | s2 | 1204 | 1204 | 1056 | -12.3 | 1025 | -14.9 |
| fall | s3 | 1595 | 1595 | 1403 | -12.1 | 1366 | -14.4 |
| fall | s4 | 2054 | 2054 | 1839 | -10.5 | 1785 | -13.1 |
| fall | s5 | 2447 | 2447 | 2199 | -10.1 | 2130 | -12.9 |
| fall | s6 | 2878 | 2878 | 2569 | -10.7 | 2485 | -13.6 |
| fall | s7 | 3308 | 3308 | 2949 | -10.9 | 2844 | -14.0 |
| fall | co | 3283 | 3283 | 2955 | -10.0 | 2850 | -13.2 |

## 5. csink chain at slow_1p08V_125C

The table gives the delay in ps from the carry-in's edge to each output of the csink chain at
slow_1p08V_125C, in both propagate states, and OpenSTA's beside the slower, with their
difference in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 867 | 1136 | 1144 | +0.7 | 1145 | +0.8 |
| rise | s1 | 1458 | 1722 | 1634 | -5.1 | 1605 | -6.8 |
| rise | s2 | 1958 | 2214 | 2103 | -5.0 | 2056 | -7.1 |
| rise | s3 | 2678 | 2907 | 2759 | -5.1 | 2652 | -8.8 |
| rise | s4 | 3292 | 3550 | 3282 | -7.6 | 3119 | -12.1 |
| rise | s5 | 3823 | 4069 | 3795 | -6.7 | 3595 | -11.6 |
| rise | s6 | 4477 | 4707 | 4393 | -6.7 | 4166 | -11.5 |
| rise | s7 | 5069 | 5318 | 4927 | -7.4 | 4648 | -12.6 |
| rise | co | 4755 | 4744 | 4354 | -8.4 | 4077 | -14.3 |
| fall | s0 | 1138 | 790 | 1134 | -0.3 | 1135 | -0.3 |
| fall | s1 | 1749 | 1404 | 1653 | -5.5 | 1624 | -7.2 |
| fall | s2 | 2253 | 1927 | 2152 | -4.5 | 2104 | -6.6 |
| fall | s3 | 2967 | 2655 | 2841 | -4.2 | 2733 | -7.9 |
| fall | s4 | 3603 | 3296 | 3395 | -5.8 | 3230 | -10.4 |
| fall | s5 | 4141 | 3853 | 3939 | -4.9 | 3736 | -9.8 |
| fall | s6 | 4804 | 4535 | 4568 | -4.9 | 4339 | -9.7 |
| fall | s7 | 5420 | 5156 | 5135 | -5.3 | 4850 | -10.5 |
| fall | co | 4868 | 4974 | 4616 | -7.2 | 4334 | -12.9 |

## 6. csrc chain at slow_1p08V_125C

The table gives the delay in ps from the carry-in's edge to each output of the csrc chain at
slow_1p08V_125C, in both propagate states, and OpenSTA's beside the slower, with their
difference in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 1293 | 1805 | 1790 | -0.9 | 1778 | -1.5 |
| rise | s1 | 2038 | 2425 | 2401 | -1.0 | 2395 | -1.2 |
| rise | s2 | 2820 | 3206 | 3133 | -2.3 | 3117 | -2.8 |
| rise | s3 | 3464 | 3874 | 3745 | -3.3 | 3733 | -3.6 |
| rise | s4 | 4354 | 4737 | 4610 | -2.7 | 4515 | -4.7 |
| rise | s5 | 5073 | 5485 | 5294 | -3.5 | 5164 | -5.9 |
| rise | s6 | 5874 | 6299 | 6118 | -2.9 | 5917 | -6.1 |
| rise | s7 | 6638 | 7078 | 6830 | -3.5 | 6589 | -6.9 |
| rise | co | 5784 | 5874 | 5597 | -4.7 | 5363 | -8.7 |
| fall | s0 | 1497 | 1150 | 1546 | +3.3 | 1531 | +2.2 |
| fall | s1 | 2142 | 1850 | 2164 | +1.0 | 2160 | +0.8 |
| fall | s2 | 2932 | 2665 | 2924 | -0.3 | 2910 | -0.8 |
| fall | s3 | 3584 | 3338 | 3550 | -1.0 | 3543 | -1.1 |
| fall | s4 | 4494 | 4282 | 4444 | -1.1 | 4352 | -3.2 |
| fall | s5 | 5178 | 4986 | 5143 | -0.7 | 5021 | -3.0 |
| fall | s6 | 6052 | 5880 | 5994 | -1.0 | 5798 | -4.2 |
| fall | s7 | 6765 | 6616 | 6728 | -0.6 | 6494 | -4.0 |
| fall | co | 5880 | 6057 | 5788 | -4.4 | 5562 | -8.2 |

## 7. cpl chain at slow_1p08V_125C

The table gives the delay in ps from the carry-in's edge to each output of the cpl chain at
slow_1p08V_125C, in both propagate states, and OpenSTA's beside the slower, with their
difference in percent of the slower.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 | OpenSTA | difference (%) | OpenSTA, OpenROAD's extraction | difference (%) |
|---|---|---|---|---|---|---|---|
| rise | s0 | 479 | 479 | 484 | +1.0 | 479 | +0.0 |
| rise | s1 | 1178 | 1178 | 914 | -22.4 | 869 | -26.2 |
| rise | s2 | 1891 | 1891 | 1342 | -29.1 | 1263 | -33.2 |
| rise | s3 | 2582 | 2582 | 1743 | -32.5 | 1643 | -36.4 |
| rise | s4 | 3374 | 3374 | 2331 | -30.9 | 2195 | -34.9 |
| rise | s5 | 4080 | 4080 | 2756 | -32.4 | 2585 | -36.6 |
| rise | s6 | 4805 | 4804 | 3205 | -33.3 | 2990 | -37.8 |
| rise | s7 | 5537 | 5535 | 3677 | -33.6 | 3406 | -38.5 |
| rise | co | 5629 | 5627 | 3679 | -34.6 | 3406 | -39.5 |
| fall | s0 | 500 | 500 | 501 | +0.1 | 495 | -1.0 |
| fall | s1 | 1283 | 1283 | 1145 | -10.7 | 1110 | -13.5 |
| fall | s2 | 2008 | 2008 | 1770 | -11.8 | 1714 | -14.6 |
| fall | s3 | 2679 | 2680 | 2371 | -11.5 | 2304 | -14.0 |
| fall | s4 | 3470 | 3470 | 3124 | -10.0 | 3028 | -12.7 |
| fall | s5 | 4149 | 4149 | 3746 | -9.7 | 3625 | -12.6 |
| fall | s6 | 4888 | 4889 | 4387 | -10.3 | 4239 | -13.3 |
| fall | s7 | 5628 | 5629 | 5044 | -10.4 | 4859 | -13.7 |
| fall | co | 5614 | 5614 | 5076 | -9.6 | 4891 | -12.9 |

## 8. csink chain at fast_1p32V_m40C

The table gives the delay in ps from the carry-in's edge to each output of the csink chain at
fast_1p32V_m40C, in both propagate states. The library has no Liberty at fast_1p32V_m40C, so
OpenSTA does not run there.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 |
|---|---|---|---|
| rise | s0 | 365 | 465 |
| rise | s1 | 586 | 684 |
| rise | s2 | 776 | 870 |
| rise | s3 | 1050 | 1128 |
| rise | s4 | 1270 | 1365 |
| rise | s5 | 1477 | 1562 |
| rise | s6 | 1723 | 1799 |
| rise | s7 | 1943 | 2028 |
| rise | co | 1811 | 1802 |
| fall | s0 | 443 | 316 |
| fall | s1 | 674 | 546 |
| fall | s2 | 864 | 741 |
| fall | s3 | 1129 | 1010 |
| fall | s4 | 1367 | 1252 |
| fall | s5 | 1569 | 1458 |
| fall | s6 | 1818 | 1712 |
| fall | s7 | 2047 | 1947 |
| fall | co | 1844 | 1880 |

## 9. csrc chain at fast_1p32V_m40C

The table gives the delay in ps from the carry-in's edge to each output of the csrc chain at
fast_1p32V_m40C, in both propagate states. The library has no Liberty at fast_1p32V_m40C, so
OpenSTA does not run there.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 |
|---|---|---|---|
| rise | s0 | 351 | 536 |
| rise | s1 | 630 | 772 |
| rise | s2 | 924 | 1067 |
| rise | s3 | 1163 | 1314 |
| rise | s4 | 1505 | 1645 |
| rise | s5 | 1759 | 1911 |
| rise | s6 | 2068 | 2220 |
| rise | s7 | 2339 | 2502 |
| rise | co | 2177 | 2210 |
| fall | s0 | 569 | 450 |
| fall | s1 | 812 | 707 |
| fall | s2 | 1106 | 1012 |
| fall | s3 | 1349 | 1264 |
| fall | s4 | 1686 | 1614 |
| fall | s5 | 1938 | 1875 |
| fall | s6 | 2261 | 2207 |
| fall | s7 | 2525 | 2480 |
| fall | co | 2206 | 2279 |

## 10. cpl chain at fast_1p32V_m40C

The table gives the delay in ps from the carry-in's edge to each output of the cpl chain at
fast_1p32V_m40C, in both propagate states. The library has no Liberty at fast_1p32V_m40C, so
OpenSTA does not run there.

| carry-in | output | A = 1, B = 0 | A = 0, B = 1 |
|---|---|---|---|
| rise | s0 | 202 | 202 |
| rise | s1 | 458 | 458 |
| rise | s2 | 729 | 729 |
| rise | s3 | 986 | 986 |
| rise | s4 | 1281 | 1281 |
| rise | s5 | 1542 | 1542 |
| rise | s6 | 1818 | 1817 |
| rise | s7 | 2095 | 2094 |
| rise | co | 2147 | 2146 |
| fall | s0 | 219 | 219 |
| fall | s1 | 517 | 517 |
| fall | s2 | 792 | 792 |
| fall | s3 | 1045 | 1045 |
| fall | s4 | 1340 | 1340 |
| fall | s5 | 1594 | 1594 |
| fall | s6 | 1873 | 1873 |
| fall | s7 | 2151 | 2151 |
| fall | co | 2125 | 2125 |

## 11. Criterion

The next table holds the carry path of each chain, carry-in edge and corner where OpenSTA runs,
and whether OpenSTA is within 10 % of the slower state.

| chain | carry-in | corner | ngspice, slower state (ps) | OpenSTA (ps) | difference (%) | result |
|---|---|---|---|---|---|---|
| csink | rise | typ_1p20V_25C | 2840 (A = 1, B = 0) | 2598 | -8.51 | within |
| csink | fall | typ_1p20V_25C | 2974 (A = 0, B = 1) | 2757 | -7.28 | within |
| csrc | rise | typ_1p20V_25C | 3521 (A = 0, B = 1) | 3372 | -4.24 | within |
| csrc | fall | typ_1p20V_25C | 3591 (A = 0, B = 1) | 3436 | -4.31 | within |
| cpl | rise | typ_1p20V_25C | 3304 (A = 1, B = 0) | 2272 | -31.25 | miss |
| cpl | fall | typ_1p20V_25C | 3283 (A = 0, B = 1) | 2955 | -10.01 | miss |
| csink | rise | slow_1p08V_125C | 4755 (A = 1, B = 0) | 4354 | -8.45 | within |
| csink | fall | slow_1p08V_125C | 4974 (A = 0, B = 1) | 4616 | -7.18 | within |
| csrc | rise | slow_1p08V_125C | 5874 (A = 0, B = 1) | 5597 | -4.72 | within |
| csrc | fall | slow_1p08V_125C | 6057 (A = 0, B = 1) | 5788 | -4.44 | within |
| cpl | rise | slow_1p08V_125C | 5629 (A = 1, B = 0) | 3679 | -34.63 | miss |
| cpl | fall | slow_1p08V_125C | 5614 (A = 0, B = 1) | 5076 | -9.60 | within |

3 of 12 carry paths miss the criterion; each miss is a row of signoff/pending, keyed
sta:CHAIN:ciEDGE:CORNER.

## 12. Kit reference

The kit-mapped chain of reports/rca8_kit_ripple.csv, built and simulated outside CI by
`make rca8-kit` with the same bench, is printed for comparison only; its first lines name the
run that made it. The table gives its carry path and its last sum bit beside each of our
chains, slower state, in ps.

| corner | carry-in | output | cpl | csink | csrc | kit |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rise | co | 3304 | 2840 | 3521 | 1314 |
| typ_1p20V_25C | rise | s7 | 3238 | 3169 | 4109 | 1262 |
| typ_1p20V_25C | fall | co | 3283 | 2974 | 3591 | 1124 |
| typ_1p20V_25C | fall | s7 | 3308 | 3234 | 3991 | 1157 |
| slow_1p08V_125C | rise | co | 5629 | 4755 | 5874 | 2046 |
| slow_1p08V_125C | rise | s7 | 5537 | 5318 | 7078 | 1972 |
| slow_1p08V_125C | fall | co | 5614 | 4974 | 6057 | 1737 |
| slow_1p08V_125C | fall | s7 | 5629 | 5420 | 6765 | 1789 |
| fast_1p32V_m40C | rise | co | 2147 | 1811 | 2210 | not run |
| fast_1p32V_m40C | rise | s7 | 2095 | 2028 | 2502 | not run |
| fast_1p32V_m40C | fall | co | 2125 | 1880 | 2279 | not run |
| fast_1p32V_m40C | fall | s7 | 2151 | 2047 | 2525 | not run |

## 13. Hand estimate of one carry stage

This section sets the ripple bench's delay per bit of the csink chain at typ_1p20V_25C beside a
hand estimate of one FA_CSINK_X1 carry stage. The estimate reads published figures only, namely
the kit's Liberty and schematic of sg13g2_inv_1, our committed Liberty and schematic of
FA_CSINK_X1, the cell's extraction and the routed block's SPEF, and no simulation of our own.
It is meant to catch an error of a factor of 2 in either figure, not to predict the delay.

A carry edge is two RC steps, each of ln 2 times its resistance and its node's capacitance.
When the carry rises, node X falls through MN3 in series with MN4, and CO then rises through
MP6 into the next stage. When the carry falls, MP3 in series with MP5 raises X, and MN6 pulls
CO down. The two propagate states give one estimate, since the devices that they turn on below
the carry-in's are of one width.

A device's resistance is the kit's resistance per um over its width. The kit's figure is the
least-squares slope of sg13g2_inv_1's 50 % delay against its load index, at an input transition
of 96.6 ps (the bench's carry-in ramp), divided by ln 2 and multiplied by the width of the
device that drives the edge, so that cell_rise gives sg13_lv_pmos and cell_fall gives
sg13_lv_nmos. The gate capacitance per um is sg13g2_inv_1's input pin capacitance over its
total gate width. Node X holds the gates that it drives, 1.20 um, its drains, 1.20 um, each
counted as a gate of its width, and its wiring in the cell's extraction. Node CO holds the next
stage's CI pin from our Liberty, the mean routed capacitance of the chain's 7 carry nets, its
wiring in the cell's extraction and its drains, 0.60 um, on the same rule.

The bench's figure per stage is the mean increase of the sum bit's delay from one bit to the
next, bits 1 to 7, in the slower propagate state of each carry-in edge. A carry-in rise makes
every carry rise and every sum bit fall.

The next table gives the estimate and the bench's figure per stage for each carry edge, and
their ratio.

| edge | estimate (ps) | bench per stage (ps) | ratio |
|---|---|---|---|
| carry rise (carry-in rise) | 224 | 357 (A = 1, B = 0) | 0.63 |
| carry fall (carry-in fall) | 223 | 371 (A = 0, B = 1) | 0.60 |

The estimate leaves out the ramp of the carry that drives each stage, the inner node of the
carry mirror that a propagate state joins to X, and the coupling of X and CO to their
neighbours. Each of these slows the stage, so the estimate is expected below the bench. The two
edges' estimates differ by 0.8 % and the bench's figures by 4.0 %, so a swap of the edges moves
a ratio by 4.0 % at most, which a comparison meant to catch a factor of 2 does not see.

The next table gives the inputs of the estimate and the file that each was read from.

| input | value | source |
|---|---|---|
| sg13_lv_nmos resistance times width, sg13g2_inv_1 (kOhm um) | 2.42 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell_fall, and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl |
| sg13_lv_nmos resistance times width, sg13g2_inv_2, for comparison (kOhm um) | 2.42 | the same files |
| sg13_lv_pmos resistance times width, sg13g2_inv_1 (kOhm um) | 4.54 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell_rise, and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl |
| sg13_lv_pmos resistance times width, sg13g2_inv_2, for comparison (kOhm um) | 4.55 | the same files |
| gate capacitance per um, sg13g2_inv_1 (fF/um) | 1.542 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl |
| gate capacitance per um, sg13g2_inv_2, for comparison (fF/um) | 1.526 | the same files |
| drain capacitance as a share of the gate's | 1 | blocks/rca8/stage.py |
| wiring of X in the cell (fF) | 2.87 | build/extracted/FA_CSINK_X1.spice |
| wiring of CO in the cell (fF) | 1.22 | build/extracted/FA_CSINK_X1.spice |
| next stage's CI pin, rise and fall (fF) | 7.54, 7.25 | lib/vosum_typ_1p20V_25C.lib |
| routed carry net, mean of 7 (fF) | 4.83 | build/block/rca8_all.spef |
| node X, total (fF) | 6.57 | the rows above and cells/FA_CSINK_X1/FA_CSINK_X1.cdl |
| node CO, total, carry rise and fall (fF) | 14.53, 14.23 | the rows above and cells/FA_CSINK_X1/FA_CSINK_X1.cdl |
