# Second readings of the FA_CSINK_X1 characterisation

## 1. Run

This report was written on 2026-12-20 19:31 UTC by vosum/char/check.py with the command `python
-m vosum.char.check FA_CSINK_X1`. The tree was at commit
7a71d0531691ee8e592ae065679e856a7b08b699 (`git describe --always --dirty` gives 7a71d05). The
process could use 4 cores (CPUs 4, 5, 6, 7), and ran as many ngspice processes at a time, each
on one thread. It made 161 transients of its own, in decks kept under
build/char/work/CORNER/FA_CSINK_X1/check_*/.

The check reads the characteriser's results build/char/CORNER/FA_CSINK_X1.json. The table below
gives the run that wrote each, from the file's own run facts; the seconds are those of the
characteriser's whole run, every corner together.

| corner | written | commit | cores | transients | seconds |
|---|---|---|---|---|---|
| typ_1p20V_25C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 879 | 267.4 |
| slow_1p08V_125C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 830 | 267.4 |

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
| typ_1p20V_25C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 1143.1 | 1138.6 | -0.40 |
| typ_1p20V_25C | A to S | fall | B=1 CI=0 A=rise | 459.4 | 83.66 | 1113.8 | 1111.8 | -0.18 |
| typ_1p20V_25C | CI to CO | rise | A=0 B=1 CI=rise | 459.4 | 83.66 | 974.8 | 970.8 | -0.41 |
| typ_1p20V_25C | CI to CO | fall | A=0 B=1 CI=fall | 459.4 | 83.66 | 983.6 | 979.9 | -0.37 |
| slow_1p08V_125C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 1821.2 | 1816.6 | -0.25 |
| slow_1p08V_125C | A to S | fall | B=1 CI=0 A=rise | 459.4 | 83.66 | 1784.3 | 1781.5 | -0.16 |
| slow_1p08V_125C | CI to CO | rise | A=0 B=1 CI=rise | 459.4 | 83.66 | 1496.0 | 1494.9 | -0.07 |
| slow_1p08V_125C | CI to CO | fall | A=0 B=1 CI=fall | 459.4 | 83.66 | 1561.0 | 1559.5 | -0.10 |

The largest difference is -0.41 %, CI to CO rise at typ_1p20V_25C. Every reading agrees within
10 %, far under the factor of 2 that an error of units or a swapped index would give.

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
| B=0 CI=1 A=fall | 525.4 | 1819.8 | 1080.4 | 2371.8 | 5797.4 | 2 | 1018.9 | 1 | yes |
| B=0 CI=0 A=rise | 234.8 | 1521.8 | 1340.0 | 2723.0 | 5819.6 | 1 | 746.6 | 2 | yes |
| B=1 CI=1 A=rise | 228.1 | 1511.4 | 1333.6 | 2715.3 | 5788.4 | 3 | 739.0 | 3 | no |
| B=1 CI=0 A=fall | 264.1 | 1525.9 | 632.7 | 1895.9 | 4318.6 | 4 | 730.5 | 4 | no |

At typ_1p20V_25C the chosen state B=0 CI=1 A=fall is also the slowest at the middle point. The
swept states hold the slowest at each of the four corner points.

The next table is for slow_1p08V_125C; its delays are in ps, and the middle point is 329.4 ps
and 64.80 fF.

| side state | 18.6 ps, 1.00 fF | 18.6 ps, 300.00 fF | 2507.4 ps, 1.00 fF | 2507.4 ps, 300.00 fF | sum | search rank | middle point | middle rank | chosen |
|---|---|---|---|---|---|---|---|---|---|
| B=0 CI=1 A=fall | 894.1 | 3006.8 | 1617.4 | 3721.7 | 9240.1 | 1 | 1636.8 | 1 | yes |
| B=1 CI=0 A=fall | 447.4 | 2506.0 | 974.9 | 3017.8 | 6946.1 | 4 | 1168.6 | 2 | no |
| B=0 CI=0 A=rise | 407.1 | 2509.0 | 1608.1 | 3785.8 | 8310.0 | 2 | 1154.7 | 3 | no |
| B=1 CI=1 A=rise | 395.0 | 2489.2 | 1599.7 | 3772.8 | 8256.7 | 3 | 1138.7 | 4 | no |

