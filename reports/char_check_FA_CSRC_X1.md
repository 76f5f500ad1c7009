# Second readings of the FA_CSRC_X1 characterisation

## 1. Run

This report was written on 2026-12-20 19:31 UTC by vosum/char/check.py with the command `python
-m vosum.char.check FA_CSRC_X1`. The tree was at commit
7a71d0531691ee8e592ae065679e856a7b08b699 (`git describe --always --dirty` gives 7a71d05). The
process could use 4 cores (CPUs 4, 5, 6, 7), and ran as many ngspice processes at a time, each
on one thread. It made 160 transients of its own, in decks kept under
build/char/work/CORNER/FA_CSRC_X1/check_*/.

The check reads the characteriser's results build/char/CORNER/FA_CSRC_X1.json. The table below
gives the run that wrote each, from the file's own run facts; the seconds are those of the
characteriser's whole run, every corner together.

| corner | written | commit | cores | transients | seconds |
|---|---|---|---|---|---|
| typ_1p20V_25C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 781 | 267.4 |
| slow_1p08V_125C | 2026-12-20 19:23 UTC | c3ddac1-dirty | 6 | 911 | 267.4 |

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
| typ_1p20V_25C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 1328.8 | 1321.4 | -0.56 |
| typ_1p20V_25C | A to S | fall | B=1 CI=0 A=rise | 459.4 | 83.66 | 1251.9 | 1244.9 | -0.56 |
| typ_1p20V_25C | CI to CO | rise | A=0 B=1 CI=rise | 459.4 | 83.66 | 951.2 | 947.0 | -0.44 |
| typ_1p20V_25C | CI to CO | fall | A=0 B=1 CI=fall | 459.4 | 83.66 | 954.4 | 950.4 | -0.42 |
| slow_1p08V_125C | A to S | rise | B=0 CI=1 A=fall | 459.4 | 83.66 | 2181.6 | 2175.2 | -0.29 |
| slow_1p08V_125C | A to S | fall | B=1 CI=0 A=rise | 459.4 | 83.66 | 2242.2 | 2236.2 | -0.27 |
| slow_1p08V_125C | CI to CO | rise | A=0 B=1 CI=rise | 459.4 | 83.66 | 1461.0 | 1459.5 | -0.10 |
| slow_1p08V_125C | CI to CO | fall | A=0 B=1 CI=fall | 459.4 | 83.66 | 1519.6 | 1517.5 | -0.14 |

The largest difference is -0.56 %, A to S fall at typ_1p20V_25C. Every reading agrees within 10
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
| B=0 CI=1 A=fall | 662.5 | 2022.4 | 1185.3 | 2534.0 | 6404.2 | 1 | 1201.6 | 1 | yes |
| B=1 CI=0 A=fall | 269.2 | 1585.1 | 770.8 | 2079.1 | 4704.3 | 4 | 783.4 | 2 | no |
| B=0 CI=0 A=rise | 253.1 | 1614.4 | 819.4 | 2207.3 | 4894.1 | 2 | 756.0 | 3 | no |
| B=1 CI=1 A=rise | 238.5 | 1589.5 | 798.0 | 2178.3 | 4804.4 | 3 | 733.4 | 4 | no |

At typ_1p20V_25C the chosen state B=0 CI=1 A=fall is also the slowest at the middle point. The
swept states hold the slowest at each of the four corner points.

The next table is for slow_1p08V_125C; its delays are in ps, and the middle point is 329.4 ps
and 64.80 fF.

| side state | 18.6 ps, 1.00 fF | 18.6 ps, 300.00 fF | 2507.4 ps, 1.00 fF | 2507.4 ps, 300.00 fF | sum | search rank | middle point | middle rank | chosen |
|---|---|---|---|---|---|---|---|---|---|
| B=0 CI=1 A=fall | 1141.0 | 3419.7 | 1817.7 | 4088.1 | 10466.4 | 1 | 1986.3 | 1 | yes |
| B=1 CI=0 A=fall | 448.0 | 2648.2 | 1148.2 | 3341.8 | 7586.2 | 3 | 1249.6 | 2 | no |
| B=0 CI=0 A=rise | 443.5 | 2732.7 | 1121.6 | 3415.3 | 7713.1 | 2 | 1235.2 | 3 | no |
| B=1 CI=1 A=rise | 417.1 | 2688.0 | 1093.2 | 3372.7 | 7570.9 | 4 | 1191.4 | 4 | no |

