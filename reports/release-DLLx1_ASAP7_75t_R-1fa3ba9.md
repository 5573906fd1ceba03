# Release run release-DLLx1_ASAP7_75t_R-1fa3ba9

Run release-DLLx1_ASAP7_75t_R-1fa3ba9 characterised DLLx1_ASAP7_75t_R fresh at tt, ss, ff with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DLLx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DLLx1_ASAP7_75t_R` on them. Every figure below comes from run release-DLLx1_ASAP7_75t_R-1fa3ba9.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DLLx1_ASAP7_75t_R at tt | 31 ngspice jobs, 7.1 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at ss | 31 ngspice jobs, 6.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DLLx1_ASAP7_75t_R at ff | 31 ngspice jobs, 6.4 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 93 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DLLx1_ASAP7_75t_R | tt | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 2.0 | 128 | 2.54 |
| DLLx1_ASAP7_75t_R | tt | setup | 2 | 98 | 621 | 6.34 | 12 | 2.3 | 119 | 1.86 |
| DLLx1_ASAP7_75t_R | tt | hold | 2 | 98 | 619 | 6.32 | 12 | 2.8 | 92 | 2.99 |
| DLLx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 120 | 3.12 |
| DLLx1_ASAP7_75t_R | ss | delay and slew | 26 | 338 | 452 | 1.34 | 2 | 2.2 | 110 | 2.62 |
| DLLx1_ASAP7_75t_R | ss | setup | 2 | 98 | 630 | 6.43 | 12 | 1.9 | 109 | 1.68 |
| DLLx1_ASAP7_75t_R | ss | hold | 2 | 98 | 619 | 6.32 | 12 | 2.6 | 104 | 2.41 |
| DLLx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 87 | 3.39 |
| DLLx1_ASAP7_75t_R | ff | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.6 | 133 | 2.02 |
| DLLx1_ASAP7_75t_R | ff | setup | 2 | 98 | 614 | 6.27 | 12 | 2.1 | 149 | 1.35 |
| DLLx1_ASAP7_75t_R | ff | hold | 2 | 98 | 614 | 6.27 | 12 | 2.7 | 129 | 2.03 |
| DLLx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 133 | 2.48 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | pass | 2 of 2 |
| logic | pass | 3 of 3 |
| liberty | pass | 21 of 21 |
| arcs | pass | 66 of 66 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 3.43% | 10% |
| ss | 5.09% | 10% |
| ff | 2.17% | 10% |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 1 |
| 0 to 2 | 41 |
| 2 to 5 | 331 |
| 5 to 10 | 15 |
| 10 to 20 | 4 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 5 |
| 2 to 5 | 179 |
| 5 to 10 | 205 |
| 10 to 20 | 3 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DLLx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 5 |
| 0 to 2 | 154 |
| 2 to 5 | 219 |
| 5 to 10 | 8 |
| 10 to 20 | 6 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall | pass | the table gives 72.7 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 72.72 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall | pass | the table gives 26.48 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 26.48 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall/between | pass | the table gives 188 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 188.8 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall/between | pass | the table gives 242.1 ps at slew 120 ps (a straight ramp), load 34.56 fF; ngspice 242.5 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise | pass | the table gives 52.14 ps at slew 5 ps (a straight ramp), load 5.76 fF; ngspice 52.11 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise | pass | the table gives 56.7 ps at slew 5 ps (a straight ramp), load 5.76 fF; ngspice 56.49 ps |
| DLLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise/between | pass | the table gives 90.14 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 90.74 ps |
| DLLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise/between | pass | the table gives 81.81 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 81.79 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/fall | pass | the table gives 33.49 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 33.77 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/fall | pass | the table gives 12.04 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 12.01 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between | pass | the table gives 97.46 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 98.06 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/fall/between | pass | the table gives 123.7 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 123.5 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/rise | pass | the table gives 59.71 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 59.68 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/rise | pass | the table gives 57.08 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 56.55 ps |
| DLLx1_ASAP7_75t_R/tt/delay/D-Q/rise/between | pass | the table gives 59.18 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 59.25 ps |
| DLLx1_ASAP7_75t_R/tt/slew/D-Q/rise/between | pass | the table gives 81.64 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 81.42 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall | pass | the table gives 119.5 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 119.4 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall | pass | the table gives 41.25 ps at slew 160 ps (a straight ramp), load 2.88 fF; ngspice 41.31 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall/between | pass | the table gives 78.84 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 79.04 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall/between | pass | the table gives 22.94 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 23.06 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise | pass | the table gives 103.2 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 103.1 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise | pass | the table gives 92.13 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 92.59 ps |
| DLLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise/between | pass | the table gives 290 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 290.8 ps |
| DLLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise/between | pass | the table gives 510.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 514.7 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/fall | pass | the table gives 166.5 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 167 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/fall | pass | the table gives 248.1 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 248.8 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/fall/between | pass | the table gives 87.72 ps at slew 240 ps (a straight ramp), load 2.16 fF; ngspice 88.8 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/fall/between | pass | the table gives 39.03 ps at slew 240 ps (a straight ramp), load 2.16 fF; ngspice 39.15 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/rise | pass | the table gives 203.2 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 203.7 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/rise | pass | the table gives 342.5 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 345.2 ps |
| DLLx1_ASAP7_75t_R/ss/delay/D-Q/rise/between | pass | the table gives 42.9 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 43.06 ps |
| DLLx1_ASAP7_75t_R/ss/slew/D-Q/rise/between | pass | the table gives 25.58 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 25.71 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall | pass | the table gives 38.52 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 38.56 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall | pass | the table gives 18.9 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 18.93 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall/between | pass | the table gives 71.22 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 71.8 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall/between | pass | the table gives 25.74 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 25.74 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise | pass | the table gives 143.9 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 144.3 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise | pass | the table gives 278.4 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 279.5 ps |
| DLLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise/between | pass | the table gives 32.32 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 32.54 ps |
| DLLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise/between | pass | the table gives 17.31 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 17.35 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/fall | pass | the table gives 26.01 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 26.16 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/fall | pass | the table gives 18.94 ps at slew 10 ps (a straight ramp), load 2.88 fF; ngspice 18.96 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/fall/between | pass | the table gives 21.38 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 21.6 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/fall/between | pass | the table gives 10.29 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 10.31 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/rise | pass | the table gives 41.92 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 41.92 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/rise | pass | the table gives 38.99 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 38.72 ps |
| DLLx1_ASAP7_75t_R/ff/delay/D-Q/rise/between | pass | the table gives 29.09 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 29.36 ps |
| DLLx1_ASAP7_75t_R/ff/slew/D-Q/rise/between | pass | the table gives 17.87 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 17.93 ps |

## Setup and hold

| Corner | Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | D | setup_rising | rise | 11.1 | 52.2 |
| tt | D | setup_rising | fall | -34.2 | 52.0 |
| tt | D | hold_rising | rise | -41.3 | 5.7 |
| tt | D | hold_rising | fall | -40.1 | 40.1 |
| ss | D | setup_rising | rise | 16.0 | 74.4 |
| ss | D | setup_rising | fall | -44.5 | 61.3 |
| ss | D | hold_rising | rise | -58.1 | 9.8 |
| ss | D | hold_rising | fall | -43.0 | 53.8 |
| ff | D | setup_rising | rise | 8.5 | 34.0 |
| ff | D | setup_rising | fall | -22.9 | 40.1 |
| ff | D | hold_rising | rise | -25.9 | -0.4 |
| ff | D | hold_rising | fall | -31.5 | 26.3 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples and libraries, the supplies without kit tables, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
