# Release run release-DFFHQNx1_ASAP7_75t_R-1fa3ba9

Run release-DFFHQNx1_ASAP7_75t_R-1fa3ba9 characterised DFFHQNx1_ASAP7_75t_R fresh at tt, ss, ff with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/DFFHQNx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=DFFHQNx1_ASAP7_75t_R` on them. Every figure below comes from run release-DFFHQNx1_ASAP7_75t_R-1fa3ba9.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at tt | 18 ngspice jobs, 9.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at ss | 18 ngspice jobs, 9.4 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of DFFHQNx1_ASAP7_75t_R at ff | 18 ngspice jobs, 9.9 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 0 of 54 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R | tt | delay and slew | 13 | 169 | 184 | 1.09 | 2 | 2.0 | 179 | 3.65 |
| DFFHQNx1_ASAP7_75t_R | tt | setup | 2 | 98 | 532 | 5.43 | 12 | 3.4 | 177 | 2.20 |
| DFFHQNx1_ASAP7_75t_R | tt | hold | 2 | 98 | 529 | 5.40 | 12 | 4.2 | 215 | 2.22 |
| DFFHQNx1_ASAP7_75t_R | tt | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 239 | 2.24 |
| DFFHQNx1_ASAP7_75t_R | ss | delay and slew | 13 | 169 | 254 | 1.50 | 2 | 2.8 | 171 | 3.83 |
| DFFHQNx1_ASAP7_75t_R | ss | setup | 2 | 98 | 541 | 5.52 | 12 | 3.0 | 218 | 1.54 |
| DFFHQNx1_ASAP7_75t_R | ss | hold | 2 | 98 | 532 | 5.43 | 12 | 3.6 | 199 | 2.05 |
| DFFHQNx1_ASAP7_75t_R | ss | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 180 | 2.09 |
| DFFHQNx1_ASAP7_75t_R | ff | delay and slew | 13 | 169 | 182 | 1.08 | 1 | 2.2 | 218 | 3.26 |
| DFFHQNx1_ASAP7_75t_R | ff | setup | 2 | 98 | 528 | 5.39 | 12 | 3.4 | 145 | 2.63 |
| DFFHQNx1_ASAP7_75t_R | ff | hold | 2 | 98 | 527 | 5.38 | 12 | 4.3 | 144 | 3.40 |
| DFFHQNx1_ASAP7_75t_R | ff | pin capacitance | 1 | 4 | 5 | 1.25 | 1 | 0.0 | 132 | 2.82 |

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
| tt | 4.13% | 10% |
| ss | 6.42% | 10% |
| ff | 2.62% | 10% |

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
| 2 to 5 | 48 |
| 5 to 10 | 147 |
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
| 0 to 2 | 38 |
| 2 to 5 | 129 |
| 5 to 10 | 24 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 58.37 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 58.35 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 19.85 ps at slew 40 ps (a straight ramp), load 0.72 fF; ngspice 19.91 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 76.44 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 77.1 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 23.08 ps at slew 120 ps (a straight ramp), load 1.08 fF; ngspice 23.3 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 259.2 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 259.7 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 413.1 ps at slew 80 ps (a straight ramp), load 46.08 fF; ngspice 415.6 ps |
| DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 108.8 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 109.8 ps |
| DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 50.62 ps at slew 240 ps (a straight ramp), load 4.32 fF; ngspice 50.39 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 119.6 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 119.5 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 87.16 ps at slew 10 ps (a straight ramp), load 5.76 fF; ngspice 87.12 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 199.3 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 199.9 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 200.8 ps at slew 60 ps (a straight ramp), load 17.28 fF; ngspice 200.7 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 92.53 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 92.52 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 41.04 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 41.12 ps |
| DFFHQNx1_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 94.22 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 94.68 ps |
| DFFHQNx1_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 35.44 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 35.51 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 110.4 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 110.4 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 121.5 ps at slew 80 ps (a straight ramp), load 23.04 fF; ngspice 121.8 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 41 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 41.17 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 21.68 ps at slew 7.5 ps (a straight ramp), load 2.16 fF; ngspice 21.85 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 60 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 59.96 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 17.84 ps at slew 160 ps (a straight ramp), load 1.44 fF; ngspice 17.78 ps |
| DFFHQNx1_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 49.03 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 49.24 ps |
| DFFHQNx1_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 34.65 ps at slew 7.5 ps (a straight ramp), load 4.32 fF; ngspice 34.63 ps |

## Setup and hold

| Corner | Pin | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- |
| tt | D | setup_rising | rise | -11.9 | 41.3 |
| tt | D | setup_rising | fall | -47.3 | 41.9 |
| tt | D | hold_rising | rise | -27.9 | 15.8 |
| tt | D | hold_rising | fall | -10.9 | 55.6 |
| ss | D | setup_rising | rise | -16.5 | 61.8 |
| ss | D | setup_rising | fall | -62.9 | 45.7 |
| ss | D | hold_rising | rise | -41.7 | 23.8 |
| ss | D | hold_rising | fall | 0.7 | 77.1 |
| ff | D | setup_rising | rise | -4.9 | 25.4 |
| ff | D | setup_rising | fall | -31.1 | 33.3 |
| ff | D | hold_rising | rise | -16.3 | 7.2 |
| ff | D | hold_rising | fall | -10.5 | 36.5 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples and libraries, the supplies without kit tables, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