At slow_1p08V_125C the chosen state B=0 CI=1 A=fall is also the slowest at the middle point.
The swept states hold the slowest at each of the four corner points.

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
| A to S | rise | B=0 CI=0 A=rise | no | 1.199 | 1.670 |
| A to S | rise | B=0 CI=1 A=fall | yes | 1.601 | 2.075 * |
| A to S | rise | B=1 CI=0 A=fall | no | 1.166 | 1.641 |
| A to S | rise | B=1 CI=1 A=rise | no | 1.174 | 1.646 |
| A to S | fall | B=0 CI=0 A=fall | no | 1.129 | 1.349 |
| A to S | fall | B=0 CI=1 A=rise | no | 1.026 | 1.244 |
| A to S | fall | B=1 CI=0 A=rise | yes | 1.319 | 1.542 |
| A to S | fall | B=1 CI=1 A=fall | no | 1.141 | 1.361 |
| B to S | rise | A=0 CI=0 B=rise | no | 1.390 | 1.863 |
| B to S | rise | A=0 CI=1 B=fall | no | 1.652 | 2.126 * |
| B to S | rise | A=1 CI=0 B=fall | no | 1.643 | 2.117 * |
| B to S | rise | A=1 CI=1 B=rise | no | 1.412 | 1.886 |
| B to S | fall | A=0 CI=0 B=fall | no | 1.107 | 1.332 |
| B to S | fall | A=0 CI=1 B=rise | no | 1.398 | 1.621 |
| B to S | fall | A=1 CI=0 B=rise | yes | 1.388 | 1.609 |
| B to S | fall | A=1 CI=1 B=fall | no | 1.144 | 1.366 |
| CI to S | rise | A=0 B=0 CI=rise | no | 1.346 | 1.819 |
| CI to S | rise | A=0 B=1 CI=fall | no | 1.405 | 1.879 |
| CI to S | rise | A=1 B=0 CI=fall | yes | 1.618 | 2.090 * |
| CI to S | rise | A=1 B=1 CI=rise | no | 1.330 | 1.802 |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.256 | 1.476 |
| CI to S | fall | A=0 B=1 CI=rise | yes | 1.347 | 1.573 |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.032 | 1.252 |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.301 | 1.526 |