At slow_1p08V_125C the chosen state B=0 CI=1 A=fall is also the slowest at the middle point. Of
the four corner points, the swept states miss the slowest at 1. At 2507.4 ps and 300.00 fF the
swept states give 3721.7 ps against 3785.8 ps of B=0 CI=0 A=rise, 1.7 % under.

## 4. max_capacitance in every side state

The results give each output the largest load of the grid at which every swept edge, driven by
the fastest input transition, comes within 50 mV of its rail within 2 ns of the start of the
input ramp. The sweeps hold the side states that the search kept for each arc and output edge.
Here every state that switches the output, from every input and for both edges, was simulated
at that load and at the next load of the grid, with the fastest input transition, and its time
to within 50 mV of the rail read from the start of the input ramp. A state marked swept is one
that the results swept; a time above 2 ns is marked with an asterisk.

At typ_1p20V_25C the results give S a max_capacitance of 108.00 fF; the next load of the grid
is 180.00 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch S.

| arc | output edge | side state | swept | at 108.00 fF (ns) | at 180.00 fF (ns) |
|---|---|---|---|---|---|
| A to S | rise | B=0 CI=0 A=rise | no | 1.582 | 2.357 * |
| A to S | rise | B=0 CI=1 A=fall | no | 1.877 | 2.654 * |
| A to S | rise | B=1 CI=0 A=fall | no | 1.586 | 2.360 * |
| A to S | rise | B=1 CI=1 A=rise | no | 1.570 | 2.346 * |
| A to S | fall | B=0 CI=0 A=fall | no | 1.599 | 2.270 * |
| A to S | fall | B=0 CI=1 A=rise | no | 1.518 | 2.189 * |
| A to S | fall | B=1 CI=0 A=rise | yes | 1.709 | 2.387 * |
| A to S | fall | B=1 CI=1 A=fall | no | 1.598 | 2.269 * |
| B to S | rise | A=0 CI=0 B=rise | no | 1.655 | 2.429 * |
| B to S | rise | A=0 CI=1 B=fall | no | 1.908 | 2.686 * |
| B to S | rise | A=1 CI=0 B=fall | no | 1.897 | 2.675 * |
| B to S | rise | A=1 CI=1 B=rise | no | 1.663 | 2.438 * |
| B to S | fall | A=0 CI=0 B=fall | no | 1.554 | 2.226 * |
| B to S | fall | A=0 CI=1 B=rise | no | 1.745 | 2.423 * |
| B to S | fall | A=1 CI=0 B=rise | yes | 1.744 | 2.419 * |
| B to S | fall | A=1 CI=1 B=fall | no | 1.557 | 2.228 * |
| CI to S | rise | A=0 B=0 CI=rise | no | 1.650 | 2.423 * |
| CI to S | rise | A=0 B=1 CI=fall | no | 1.645 | 2.419 * |
| CI to S | rise | A=1 B=0 CI=fall | no | 1.853 | 2.632 * |
| CI to S | rise | A=1 B=1 CI=rise | no | 1.644 | 2.417 * |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.619 | 2.286 * |
| CI to S | fall | A=0 B=1 CI=rise | yes | 1.695 | 2.372 * |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.537 | 2.206 * |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.629 | 2.295 * |

At the chosen load the slowest state is A=0 CI=1 B=fall (B to S rise, 1.908 ns). Every state
comes within 50 mV within 2 ns at 108.00 fF. At 180.00 fF 24 of 24 states miss, 3 of them
swept, so the swept states themselves refuse the next load.

At typ_1p20V_25C the results give CO a max_capacitance of 64.80 fF; the next load of the grid
is 108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.622 | 2.553 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.630 | 2.560 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.466 | 2.270 * |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.467 | 2.271 * |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.638 | 2.567 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.644 | 2.574 * |
| B to CO | fall | A=0 CI=1 B=fall | yes | 1.483 | 2.287 * |
| B to CO | fall | A=1 CI=0 B=fall | no | 1.482 | 2.285 * |
| CI to CO | rise | A=0 B=1 CI=rise | yes | 1.613 | 2.544 * |
| CI to CO | rise | A=1 B=0 CI=rise | no | 1.612 | 2.542 * |
| CI to CO | fall | A=0 B=1 CI=fall | yes | 1.456 | 2.260 * |
| CI to CO | fall | A=1 B=0 CI=fall | no | 1.450 | 2.254 * |

