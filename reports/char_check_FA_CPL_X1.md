# Second readings of the FA_CPL_X1 characterisation

## 1. Run

This report was written on 2026-12-20 19:30 UTC by vosum/char/check.py with the command `python
-m vosum.char.check FA_CPL_X1`. The tree was at commit 7a71d0531691ee8e592ae065679e856a7b08b699
(`git describe --always --dirty` gives 7a71d05). The process could use 4 cores (CPUs 4, 5, 6,
7), and ran as many ngspice processes at a time, each on one thread. It made 304 transients of
its own, in decks kept under build/char/work/CORNER/FA_CPL_X1/check_*/.

The check reads the characteriser's results build/char/CORNER/FA_CPL_X1.json. The table below
gives the run that wrote each, from the file's own run facts; the seconds are those of the
characteriser's whole run, every corner together.

| corner | written | commit | cores | transients | seconds |
|---|---|---|---|---|---|
| typ_1p20V_25C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 1562 | 267.4 |
| slow_1p08V_125C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 1513 | 267.4 |

## 2. Delay between grid points

Each arc below was simulated in every side state its results name, and the slowest taken (the
side state column names it), at an input transition and a load halfway between index 4 and
index 5 of the grid (counted from 1), the geometric mean of the two values on each axis:
between 329.4 and 640.8 ps and between 64.80 and 108.00 fF, on a grid that both corners share.
The delay that ngspice gives there is set against the bilinear interpolation of the results'
delay table, linear on both axes as a timing tool reads it. The difference is the interpolated
delay less ngspice's, in percent of ngspice's; a reading agrees when within 10 %. The next
table gives every reading.

