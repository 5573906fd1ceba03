# Release run release-SDFHx1_ASAP7_75t_R-0503c1b

Run release-SDFHx1_ASAP7_75t_R-0503c1b characterised SDFHx1_ASAP7_75t_R fresh at tt, ss, ff with ngspice and the kit's BSIM-CMG cards, wrote one Liberty file a corner under `build/release/SDFHx1_ASAP7_75t_R/lib` and ran `signoff run signoff/release.toml -D cell=SDFHx1_ASAP7_75t_R` on them. Every figure below comes from run release-SDFHx1_ASAP7_75t_R-0503c1b.

## What was run

| Step | Result |
| --- | --- |
| Fresh tables of SDFHx1_ASAP7_75t_R at tt | 38 ngspice jobs, 57.9 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at ss | 38 ngspice jobs, 55.7 core-minutes from the runner's job times, 0 failed entries |
| Fresh tables of SDFHx1_ASAP7_75t_R at ff | 38 ngspice jobs, 65.8 core-minutes from the runner's job times, 0 failed entries |
| Jobs rerun with gear after a failed try | 6 of 114 |
| signoff | PASS |

## Transients

Each deck counts its own transients, and the runner reads the count. The mean counts every transient of a kind's jobs, the yardstick and reference trials among them. The greatest is the most trials that one setup or hold entry took, or the most transients of one delay point, whose settle time doubles until both output edges reach their rails. A capacitance state is one transient. The yardstick is the same short clock pulse at the start of every job, and the last column divides the core time of a transient by it, so that runs on a loaded machine compare.

| Cell | Corner | Table kind | Jobs | Entries | Transients | Mean an entry | Greatest | Core-minutes | Yardstick (ms) | Transient over yardstick |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| SDFHx1_ASAP7_75t_R | tt | delay and slew | 13 | 676 | 701 | 1.04 | 2 | 8.1 | 182 | 3.80 |
| SDFHx1_ASAP7_75t_R | tt | setup | 12 | 588 | 3199 | 5.44 | 12 | 25.2 | 213 | 2.22 |
| SDFHx1_ASAP7_75t_R | tt | hold | 12 | 588 | 3188 | 5.42 | 12 | 24.6 | 207 | 2.23 |
| SDFHx1_ASAP7_75t_R | tt | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.1 | 200 | 2.53 |
| SDFHx1_ASAP7_75t_R | ss | delay and slew | 13 | 676 | 989 | 1.46 | 2 | 12.6 | 202 | 3.78 |
| SDFHx1_ASAP7_75t_R | ss | setup | 12 | 588 | 3265 | 5.55 | 12 | 19.1 | 167 | 2.10 |
| SDFHx1_ASAP7_75t_R | ss | hold | 12 | 588 | 3224 | 5.48 | 12 | 24.0 | 182 | 2.45 |
| SDFHx1_ASAP7_75t_R | ss | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.1 | 200 | 2.52 |
| SDFHx1_ASAP7_75t_R | ff | delay and slew | 13 | 676 | 689 | 1.02 | 1 | 8.3 | 210 | 3.44 |
| SDFHx1_ASAP7_75t_R | ff | setup | 12 | 588 | 3175 | 5.40 | 12 | 25.5 | 243 | 1.98 |
| SDFHx1_ASAP7_75t_R | ff | hold | 12 | 588 | 3175 | 5.40 | 12 | 31.9 | 259 | 2.33 |
| SDFHx1_ASAP7_75t_R | ff | pin capacitance | 1 | 8 | 9 | 1.12 | 1 | 0.1 | 125 | 2.92 |

## signoff checks

| Check | Status | Items passed |
| --- | --- | --- |
| lock | pass | 2 of 2 |
| logic | pass | 3 of 3 |
| liberty | pass | 21 of 21 |
| arcs | pass | 144 of 144 |
| reference | pass | 3 of 3 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | pass | 3 of 3 |
| faults | n/a | 0 of 0 |

## Error against the kit

| Corner | Median error of delays and slews | Bound |
| --- | --- | --- |
| tt | 4.17% | 10% |
| ss | 6.65% | 10% |
| ff | 2.76% | 10% |

Per-entry error of the delays and slews against the kit at tt, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_tt.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 136 |
| 5 to 10 | 56 |
| 10 to 20 | 4 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ss, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_ss.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 0 |
| 2 to 5 | 44 |
| 5 to 10 | 151 |
| 10 to 20 | 1 |
| 20 and above | 0 |