At the chosen load the slowest state is A=1 CI=0 B=rise (B to CO rise, 1.644 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 12 of 12 states miss, 6 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give S a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch S.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to S | rise | B=0 CI=0 A=rise | no | 1.350 | 1.795 |
| A to S | rise | B=0 CI=1 A=fall | yes | 1.838 | 2.284 * |
| A to S | rise | B=1 CI=0 A=fall | no | 1.344 | 1.786 |
| A to S | rise | B=1 CI=1 A=rise | no | 1.328 | 1.772 |
| A to S | fall | B=0 CI=0 A=fall | no | 1.563 | 1.971 |
| A to S | fall | B=0 CI=1 A=rise | no | 1.422 | 1.830 |
| A to S | fall | B=1 CI=0 A=rise | yes | 1.748 | 2.157 * |
| A to S | fall | B=1 CI=1 A=fall | no | 1.562 | 1.970 |
| B to S | rise | A=0 CI=0 B=rise | no | 1.472 | 1.916 |
| B to S | rise | A=0 CI=1 B=fall | no | 1.888 | 2.334 * |
| B to S | rise | A=1 CI=0 B=fall | no | 1.869 | 2.316 * |
| B to S | rise | A=1 CI=1 B=rise | no | 1.488 | 1.933 |
| B to S | fall | A=0 CI=0 B=fall | no | 1.494 | 1.901 |
| B to S | fall | A=0 CI=1 B=rise | no | 1.818 | 2.226 * |
| B to S | fall | A=1 CI=0 B=rise | yes | 1.817 | 2.225 * |
| B to S | fall | A=1 CI=1 B=fall | no | 1.498 | 1.906 |
| CI to S | rise | A=0 B=0 CI=rise | no | 1.465 | 1.912 |
| CI to S | rise | A=0 B=1 CI=fall | no | 1.442 | 1.887 |
| CI to S | rise | A=1 B=0 CI=fall | no | 1.796 | 2.242 * |
| CI to S | rise | A=1 B=1 CI=rise | no | 1.455 | 1.901 |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.600 | 2.008 * |
| CI to S | fall | A=0 B=1 CI=rise | yes | 1.720 | 2.128 * |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.460 | 1.867 |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.615 | 2.023 * |

At the chosen load the slowest state is A=0 CI=1 B=fall (B to S rise, 1.888 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 10 of 24 states miss, 4 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give CO a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.648 | 2.490 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.662 | 2.506 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.617 | 2.416 * |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.619 | 2.417 * |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.677 | 2.520 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.690 | 2.532 * |
| B to CO | fall | A=0 CI=1 B=fall | no | 1.645 | 2.444 * |
| B to CO | fall | A=1 CI=0 B=fall | yes | 1.643 | 2.441 * |
| CI to CO | rise | A=0 B=1 CI=rise | yes | 1.634 | 2.477 * |
| CI to CO | rise | A=1 B=0 CI=rise | no | 1.633 | 2.475 * |
| CI to CO | fall | A=0 B=1 CI=fall | yes | 1.603 | 2.401 * |
| CI to CO | fall | A=1 B=0 CI=fall | no | 1.592 | 2.390 * |

At the chosen load the slowest state is A=1 CI=0 B=rise (B to CO rise, 1.690 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 12 of 12 states miss, 6 of them swept,
so the swept states themselves refuse the next load.

## 5. Findings

The list below says what each reading shows.

1. Between grid points the interpolated delay is within 0.41 % of ngspice's, inside the 10 %
bound.
2. At typ_1p20V_25C the side state chosen for A to S rise ranks 1 of 4 at the middle point.
3. At slow_1p08V_125C the side state chosen for A to S rise ranks 1 of 4 at the middle point.
4. At typ_1p20V_25C, 0 of 24 states of S miss 2 ns at its max_capacitance.
5. At typ_1p20V_25C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
6. At slow_1p08V_125C, 0 of 24 states of S miss 2 ns at its max_capacitance.
7. At slow_1p08V_125C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
