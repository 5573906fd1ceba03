# Release run release-DFFHQNx1_ASAP7_75t_R-a448b4f

Run release-DFFHQNx1_ASAP7_75t_R-a448b4f characterised DFFHQNx1_ASAP7_75t_R fresh at tt, ss, ff, tt_0p63, tt_0p77 with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DFFHQNx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DFFHQNx1_ASAP7_75t_R` on them. Every figure below comes from run release-DFFHQNx1_ASAP7_75t_R-a448b4f.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 9.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at ss | 18 ngspice jobs, 7.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at ff | 18 ngspice jobs, 9.8 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt_0p63 | 18 ngspice jobs, 10.9 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt_0p77 | 18 ngspice jobs, 11.2 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 90 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 185 | 1.09 | 2 | 2.2 | 207 | 3.40 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 3.4 | 211 | 1.84 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 4.1 | 221 | 2.09 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 110 | 2.84 |
| DFFHQNx1_ASAP7_75t_R | ss | delay and slew | 13 | 169 | 254 | 1.50 | 2 | 2.3 | 112 | 4.79 |
| DFFHQNx1_ASAP7_75t_R | ss | setup | 2 | 98 | 541 | 5.52 | 12 | 2.8 | 201 | 1.52 |
| DFFHQNx1_ASAP7_75t_R | ss | hold | 2 | 98 | 532 | 5.43 | 12 | 2.7 | 195 | 1.54 |
| DFFHQNx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 172 | 2.68 |
| DFFHQNx1_ASAP7_75t_R | ff | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 2.2 | 189 | 3.79 |
| DFFHQNx1_ASAP7_75t_R | ff | setup | 2 | 98 | 528 | 5.39 | 12 | 3.6 | 274 | 1.50 |
| DFFHQNx1_ASAP7_75t_R | ff | hold | 2 | 98 | 527 | 5.38 | 12 | 3.9 | 231 | 1.94 |
| DFFHQNx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 238 | 2.32 |
| DFFHQNx1_ASAP7_75t_R | tt_0p63 | delay and slew | 13 | 169 | 213 | 1.26 | 2 | 3.0 | 211 | 3.93 |
| DFFHQNx1_ASAP7_75t_R | tt_0p63 | setup | 2 | 98 | 539 | 5.50 | 12 | 3.4 | 232 | 1.62 |
| DFFHQNx1_ASAP7_75t_R | tt_0p63 | hold | 2 | 98 | 534 | 5.45 | 12 | 4.5 | 119 | 4.26 |
| DFFHQNx1_ASAP7_75t_R | tt_0p63 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 166 | 2.68 |
| DFFHQNx1_ASAP7_75t_R | tt_0p77 | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 2.4 | 190 | 4.12 |
| DFFHQNx1_ASAP7_75t_R | tt_0p77 | setup | 2 | 98 | 530 | 5.41 | 12 | 3.9 | 250 | 1.78 |
| DFFHQNx1_ASAP7_75t_R | tt_0p77 | hold | 2 | 98 | 527 | 5.38 | 12 | 4.8 | 267 | 2.06 |
| DFFHQNx1_ASAP7_75t_R | tt_0p77 | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 215 | 2.29 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | n/a | 0 of 0 |
| logic | pass | 5 of 5 |
| liberty | pass | 35 of 35 |
| arcs | pass | 70 of 70 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.13% | 10% |
| ss | 6.36% | 10% |
| ff | 2.61% | 10% |
| tt_0p63 | the kit has no tables at this corner | none |
| tt_0p77 | the kit has no tables at this corner | none |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DFFHQNx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 1 |
| 2 to 5 | 139 |
| 5 to 10 | 51 |
| 10 to 20 | 5 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DFFHQNx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 52 |
| 5 to 10 | 143 |
| 10 to 20 | 1 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DFFHQNx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 36 |
| 2 to 5 | 132 |
| 5 to 10 | 23 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 58.37 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 58.35 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 19.85 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 19.91 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 76.44 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 77.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 23.08 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 23.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.3 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.56 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.45 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 119.6 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 119.5 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 87.16 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 87.12 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 199.3 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 199.9 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 200.8 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 200.7 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 92.51 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 92.52 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 41.23 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 41.12 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 94.19 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 94.68 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 35.49 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 35.51 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 110.4 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 110.4 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 121.5 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 121.8 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 41 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 41.17 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 21.68 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 21.85 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 60 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 59.96 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 17.84 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 17.78 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 49.02 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 49.24 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 34.68 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 34.62 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall | pass | the table gives 258 ps at slew 20 ps (a straight ramp), load 46.08 fF; ngspice 258.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall | pass | the table gives 371.1 ps at slew 20 ps (a straight ramp), load 46.08 fF; ngspice 371.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/fall/between | pass | the table gives 215.9 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 216.2 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/fall/between | pass | the table gives 281.8 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 282.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise | pass | the table gives 121.7 ps at slew 10 ps (a straight ramp), load 11.52 fF; ngspice 121.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise | pass | the table gives 130.4 ps at slew 10 ps (a straight ramp), load 11.52 fF; ngspice 130.5 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/delay/CLK-QN/rise/between | pass | the table gives 156.1 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 156.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p63/slew/CLK-QN/rise/between | pass | the table gives 188.6 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 189.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall | pass | the table gives 79.03 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 78.98 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall | pass | the table gives 32.59 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 32.57 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/fall/between | pass | the table gives 50.57 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 50.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/fall/between | pass | the table gives 27.75 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 27.89 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise | pass | the table gives 237.5 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 238.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise | pass | the table gives 369.7 ps at slew 160 ps (a straight ramp), load 46.08 fF; ngspice 371.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/delay/CLK-QN/rise/between | pass | the table gives 83.39 ps at slew 30 ps (a straight ramp), load 8.64 fF; ngspice 83.71 ps |
| DFFHQNx1_ASAP7_75t_R/tt_0p77/slew/CLK-QN/rise/between | pass | the table gives 77.59 ps at slew 30 ps (a straight ramp), load 8.64 fF; ngspice 77.57 ps |

## Delay and slew ranges

Each written table is the slowest side state at every point.

| Corner | Arc | Table | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- |
| tt | CLK to QN | cell_rise | 48.9 | 288.8 |
| tt | CLK to QN | rise_transition | 18.5 | 413.1 |
| tt | CLK to QN | cell_fall | 48.2 | 265.6 |
| tt | CLK to QN | fall_transition | 19.8 | 326.5 |
| ss | CLK to QN | cell_rise | 73.4 | 452.4 |
| ss | CLK to QN | rise_transition | 29.6 | 680.1 |
| ss | CLK to QN | cell_fall | 74.7 | 400.4 |
| ss | CLK to QN | fall_transition | 32.7 | 497.3 |
| ff | CLK to QN | cell_rise | 34.7 | 193.5 |
| ff | CLK to QN | rise_transition | 12.9 | 277.9 |
| ff | CLK to QN | cell_fall | 33.6 | 184.6 |
| ff | CLK to QN | fall_transition | 13.4 | 235.2 |
| tt_0p63 | CLK to QN | cell_rise | 59.3 | 350.9 |
| tt_0p63 | CLK to QN | rise_transition | 21.8 | 483.7 |
| tt_0p63 | CLK to QN | cell_fall | 59.0 | 319.0 |
| tt_0p63 | CLK to QN | fall_transition | 23.8 | 371.1 |
| tt_0p77 | CLK to QN | cell_rise | 42.4 | 249.8 |
| tt_0p77 | CLK to QN | rise_transition | 16.4 | 369.7 |
| tt_0p77 | CLK to QN | cell_fall | 41.3 | 231.6 |
| tt_0p77 | CLK to QN | fall_transition | 17.2 | 300.0 |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | any | setup_rising | rise | -11.9 | 41.3 |
| tt | D | any | setup_rising | fall | -47.3 | 41.9 |
| tt | D | any | hold_rising | rise | -27.9 | 15.8 |
| tt | D | any | hold_rising | fall | -10.9 | 55.6 |
| ss | D | any | setup_rising | rise | -16.5 | 61.8 |
| ss | D | any | setup_rising | fall | -62.9 | 45.7 |
| ss | D | any | hold_rising | rise | -41.7 | 23.8 |
| ss | D | any | hold_rising | fall | 0.7 | 77.1 |
| ff | D | any | setup_rising | rise | -4.9 | 25.4 |
| ff | D | any | setup_rising | fall | -31.1 | 33.3 |
| ff | D | any | hold_rising | rise | -16.3 | 7.2 |
| ff | D | any | hold_rising | fall | -10.5 | 36.5 |
| tt_0p63 | D | any | setup_rising | rise | -19.4 | 58.9 |
| tt_0p63 | D | any | setup_rising | fall | -62.9 | 54.8 |
| tt_0p63 | D | any | hold_rising | rise | -41.2 | 25.2 |
| tt_0p63 | D | any | hold_rising | fall | -17.6 | 73.7 |
| tt_0p77 | D | any | setup_rising | rise | -6.7 | 30.6 |
| tt_0p77 | D | any | setup_rising | fall | -36.3 | 34.2 |
| tt_0p77 | D | any | hold_rising | rise | -19.7 | 9.6 |
| tt_0p77 | D | any | hold_rising | fall | -5.5 | 43.2 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples, fits and ageing models are the work of `make ageing`, which writes a report of its own. SDF, Verilog and the timed paths are not built yet, and each stands in `signoff/pending` with its reason.