| corner | arc | output edge | side state | input transition (ps) | load (fF) | ngspice (ps) | interpolated (ps) | difference (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 1147.5 | 1141.6 | -0.51 |
| typ_1p20V_25C | A to S | fall | B=0 CI=0 A=fall | 459.4 | 83.66 | 1010.2 | 1005.5 | -0.47 |
| typ_1p20V_25C | CI to CO | rise | A=1 B=0 CI=rise | 459.4 | 83.66 | 971.7 | 970.4 | -0.13 |
| typ_1p20V_25C | CI to CO | fall | A=1 B=0 CI=fall | 459.4 | 83.66 | 838.5 | 834.5 | -0.47 |
| slow_1p08V_125C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 1720.3 | 1718.4 | -0.11 |
| slow_1p08V_125C | A to S | fall | B=0 CI=0 A=fall | 459.4 | 83.66 | 1559.0 | 1557.0 | -0.13 |
| slow_1p08V_125C | CI to CO | rise | A=0 B=1 CI=rise | 459.4 | 83.66 | 1426.4 | 1426.3 | -0.01 |
| slow_1p08V_125C | CI to CO | fall | A=1 B=0 CI=fall | 459.4 | 83.66 | 1297.3 | 1296.6 | -0.05 |

The largest difference is -0.51 %, A to S rise at typ_1p20V_25C. Every reading agrees within 10
%, far under the factor of 2 that an error of units or a swapped index would give.

## 3. Side state of A to S, output rise

The characteriser sweeps the side state of an arc whose delays at the grid's four corner points
add up to the most, and every state that is the slowest at one of those points; each table
point takes the slowest of the swept states. For A to S with S rise, every candidate state was
simulated once more at the middle point of the grid (index 4 on both axes). The tables below
list each state with its delays at the four corner points from the characteriser's search log,
their sum and its rank by that sum, then its delay at the middle point and its rank there, the
slowest at the middle point first. The states marked yes are those the results name.

The next table is for typ_1p20V_25C; its delays are in ps, and the middle point is 329.4 ps and
64.80 fF.

| side state | 18.6 ps, 1.00 fF | 18.6 ps, 300.00 fF | 2507.4 ps, 1.00 fF | 2507.4 ps, 300.00 fF | sum | search rank | middle point | middle rank | chosen |
|---|---|---|---|---|---|---|---|---|---|
| B=0 CI=0 A=rise | 271.8 | 2562.5 | 1256.4 | 3544.2 | 7634.9 | 2 | 937.8 | 1 | no |
| B=0 CI=1 A=fall | 272.4 | 2564.3 | 1264.1 | 3546.5 | 7647.3 | 1 | 937.3 | 2 | yes |
| B=1 CI=1 A=rise | 268.6 | 2560.5 | 1257.4 | 3542.7 | 7629.3 | 3 | 932.5 | 3 | no |
| B=1 CI=0 A=fall | 267.7 | 2558.2 | 1253.6 | 3540.4 | 7619.9 | 4 | 931.7 | 4 | no |

At typ_1p20V_25C the chosen state B=0 CI=1 A=fall ranks 2 of 4 at the middle point. The slowest
there is B=0 CI=0 A=rise at 937.8 ps, so the results' delay at that point is 0.5 ps or 0.1 %
under the worst state's. The swept states hold the slowest at each of the four corner points.

The next table is for slow_1p08V_125C; its delays are in ps, and the middle point is 329.4 ps
and 64.80 fF.

| side state | 18.6 ps, 1.00 fF | 18.6 ps, 300.00 fF | 2507.4 ps, 1.00 fF | 2507.4 ps, 300.00 fF | sum | search rank | middle point | middle rank | chosen |
|---|---|---|---|---|---|---|---|---|---|
| B=0 CI=0 A=rise | 449.8 | 4094.8 | 1606.5 | 5243.7 | 11394.7 | 2 | 1419.0 | 1 | no |
| B=0 CI=1 A=fall | 451.5 | 4099.3 | 1620.7 | 5253.2 | 11424.7 | 1 | 1418.2 | 2 | yes |
| B=1 CI=1 A=rise | 444.3 | 4090.8 | 1609.6 | 5242.4 | 11387.0 | 3 | 1411.3 | 3 | no |
| B=1 CI=0 A=fall | 441.3 | 4084.6 | 1602.4 | 5233.8 | 11362.1 | 4 | 1409.4 | 4 | no |

At slow_1p08V_125C the chosen state B=0 CI=1 A=fall ranks 2 of 4 at the middle point. The
slowest there is B=0 CI=0 A=rise at 1419.0 ps, so the results' delay at that point is 0.8 ps or
0.1 % under the worst state's. The swept states hold the slowest at each of the four corner
points.

## 4. max_capacitance in every side state

The results give each output the largest load of the grid at which every swept edge, driven by
the fastest input transition, comes within 50 mV of its rail within 2 ns of the start of the
input ramp. The sweeps hold the side states that the search kept for each arc and output edge.
Here every state that switches the output, from every input and for both edges, was simulated
at that load and at the next load of the grid, with the fastest input transition, and its time
to within 50 mV of the rail read from the start of the input ramp. A state marked swept is one
that the results swept; a time above 2 ns is marked with an asterisk.

At typ_1p20V_25C the results give S a max_capacitance of 64.80 fF; the next load of the grid is
108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch S.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to S | rise | B=0 CI=0 A=rise | no | 1.722 | 2.657 * |
| A to S | rise | B=0 CI=1 A=fall | yes | 1.722 | 2.657 * |
| A to S | rise | B=1 CI=0 A=fall | no | 1.716 | 2.651 * |
| A to S | rise | B=1 CI=1 A=rise | no | 1.718 | 2.653 * |
| A to S | fall | B=0 CI=0 A=fall | yes | 1.270 | 1.885 |
| A to S | fall | B=0 CI=1 A=rise | no | 1.271 | 1.885 |
| A to S | fall | B=1 CI=0 A=rise | no | 1.267 | 1.882 |
| A to S | fall | B=1 CI=1 A=fall | no | 1.267 | 1.882 |
| B to S | rise | A=0 CI=0 B=rise | no | 1.715 | 2.649 * |
| B to S | rise | A=0 CI=1 B=fall | yes | 1.718 | 2.653 * |
| B to S | rise | A=1 CI=0 B=fall | no | 1.716 | 2.649 * |
| B to S | rise | A=1 CI=1 B=rise | no | 1.716 | 2.651 * |
| B to S | fall | A=0 CI=0 B=fall | yes | 1.265 | 1.880 |
| B to S | fall | A=0 CI=1 B=rise | no | 1.265 | 1.879 |
| B to S | fall | A=1 CI=0 B=rise | no | 1.265 | 1.880 |
| B to S | fall | A=1 CI=1 B=fall | no | 1.265 | 1.879 |
| CI to S | rise | A=0 B=0 CI=rise | no | 1.554 | 2.485 * |
| CI to S | rise | A=0 B=1 CI=fall | no | 1.563 | 2.495 * |
| CI to S | rise | A=1 B=0 CI=fall | yes | 1.563 | 2.495 * |
| CI to S | rise | A=1 B=1 CI=rise | no | 1.554 | 2.485 * |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.101 | 1.712 |
| CI to S | fall | A=0 B=1 CI=rise | no | 1.095 | 1.706 |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.095 | 1.706 |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.101 | 1.712 |

At the chosen load the slowest state is B=0 CI=0 A=rise (A to S rise, 1.722 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 12 of 24 states miss, 3 of them swept,
so the swept states themselves refuse the next load.

At typ_1p20V_25C the results give SN a max_capacitance of 64.80 fF; the next load of the grid
is 108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch SN.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to SN | rise | B=0 CI=0 A=fall | yes | 1.699 | 2.635 * |
| A to SN | rise | B=0 CI=1 A=rise | no | 1.699 | 2.633 * |
| A to SN | rise | B=1 CI=0 A=rise | no | 1.692 | 2.627 * |
| A to SN | rise | B=1 CI=1 A=fall | no | 1.695 | 2.629 * |
| A to SN | fall | B=0 CI=0 A=rise | no | 1.254 | 1.867 |
| A to SN | fall | B=0 CI=1 A=fall | yes | 1.253 | 1.866 |
| A to SN | fall | B=1 CI=0 A=fall | no | 1.253 | 1.866 |
| A to SN | fall | B=1 CI=1 A=rise | no | 1.255 | 1.868 |
| B to SN | rise | A=0 CI=0 B=fall | yes | 1.695 | 2.629 * |
| B to SN | rise | A=0 CI=1 B=rise | no | 1.691 | 2.623 * |
| B to SN | rise | A=1 CI=0 B=rise | no | 1.690 | 2.625 * |
| B to SN | rise | A=1 CI=1 B=fall | no | 1.695 | 2.627 * |
| B to SN | fall | A=0 CI=0 B=rise | no | 1.253 | 1.865 |
| B to SN | fall | A=0 CI=1 B=fall | no | 1.249 | 1.862 |
| B to SN | fall | A=1 CI=0 B=fall | no | 1.247 | 1.859 |
| B to SN | fall | A=1 CI=1 B=rise | yes | 1.253 | 1.867 |
| CI to SN | rise | A=0 B=0 CI=fall | yes | 1.535 | 2.465 * |
| CI to SN | rise | A=0 B=1 CI=rise | no | 1.525 | 2.455 * |
| CI to SN | rise | A=1 B=0 CI=rise | no | 1.525 | 2.455 * |
| CI to SN | rise | A=1 B=1 CI=fall | no | 1.535 | 2.465 * |
| CI to SN | fall | A=0 B=0 CI=rise | no | 1.089 | 1.701 |
| CI to SN | fall | A=0 B=1 CI=fall | no | 1.093 | 1.705 |
| CI to SN | fall | A=1 B=0 CI=fall | no | 1.093 | 1.705 |
| CI to SN | fall | A=1 B=1 CI=rise | no | 1.089 | 1.701 |

At the chosen load the slowest state is B=0 CI=1 A=rise (A to SN rise, 1.699 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 12 of 24 states miss, 3 of them swept,
so the swept states themselves refuse the next load.

At typ_1p20V_25C the results give CO a max_capacitance of 64.80 fF; the next load of the grid
is 108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.546 | 2.477 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.715 | 2.649 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.294 | 1.906 |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.128 | 1.737 |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.714 | 2.646 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.713 | 2.647 * |
| B to CO | fall | A=0 CI=1 B=fall | yes | 1.290 | 1.903 |
| B to CO | fall | A=1 CI=0 B=fall | no | 1.288 | 1.900 |
| CI to CO | rise | A=0 B=1 CI=rise | no | 1.545 | 2.476 * |
| CI to CO | rise | A=1 B=0 CI=rise | yes | 1.545 | 2.476 * |
| CI to CO | fall | A=0 B=1 CI=fall | no | 1.131 | 1.741 |
| CI to CO | fall | A=1 B=0 CI=fall | yes | 1.131 | 1.741 |

At the chosen load the slowest state is B=1 CI=0 A=rise (A to CO rise, 1.715 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 6 of 12 states miss, 3 of them swept,
so the swept states themselves refuse the next load.

At typ_1p20V_25C the results give CON a max_capacitance of 64.80 fF; the next load of the grid
is 108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CON.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to CON | rise | B=0 CI=1 A=fall | yes | 1.738 | 2.672 * |
| A to CON | rise | B=1 CI=0 A=fall | no | 1.572 | 2.503 * |
| A to CON | fall | B=0 CI=1 A=rise | no | 1.128 | 1.738 |
| A to CON | fall | B=1 CI=0 A=rise | yes | 1.300 | 1.913 |
| B to CON | rise | A=0 CI=1 B=fall | yes | 1.734 | 2.668 * |
| B to CON | rise | A=1 CI=0 B=fall | no | 1.732 | 2.664 * |
| B to CON | fall | A=0 CI=1 B=rise | no | 1.299 | 1.911 |
| B to CON | fall | A=1 CI=0 B=rise | yes | 1.299 | 1.911 |
| CI to CON | rise | A=0 B=1 CI=fall | no | 1.577 | 2.508 * |
| CI to CON | rise | A=1 B=0 CI=fall | yes | 1.577 | 2.508 * |
| CI to CON | fall | A=0 B=1 CI=rise | yes | 1.127 | 1.737 |
| CI to CON | fall | A=1 B=0 CI=rise | no | 1.127 | 1.737 |

At the chosen load the slowest state is B=0 CI=1 A=fall (A to CON rise, 1.738 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 6 of 12 states miss, 3 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give S a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch S.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to S | rise | B=0 CI=0 A=rise | no | 1.797 | 2.640 * |
| A to S | rise | B=0 CI=1 A=fall | yes | 1.797 | 2.640 * |
| A to S | rise | B=1 CI=0 A=fall | no | 1.785 | 2.629 * |
| A to S | rise | B=1 CI=1 A=rise | no | 1.789 | 2.633 * |
| A to S | fall | B=0 CI=0 A=fall | yes | 1.480 | 2.080 * |
| A to S | fall | B=0 CI=1 A=rise | no | 1.479 | 2.080 * |
| A to S | fall | B=1 CI=0 A=rise | no | 1.473 | 2.074 * |
| A to S | fall | B=1 CI=1 A=fall | no | 1.473 | 2.073 * |
| B to S | rise | A=0 CI=0 B=rise | no | 1.785 | 2.629 * |
| B to S | rise | A=0 CI=1 B=fall | yes | 1.791 | 2.635 * |
| B to S | rise | A=1 CI=0 B=fall | no | 1.786 | 2.630 * |
| B to S | rise | A=1 CI=1 B=rise | no | 1.788 | 2.632 * |
| B to S | fall | A=0 CI=0 B=fall | yes | 1.473 | 2.074 * |
| B to S | fall | A=0 CI=1 B=rise | no | 1.472 | 2.073 * |
| B to S | fall | A=1 CI=0 B=rise | no | 1.472 | 2.072 * |
| B to S | fall | A=1 CI=1 B=fall | no | 1.472 | 2.073 * |
| CI to S | rise | A=0 B=0 CI=rise | no | 1.521 | 2.364 * |
| CI to S | rise | A=0 B=1 CI=fall | no | 1.539 | 2.381 * |
| CI to S | rise | A=1 B=0 CI=fall | yes | 1.539 | 2.381 * |
| CI to S | rise | A=1 B=1 CI=rise | no | 1.521 | 2.364 * |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.205 | 1.804 |
| CI to S | fall | A=0 B=1 CI=rise | no | 1.195 | 1.794 |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.195 | 1.794 |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.205 | 1.804 |

At the chosen load the slowest state is B=0 CI=1 A=fall (A to S rise, 1.797 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 20 of 24 states miss, 5 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give SN a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch SN.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to SN | rise | B=0 CI=0 A=fall | yes | 1.758 | 2.602 * |
| A to SN | rise | B=0 CI=1 A=rise | no | 1.757 | 2.600 * |
| A to SN | rise | B=1 CI=0 A=rise | no | 1.746 | 2.590 * |
| A to SN | rise | B=1 CI=1 A=fall | no | 1.749 | 2.593 * |
| A to SN | fall | B=0 CI=0 A=rise | no | 1.453 | 2.054 * |
| A to SN | fall | B=0 CI=1 A=fall | yes | 1.454 | 2.054 * |
| A to SN | fall | B=1 CI=0 A=fall | no | 1.451 | 2.052 * |
| A to SN | fall | B=1 CI=1 A=rise | no | 1.457 | 2.057 * |
| B to SN | rise | A=0 CI=0 B=fall | yes | 1.752 | 2.596 * |
| B to SN | rise | A=0 CI=1 B=rise | no | 1.744 | 2.589 * |
| B to SN | rise | A=1 CI=0 B=rise | no | 1.744 | 2.588 * |
| B to SN | rise | A=1 CI=1 B=fall | no | 1.750 | 2.595 * |
| B to SN | fall | A=0 CI=0 B=rise | no | 1.452 | 2.053 * |
| B to SN | fall | A=0 CI=1 B=fall | no | 1.448 | 2.049 * |
| B to SN | fall | A=1 CI=0 B=fall | no | 1.443 | 2.044 * |
| B to SN | fall | A=1 CI=1 B=rise | yes | 1.455 | 2.056 * |
| CI to SN | rise | A=0 B=0 CI=fall | yes | 1.488 | 2.331 * |
| CI to SN | rise | A=0 B=1 CI=rise | no | 1.472 | 2.315 * |
| CI to SN | rise | A=1 B=0 CI=rise | no | 1.472 | 2.315 * |
| CI to SN | rise | A=1 B=1 CI=fall | no | 1.488 | 2.331 * |
| CI to SN | fall | A=0 B=0 CI=rise | no | 1.185 | 1.785 |
| CI to SN | fall | A=0 B=1 CI=fall | no | 1.193 | 1.793 |
| CI to SN | fall | A=1 B=0 CI=fall | yes | 1.193 | 1.793 |
| CI to SN | fall | A=1 B=1 CI=rise | no | 1.185 | 1.785 |

At the chosen load the slowest state is B=0 CI=0 A=fall (A to SN rise, 1.758 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 20 of 24 states miss, 5 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give CO a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.509 | 2.352 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.788 | 2.632 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.526 | 2.126 * |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.250 | 1.850 |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.787 | 2.631 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.787 | 2.631 * |
| B to CO | fall | A=0 CI=1 B=fall | yes | 1.519 | 2.120 * |
| B to CO | fall | A=1 CI=0 B=fall | no | 1.514 | 2.114 * |
| CI to CO | rise | A=0 B=1 CI=rise | yes | 1.509 | 2.352 * |
| CI to CO | rise | A=1 B=0 CI=rise | no | 1.509 | 2.352 * |
| CI to CO | fall | A=0 B=1 CI=fall | no | 1.259 | 1.859 |
| CI to CO | fall | A=1 B=0 CI=fall | yes | 1.259 | 1.859 |

At the chosen load the slowest state is B=1 CI=0 A=rise (A to CO rise, 1.788 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 9 of 12 states miss, 5 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give CON a max_capacitance of 39.00 fF; the next load of the
grid is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states
that switch CON.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to CON | rise | B=0 CI=1 A=fall | yes | 1.826 | 2.669 * |
| A to CON | rise | B=1 CI=0 A=fall | no | 1.551 | 2.395 * |
| A to CON | fall | B=0 CI=1 A=rise | no | 1.249 | 1.849 |
| A to CON | fall | B=1 CI=0 A=rise | yes | 1.535 | 2.135 * |
| B to CON | rise | A=0 CI=1 B=fall | yes | 1.820 | 2.664 * |
| B to CON | rise | A=1 CI=0 B=fall | no | 1.814 | 2.658 * |
| B to CON | fall | A=0 CI=1 B=rise | no | 1.534 | 2.134 * |
| B to CON | fall | A=1 CI=0 B=rise | yes | 1.533 | 2.134 * |
| CI to CON | rise | A=0 B=1 CI=fall | no | 1.563 | 2.406 * |
| CI to CON | rise | A=1 B=0 CI=fall | yes | 1.563 | 2.406 * |
| CI to CON | fall | A=0 B=1 CI=rise | yes | 1.252 | 1.852 |
| CI to CON | fall | A=1 B=0 CI=rise | no | 1.252 | 1.852 |

At the chosen load the slowest state is B=0 CI=1 A=fall (A to CON rise, 1.826 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 9 of 12 states miss, 5 of them swept,
so the swept states themselves refuse the next load.

## 5. Findings

The list below says what each reading shows.

1. Between grid points the interpolated delay is within 0.51 % of ngspice's, inside the 10 %
bound.
2. At typ_1p20V_25C the side state chosen for A to S rise ranks 2 of 4 at the middle point, 0.1
% under the slowest state there, within the 2 % by which the search leaves a slower state
unswept.
3. At slow_1p08V_125C the side state chosen for A to S rise ranks 2 of 4 at the middle point,
0.1 % under the slowest state there, within the 2 % by which the search leaves a slower state
unswept.
4. At typ_1p20V_25C, 0 of 24 states of S miss 2 ns at its max_capacitance.
5. At typ_1p20V_25C, 0 of 24 states of SN miss 2 ns at its max_capacitance.
6. At typ_1p20V_25C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
7. At typ_1p20V_25C, 0 of 12 states of CON miss 2 ns at its max_capacitance.
8. At slow_1p08V_125C, 0 of 24 states of S miss 2 ns at its max_capacitance.
9. At slow_1p08V_125C, 0 of 24 states of SN miss 2 ns at its max_capacitance.
10. At slow_1p08V_125C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
11. At slow_1p08V_125C, 0 of 12 states of CON miss 2 ns at its max_capacitance.
