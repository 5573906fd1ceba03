# Release run release-DFFHQNx3_ASAP7_75t_R-1fa3ba9

Run release-DFFHQNx3_ASAP7_75t_R-1fa3ba9 characterised DFFHQNx3_ASAP7_75t_R fresh at tt, ss, ff with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DFFHQNx3_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DFFHQNx3_ASAP7_75t_R` on them. Every figure below comes from run release-DFFHQNx3_ASAP7_75t_R-1fa3ba9.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at tt | 18 ngspice jobs, 9.2 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at ss | 18 ngspice jobs, 8.0 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx3_ASAP7_75t_R at ff | 18 ngspice jobs, 10.7 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 54 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx3_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 2.3 | 216 | 3.48 |
| DFFHQNx3_ASAP7_75t_R | tt | setup | 2 | 98 | 533 | 5.44 | 12 | 3.0 | 233 | 1.46 |
| DFFHQNx3_ASAP7_75t_R | tt | hold | 2 | 98 | 527 | 5.38 | 12 | 3.9 | 186 | 2.36 |
| DFFHQNx3_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 235 | 1.79 |
| DFFHQNx3_ASAP7_75t_R | ss | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 1.8 | 147 | 4.06 |
| DFFHQNx3_ASAP7_75t_R | ss | setup | 2 | 98 | 540 | 5.51 | 12 | 2.9 | 230 | 1.41 |
| DFFHQNx3_ASAP7_75t_R | ss | hold | 2 | 98 | 531 | 5.42 | 12 | 3.3 | 187 | 1.97 |
| DFFHQNx3_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 196 | 2.43 |
| DFFHQNx3_ASAP7_75t_R | ff | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 2.5 | 251 | 3.24 |
| DFFHQNx3_ASAP7_75t_R | ff | setup | 2 | 98 | 529 | 5.40 | 12 | 3.6 | 279 | 1.46 |
| DFFHQNx3_ASAP7_75t_R | ff | hold | 2 | 98 | 528 | 5.39 | 12 | 4.6 | 287 | 1.82 |
| DFFHQNx3_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 266 | 2.25 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | pass | 2 of 2 |
| logic | pass | 3 of 3 |
| liberty | pass | 21 of 21 |
| arcs | pass | 42 of 42 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.31% | 10% |
| ss | 6.47% | 10% |
| ff | 2.89% | 10% |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 127 |
| 5 to 10 | 67 |
| 10 to 20 | 2 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 33 |
| 5 to 10 | 162 |
| 10 to 20 | 1 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/DFFHQNx3_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 27 |
| 2 to 5 | 138 |
| 5 to 10 | 30 |
| 10 to 20 | 1 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 75.26 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 75.25 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 33.73 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 33.93 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 170.5 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 171.8 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 107 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 107.2 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 81.45 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 81.47 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 24.49 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 24.4 ps |
| DFFHQNx3_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 126.4 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 126.9 ps |
| DFFHQNx3_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 122.7 ps at slew 15 ps (a straight ramp), load 34.56 fF; ngspice 123.1 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 172.7 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 172.4 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 69.91 ps at slew 160 ps (a straight ramp), load 5.76 fF; ngspice 69.75 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 117.7 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 117.7 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 52.12 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 52.65 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 136.2 ps at slew 20 ps (a straight ramp), load 11.52 fF; ngspice 136.3 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 91.42 ps at slew 20 ps (a straight ramp), load 11.52 fF; ngspice 92.01 ps |
| DFFHQNx3_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 98.8 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 99.12 ps |
| DFFHQNx3_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 42.98 ps at slew 15 ps (a straight ramp), load 2.16 fF; ngspice 43 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 51.61 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 51.61 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 22.96 ps at slew 5 ps (a straight ramp), load 2.88 fF; ngspice 22.87 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 117.7 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 118.7 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 76.39 ps at slew 240 ps (a straight ramp), load 34.56 fF; ngspice 76.45 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 62.78 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 62.75 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 21.03 ps at slew 80 ps (a straight ramp), load 2.88 fF; ngspice 21 ps |
| DFFHQNx3_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 71.37 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 71.77 ps |
| DFFHQNx3_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 50.92 ps at slew 15 ps (a straight ramp), load 17.28 fF; ngspice 51.15 ps |

## Setup and hold

| Corner | Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | D | setup_rising | rise | -10.9 | 41.1 |
| tt | D | setup_rising | fall | -46.8 | 42.3 |
| tt | D | hold_rising | rise | -26.8 | 16.2 |
| tt | D | hold_rising | fall | -9.4 | 56.1 |
| ss | D | setup_rising | rise | -15.5 | 60.9 |
| ss | D | setup_rising | fall | -62.1 | 47.5 |
| ss | D | hold_rising | rise | -40.3 | 24.7 |
| ss | D | hold_rising | fall | 3.6 | 78.6 |
| ff | D | setup_rising | rise | -4.4 | 25.4 |
| ff | D | setup_rising | fall | -31.1 | 33.7 |
| ff | D | hold_rising | rise | -15.7 | 7.2 |
| ff | D | hold_rising | fall | -8.9 | 37.0 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples and libraries, the supplies without kit tables, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