Per-entry error of the delays and slews against the kit at ff, from signoff's comparison (the plot is `build/release/SDFHx1_ASAP7_75t_R/plots/kit_error_ff.png`).

| Error (%) | Entries |
| --- | --- |
| below -20 | 0 |
| -20 to -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to 0 | 0 |
| 0 to 2 | 29 |
| 2 to 5 | 137 |
| 5 to 10 | 25 |
| 10 to 20 | 5 |
| 20 and above | 0 |

## Delays and slews against signoff's own runs

| Item | Status | signoff's words |
| --- | --- | --- |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/fall | pass | the table gives 65.91 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 65.84 to 65.87 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/fall | pass | the table gives 26.55 ps at slew 40 ps (a straight ramp), load 1.44 fF; ngspice 26.44 to 26.49 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/fall/between | pass | the table gives 91.24 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 91.57 to 91.63 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between | pass | the table gives 74.16 ps at slew 15 ps (a straight ramp), load 8.64 fF; ngspice 74.2 to 74.22 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/rise | pass | the table gives 52 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 52 to 52.02 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/rise | pass | the table gives 18.84 ps at slew 10 ps (a straight ramp), load 0.72 fF; ngspice 18.83 ps |
| SDFHx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between | pass | the table gives 60.4 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 60.61 to 60.63 ps |
| SDFHx1_ASAP7_75t_R/tt/slew/CLK-QN/rise/between | pass | the table gives 22.37 ps at slew 30 ps (a straight ramp), load 1.08 fF; ngspice 22.4 to 22.45 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/fall | pass | the table gives 338.2 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 338.2 to 338.3 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/fall | pass | the table gives 497.6 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 499 to 499.1 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/fall/between | pass | the table gives 194.1 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 194.2 to 194.3 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/fall/between | pass | the table gives 201.3 ps at slew 30 ps (a straight ramp), load 17.28 fF; ngspice 201.1 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/rise | pass | the table gives 395.6 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 390.6 to 391.1 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/rise | pass | the table gives 680.2 ps at slew 5 ps (a straight ramp), load 46.08 fF; ngspice 681.5 to 683.9 ps |
| SDFHx1_ASAP7_75t_R/ss/delay/CLK-QN/rise/between | pass | the table gives 83.04 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 83.22 to 83.25 ps |
| SDFHx1_ASAP7_75t_R/ss/slew/CLK-QN/rise/between | pass | the table gives 35.94 ps at slew 15 ps (a straight ramp), load 1.08 fF; ngspice 35.97 to 36.06 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/fall | pass | the table gives 53.32 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 53.28 to 53.29 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/fall | pass | the table gives 18.24 ps at slew 80 ps (a straight ramp), load 1.44 fF; ngspice 18.16 to 18.2 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/fall/between | pass | the table gives 60.74 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 61.28 to 61.29 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/fall/between | pass | the table gives 32.51 ps at slew 60 ps (a straight ramp), load 4.32 fF; ngspice 32.55 to 32.58 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/rise | pass | the table gives 105.4 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 105.4 to 105.5 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/rise | pass | the table gives 142.4 ps at slew 20 ps (a straight ramp), load 23.04 fF; ngspice 142.3 to 142.8 ps |
| SDFHx1_ASAP7_75t_R/ff/delay/CLK-QN/rise/between | pass | the table gives 48.79 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 49.13 to 49.16 ps |
| SDFHx1_ASAP7_75t_R/ff/slew/CLK-QN/rise/between | pass | the table gives 15.51 ps at slew 60 ps (a straight ramp), load 1.08 fF; ngspice 15.51 to 15.55 ps |

## Setup and hold

A condition gives the levels of the cell's other data pins under which the table was measured. A table of condition 'any' is the one written without a `when`, the greater of the conditions' entries, where the pin has conditions.

