# Release run release-DHLx1_ASAP7_75t_R-1fa3ba9

Run release-DHLx1_ASAP7_75t_R-1fa3ba9 characterised DHLx1_ASAP7_75t_R fresh at tt, ss, ff with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DHLx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DHLx1_ASAP7_75t_R` on them. Every figure below comes from run release-DHLx1_ASAP7_75t_R-1fa3ba9.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DHLx1_ASAP7_75t_R at tt | 31 ngspice jobs, 5.8 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at ss | 31 ngspice jobs, 5.4 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DHLx1_ASAP7_75t_R at ff | 31 ngspice jobs, 6.7 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 93 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DHLx1_ASAP7_75t_R | tt | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.5 | 199 | 1.25 |
| DHLx1_ASAP7_75t_R | tt | setup | 2 | 98 | 622 | 6.35 | 12 | 1.9 | 224 | 0.80 |
| DHLx1_ASAP7_75t_R | tt | hold | 2 | 98 | 618 | 6.31 | 12 | 2.4 | 233 | 1.00 |
| DHLx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 140 | 2.02 |
| DHLx1_ASAP7_75t_R | ss | delay and slew | 26 | 338 | 450 | 1.33 | 2 | 1.8 | 245 | 0.97 |
| DHLx1_ASAP7_75t_R | ss | setup | 2 | 98 | 626 | 6.39 | 12 | 1.5 | 218 | 0.67 |
| DHLx1_ASAP7_75t_R | ss | hold | 2 | 98 | 620 | 6.33 | 12 | 2.1 | 282 | 0.71 |
| DHLx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 130 | 2.02 |
| DHLx1_ASAP7_75t_R | ff | delay and slew | 26 | 338 | 364 | 1.08 | 1 | 1.6 | 155 | 1.71 |
| DHLx1_ASAP7_75t_R | ff | setup | 2 | 98 | 618 | 6.31 | 12 | 2.0 | 164 | 1.21 |
| DHLx1_ASAP7_75t_R | ff | hold | 2 | 98 | 613 | 6.26 | 12 | 3.0 | 203 | 1.44 |
| DHLx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 183 | 2.28 |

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
| tt | 3.53% | 10% |
| ss | 5.45% | 10% |
| ff | 2.22% | 10% |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 2 |
| 0 to 2 | 32 |
| 2 to 5 | 297 |
| 5 to 10 | 48 |
| 10 to 20 | 13 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 6 |
| 2 to 5 | 159 |
| 5 to 10 | 217 |
| 10 to 20 | 10 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DHLx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 7 |
| 0 to 2 | 152 |
| 2 to 5 | 185 |
| 5 to 10 | 34 |
| 10 to 20 | 14 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall | pass | the table gives 114.3 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 114.4 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall | pass | the table gives 162.9 ps at slew 5 ps (a straight ramp), load 23.04 fF; ngspice 163.1 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall/between | pass | the table gives 48.45 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 48.73 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/fall/between | pass | the table gives 21.75 ps at slew 30 ps (a straight ramp), load 2.16 fF; ngspice 21.79 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise | pass | the table gives 65.86 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 65.84 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise | pass | the table gives 31.55 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 31.38 ps |
| DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/rise/between | pass | the table gives 190.8 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 191.8 ps |
| DHLx1_ASAP7_75t_R/tt/slew/CLK-Q/rise/between | pass | the table gives 310.7 ps at slew 60 ps (a straight ramp), load 34.56 fF; ngspice 312.9 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall | pass | the table gives 108.4 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 109.2 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/fall | pass | the table gives 162.9 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 163 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between | pass | the table gives 39.02 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 39.62 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/fall/between | pass | the table gives 14.97 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 15.02 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise | pass | the table gives 33.67 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 33.69 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/rise | pass | the table gives 19.2 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 19.07 ps |
| DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise/between | pass | the table gives 76.58 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 77.07 ps |
| DHLx1_ASAP7_75t_R/tt/slew/D-Q/rise/between | pass | the table gives 82.14 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 82.18 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall | pass | the table gives 90.16 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 90.1 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall | pass | the table gives 41.47 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 41.41 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/fall/between | pass | the table gives 79.39 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 79.56 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/fall/between | pass | the table gives 55.71 ps at slew 15 ps (a straight ramp), load 4.32 fF; ngspice 55.72 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise | pass | the table gives 95.15 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 95.09 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise | pass | the table gives 50.99 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 51.01 ps |
| DHLx1_ASAP7_75t_R/ss/delay/CLK-Q/rise/between | pass | the table gives 170.3 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 170.4 ps |
| DHLx1_ASAP7_75t_R/ss/slew/CLK-Q/rise/between | pass | the table gives 258.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 259.8 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/fall | pass | the table gives 43.27 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 43.55 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/fall | pass | the table gives 19.18 ps at slew 20 ps (a straight ramp), load 0.72 fF; ngspice 19.19 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/fall/between | pass | the table gives 101.4 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 102.5 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/fall/between | pass | the table gives 59.71 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 59.66 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/rise | pass | the table gives 87.5 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 87.5 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/rise | pass | the table gives 92 ps at slew 80 ps (a straight ramp), load 5.76 fF; ngspice 92.31 ps |
| DHLx1_ASAP7_75t_R/ss/delay/D-Q/rise/between | pass | the table gives 147.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 148.2 ps |
| DHLx1_ASAP7_75t_R/ss/slew/D-Q/rise/between | pass | the table gives 258.7 ps at slew 7.5 ps (a straight ramp), load 17.28 fF; ngspice 259.2 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall | pass | the table gives 45.39 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 45.4 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall | pass | the table gives 19.05 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 19.04 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/fall/between | pass | the table gives 113.8 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 114 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/fall/between | pass | the table gives 174.1 ps at slew 30 ps (a straight ramp), load 34.56 fF; ngspice 174.3 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise | pass | the table gives 42.4 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 42.37 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise | pass | the table gives 13.07 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 13.09 ps |
| DHLx1_ASAP7_75t_R/ff/delay/CLK-Q/rise/between | pass | the table gives 66.35 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 66.77 ps |
| DHLx1_ASAP7_75t_R/ff/slew/CLK-Q/rise/between | pass | the table gives 55.24 ps at slew 120 ps (a straight ramp), load 8.64 fF; ngspice 55.16 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/fall | pass | the table gives 76.94 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 77.09 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/fall | pass | the table gives 117 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 117.2 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/fall/between | pass | the table gives 32.4 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 32.81 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/fall/between | pass | the table gives 16.19 ps at slew 60 ps (a straight ramp), load 2.16 fF; ngspice 16.22 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/rise | pass | the table gives 18.8 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 18.8 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/rise | pass | the table gives 13.12 ps at slew 5 ps (a straight ramp), load 1.44 fF; ngspice 13.13 ps |
| DHLx1_ASAP7_75t_R/ff/delay/D-Q/rise/between | pass | the table gives 35.42 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 35.71 ps |
| DHLx1_ASAP7_75t_R/ff/slew/D-Q/rise/between | pass | the table gives 30.31 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 30.26 ps |

## Setup and hold

| Corner | Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | D | setup_falling | rise | -46.8 | 44.4 |
| tt | D | setup_falling | fall | 12.5 | 56.0 |
| tt | D | hold_falling | rise | -35.7 | 51.1 |
| tt | D | hold_falling | fall | -46.0 | 8.5 |
| ss | D | setup_falling | rise | -52.0 | 60.1 |
| ss | D | setup_falling | fall | 20.8 | 67.3 |
| ss | D | hold_falling | rise | -47.0 | 59.7 |
| ss | D | hold_falling | fall | -52.5 | 1.2 |
| ff | D | setup_falling | rise | -36.8 | 28.9 |
| ff | D | setup_falling | fall | 8.6 | 42.6 |
| ff | D | hold_falling | rise | -22.4 | 39.2 |
| ff | D | hold_falling | fall | -35.9 | 8.6 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples and libraries, the supplies without kit tables, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