At the chosen load the slowest state is A=0 CI=1 B=fall (B to S rise, 1.652 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 4 of 24 states miss, 2 of them swept,
so the swept states themselves refuse the next load.

At typ_1p20V_25C the results give CO a max_capacitance of 64.80 fF; the next load of the grid
is 108.00 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 64.80 fF (ns) | at 108.00 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.593 | 2.524 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.599 | 2.531 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.431 | 2.237 * |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.432 | 2.237 * |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.597 | 2.528 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.599 | 2.530 * |
| B to CO | fall | A=0 CI=1 B=fall | yes | 1.434 | 2.239 * |
| B to CO | fall | A=1 CI=0 B=fall | no | 1.430 | 2.235 * |
| CI to CO | rise | A=0 B=1 CI=rise | yes | 1.594 | 2.525 * |
| CI to CO | rise | A=1 B=0 CI=rise | no | 1.592 | 2.523 * |
| CI to CO | fall | A=0 B=1 CI=fall | yes | 1.432 | 2.237 * |
| CI to CO | fall | A=1 B=0 CI=fall | no | 1.426 | 2.231 * |

At the chosen load the slowest state is B=1 CI=0 A=rise (A to CO rise, 1.599 ns). Every state
comes within 50 mV within 2 ns at 64.80 fF. At 108.00 fF 12 of 12 states miss, 6 of them swept,
so the swept states themselves refuse the next load.

At slow_1p08V_125C the results give S a max_capacitance of 1.00 fF; the next load of the grid
is 23.40 fF. The fastest input transition is 18.6 ps. The next table gives the 24 states that
switch S.

| arc | output edge | side state | swept | at 1.00 fF (ns) | at 23.40 fF (ns) |
|---|---|---|---|---|---|
| A to S | rise | B=0 CI=0 A=rise | no | 0.583 | 1.195 |
| A to S | rise | B=0 CI=1 A=fall | yes | 1.278 | 1.881 |
| A to S | rise | B=1 CI=0 A=fall | no | 0.564 | 1.114 |
| A to S | rise | B=1 CI=1 A=rise | no | 0.550 | 1.152 |
| A to S | fall | B=0 CI=0 A=fall | no | 1.255 | 1.666 |
| A to S | fall | B=0 CI=1 A=rise | no | 1.066 | 1.478 |
| A to S | fall | B=1 CI=0 A=rise | yes | 1.567 | 1.981 |
| A to S | fall | B=1 CI=1 A=fall | no | 1.282 | 1.694 |
| B to S | rise | A=0 CI=0 B=rise | no | 0.935 | 1.523 |
| B to S | rise | A=0 CI=1 B=fall | no | 1.346 | 1.952 |
| B to S | rise | A=1 CI=0 B=fall | no | 1.327 | 1.936 |
| B to S | rise | A=1 CI=1 B=rise | no | 0.980 | 1.574 |
| B to S | fall | A=0 CI=0 B=fall | no | 1.196 | 1.608 |
| B to S | fall | A=0 CI=1 B=rise | yes | 1.700 | 2.113 * |
| B to S | fall | A=1 CI=0 B=rise | no | 1.685 | 2.099 * |
| B to S | fall | A=1 CI=1 B=fall | no | 1.262 | 1.673 |
| CI to S | rise | A=0 B=0 CI=rise | no | 0.837 | 1.443 |
| CI to S | rise | A=0 B=1 CI=fall | no | 0.934 | 1.523 |
| CI to S | rise | A=1 B=0 CI=fall | yes | 1.299 | 1.904 |
| CI to S | rise | A=1 B=1 CI=rise | no | 0.818 | 1.417 |
| CI to S | fall | A=0 B=0 CI=fall | no | 1.453 | 1.864 |
| CI to S | fall | A=0 B=1 CI=rise | yes | 1.610 | 2.022 * |
| CI to S | fall | A=1 B=0 CI=rise | no | 1.102 | 1.513 |
| CI to S | fall | A=1 B=1 CI=fall | no | 1.535 | 1.949 |

At the chosen load the slowest state is A=0 CI=1 B=rise (B to S fall, 1.700 ns). Every state
comes within 50 mV within 2 ns at 1.00 fF. At 23.40 fF 3 of 24 states miss, 2 of them swept, so
the swept states themselves refuse the next load.

At slow_1p08V_125C the results give CO a max_capacitance of 39.00 fF; the next load of the grid
is 64.80 fF. The fastest input transition is 18.6 ps. The next table gives the 12 states that
switch CO.

| arc | output edge | side state | swept | at 39.00 fF (ns) | at 64.80 fF (ns) |
|---|---|---|---|---|---|
| A to CO | rise | B=0 CI=1 A=rise | no | 1.598 | 2.441 * |
| A to CO | rise | B=1 CI=0 A=rise | yes | 1.610 | 2.453 * |
| A to CO | fall | B=0 CI=1 A=fall | yes | 1.559 | 2.359 * |
| A to CO | fall | B=1 CI=0 A=fall | no | 1.561 | 2.359 * |
| B to CO | rise | A=0 CI=1 B=rise | no | 1.604 | 2.448 * |
| B to CO | rise | A=1 CI=0 B=rise | yes | 1.609 | 2.453 * |
| B to CO | fall | A=0 CI=1 B=fall | yes | 1.563 | 2.363 * |
| B to CO | fall | A=1 CI=0 B=fall | no | 1.557 | 2.356 * |
| CI to CO | rise | A=0 B=1 CI=rise | yes | 1.600 | 2.444 * |
| CI to CO | rise | A=1 B=0 CI=rise | no | 1.598 | 2.441 * |
| CI to CO | fall | A=0 B=1 CI=fall | yes | 1.564 | 2.362 * |
| CI to CO | fall | A=1 B=0 CI=fall | no | 1.552 | 2.352 * |

At the chosen load the slowest state is B=1 CI=0 A=rise (A to CO rise, 1.610 ns). Every state
comes within 50 mV within 2 ns at 39.00 fF. At 64.80 fF 12 of 12 states miss, 6 of them swept,
so the swept states themselves refuse the next load.

## 5. Findings

The list below says what each reading shows.

1. Between grid points the interpolated delay is within 0.56 % of ngspice's, inside the 10 %
bound.
2. At typ_1p20V_25C the side state chosen for A to S rise ranks 1 of 4 at the middle point.
3. At slow_1p08V_125C the side state chosen for A to S rise ranks 1 of 4 at the middle point.
4. At typ_1p20V_25C, 0 of 24 states of S miss 2 ns at its max_capacitance.
5. At typ_1p20V_25C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
6. At slow_1p08V_125C, 0 of 24 states of S miss 2 ns at its max_capacitance.
7. At slow_1p08V_125C, 0 of 12 states of CO miss 2 ns at its max_capacitance.