| Corner | Pin | Condition | Table | Data edge | Least (ps) | Greatest (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | D | !SE & !SI | setup_rising | rise | -1.6 | 65.7 |
| tt | D | !SE & !SI | setup_rising | fall | -38.5 | 54.1 |
| tt | D | !SE & SI | setup_rising | rise | -1.6 | 66.2 |
| tt | D | !SE & SI | setup_rising | fall | -35.5 | 58.0 |
| tt | D | any | setup_rising | rise | -1.6 | 66.2 |
| tt | D | any | setup_rising | fall | -35.5 | 58.0 |
| tt | D | !SE & !SI | hold_rising | rise | -51.8 | 5.6 |
| tt | D | !SE & !SI | hold_rising | fall | -19.2 | 48.2 |
| tt | D | !SE & SI | hold_rising | rise | -51.4 | 5.6 |
| tt | D | !SE & SI | hold_rising | fall | -19.7 | 47.3 |
| tt | D | any | hold_rising | rise | -51.4 | 5.6 |
| tt | D | any | hold_rising | fall | -19.2 | 48.2 |
| tt | SI | SE & !D | setup_rising | rise | -6.9 | 55.6 |
| tt | SI | SE & !D | setup_rising | fall | -41.4 | 50.7 |
| tt | SI | SE & D | setup_rising | rise | -5.5 | 58.5 |
| tt | SI | SE & D | setup_rising | fall | -37.4 | 61.3 |
| tt | SI | any | setup_rising | rise | -5.5 | 58.5 |
| tt | SI | any | setup_rising | fall | -37.4 | 61.3 |
| tt | SI | SE & !D | hold_rising | rise | -41.7 | 10.9 |
| tt | SI | SE & !D | hold_rising | fall | -18.2 | 50.7 |
| tt | SI | SE & D | hold_rising | rise | -43.6 | 9.4 |
| tt | SI | SE & D | hold_rising | fall | -22.3 | 48.3 |
| tt | SI | any | hold_rising | rise | -41.7 | 10.9 |
| tt | SI | any | hold_rising | fall | -18.2 | 50.7 |
| tt | SE | D & !SI | setup_rising | rise | -23.2 | 80.6 |
| tt | SE | D & !SI | setup_rising | fall | 14.5 | 92.9 |
| tt | SE | !D & SI | setup_rising | rise | -5.5 | 48.9 |
| tt | SE | !D & SI | setup_rising | fall | -41.3 | 56.4 |
| tt | SE | any | setup_rising | rise | -5.5 | 80.6 |
| tt | SE | any | setup_rising | fall | 14.5 | 92.9 |
| tt | SE | D & !SI | hold_rising | rise | -59.3 | 36.5 |
| tt | SE | D & !SI | hold_rising | fall | -82.7 | -10.1 |
| tt | SE | !D & SI | hold_rising | rise | -35.5 | 9.4 |
| tt | SE | !D & SI | hold_rising | fall | -18.7 | 52.2 |
| tt | SE | any | hold_rising | rise | -35.5 | 36.5 |
| tt | SE | any | hold_rising | fall | -18.7 | 52.2 |
| ss | D | !SE & !SI | setup_rising | rise | -1.7 | 91.7 |
| ss | D | !SE & !SI | setup_rising | fall | -49.2 | 64.3 |
| ss | D | !SE & SI | setup_rising | rise | -1.2 | 92.3 |
| ss | D | !SE & SI | setup_rising | fall | -43.8 | 69.7 |
| ss | D | any | setup_rising | rise | -1.2 | 92.3 |
| ss | D | any | setup_rising | fall | -43.8 | 69.7 |
| ss | D | !SE & !SI | hold_rising | rise | -69.6 | 9.7 |
| ss | D | !SE & !SI | hold_rising | fall | -15.8 | 66.3 |
| ss | D | !SE & SI | hold_rising | rise | -69.1 | 9.7 |
| ss | D | !SE & SI | hold_rising | fall | -16.2 | 64.4 |
| ss | D | any | hold_rising | rise | -69.1 | 9.7 |
| ss | D | any | hold_rising | fall | -15.8 | 66.3 |
| ss | SI | SE & !D | setup_rising | rise | -9.0 | 79.7 |
| ss | SI | SE & !D | setup_rising | fall | -53.6 | 58.4 |
| ss | SI | SE & D | setup_rising | rise | -6.6 | 82.7 |
| ss | SI | SE & D | setup_rising | fall | -47.2 | 71.9 |
| ss | SI | any | setup_rising | rise | -6.6 | 82.7 |
| ss | SI | any | setup_rising | fall | -47.2 | 71.9 |
| ss | SI | SE & !D | hold_rising | rise | -57.5 | 16.9 |
| ss | SI | SE & !D | hold_rising | fall | -11.9 | 69.8 |
| ss | SI | SE & D | hold_rising | rise | -60.0 | 15.0 |
| ss | SI | SE & D | hold_rising | fall | -16.6 | 66.4 |
| ss | SI | any | hold_rising | rise | -57.5 | 16.9 |
| ss | SI | any | hold_rising | fall | -11.9 | 69.8 |
| ss | SE | D & !SI | setup_rising | rise | -26.6 | 112.0 |
| ss | SE | D & !SI | setup_rising | fall | 23.7 | 122.9 |
| ss | SE | !D & SI | setup_rising | rise | -6.6 | 72.2 |
| ss | SE | !D & SI | setup_rising | fall | -53.0 | 65.6 |
| ss | SE | any | setup_rising | rise | -6.6 | 112.0 |
| ss | SE | any | setup_rising | fall | 23.7 | 122.9 |
| ss | SE | D & !SI | hold_rising | rise | -79.9 | 48.8 |
| ss | SE | D & !SI | hold_rising | fall | -105.0 | -14.7 |
| ss | SE | !D & SI | hold_rising | rise | -50.9 | 15.0 |
| ss | SE | !D & SI | hold_rising | fall | -12.5 | 71.3 |
| ss | SE | any | hold_rising | rise | -50.9 | 48.8 |
| ss | SE | any | hold_rising | fall | -12.5 | 71.3 |
| ff | D | !SE & !SI | setup_rising | rise | 3.5 | 47.0 |
| ff | D | !SE & !SI | setup_rising | fall | -25.3 | 38.7 |
| ff | D | !SE & SI | setup_rising | rise | 3.5 | 47.0 |
| ff | D | !SE & SI | setup_rising | fall | -23.2 | 42.1 |
| ff | D | any | setup_rising | rise | 3.5 | 47.0 |
| ff | D | any | setup_rising | fall | -23.2 | 42.1 |
| ff | D | !SE & !SI | hold_rising | rise | -37.4 | -1.5 |
| ff | D | !SE & !SI | hold_rising | fall | -14.8 | 31.1 |
| ff | D | !SE & SI | hold_rising | rise | -36.9 | -1.0 |
| ff | D | !SE & SI | hold_rising | fall | -14.8 | 30.1 |
| ff | D | any | hold_rising | rise | -36.9 | -1.0 |
| ff | D | any | hold_rising | fall | -14.8 | 31.1 |
| ff | SI | SE & !D | setup_rising | rise | -1.4 | 38.3 |
| ff | SI | SE & !D | setup_rising | fall | -27.2 | 38.6 |
| ff | SI | SE & D | setup_rising | rise | 0.5 | 40.3 |
| ff | SI | SE & D | setup_rising | fall | -24.7 | 48.3 |
| ff | SI | any | setup_rising | rise | 0.5 | 40.3 |
| ff | SI | any | setup_rising | fall | -24.7 | 48.3 |
| ff | SI | SE & !D | hold_rising | rise | -27.8 | 3.3 |
| ff | SI | SE & !D | hold_rising | fall | -16.6 | 33.1 |
| ff | SI | SE & D | hold_rising | rise | -29.3 | 1.9 |
| ff | SI | SE & D | hold_rising | fall | -21.0 | 31.1 |
| ff | SI | any | hold_rising | rise | -27.8 | 3.3 |
| ff | SI | any | hold_rising | fall | -16.6 | 33.1 |
| ff | SE | D & !SI | setup_rising | rise | -14.4 | 55.3 |
| ff | SE | D & !SI | setup_rising | fall | 14.2 | 68.2 |
| ff | SE | !D & SI | setup_rising | rise | 0.0 | 30.3 |
| ff | SE | !D & SI | setup_rising | fall | -27.6 | 44.4 |
| ff | SE | any | setup_rising | rise | 0.0 | 55.3 |
| ff | SE | any | setup_rising | fall | 14.2 | 68.2 |
| ff | SE | D & !SI | hold_rising | rise | -40.2 | 22.8 |
| ff | SE | D & !SI | hold_rising | fall | -62.1 | -11.7 |
| ff | SE | !D & SI | hold_rising | rise | -21.0 | 2.4 |
| ff | SE | !D & SI | hold_rising | fall | -17.7 | 34.0 |
| ff | SE | any | hold_rising | rise | -21.0 | 22.8 |
| ff | SE | any | hold_rising | fall | -17.7 | 34.0 |

Setup and hold are compared only roughly by signoff, which checks that the cell works at each value and is disturbed 30% short of it.

## Not run

A release run characterises the fresh tables of one cell. Its aged samples and libraries, the supplies without kit tables, SDF, Verilog and the timed paths are not built yet. Each stands in `signoff/pending` with its reason.
