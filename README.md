# wearsheet

wearsheet characterises the ASAP7 sequential cells (R flavour) in ngspice with the kit's BSIM-CMG cards and writes their timing as Liberty. It is built to give you fresh and end-of-life timing, because the kit ships no ageing data. Today it measures fresh tables of DFFHQNx1_ASAP7_75t_R at the typical corner. Ageing, the other cells and corners, and the SDF and Verilog formats are not built yet, and each stands in `signoff/pending` with its reason.

On a fresh machine you need two commands.

| Command | What it does |
| --- | --- |
| `make datasheet` | installs the Python package into `.venv`, characterises the built-in default (DFFHQNx1_ASAP7_75t_R fresh at tt), writes `build/lib/asap7_seq_R_tt.lib`, runs signoff on it and writes a report and a histogram under `build/` |
| `make test` | runs the unit tests, the CI flow, the second simulations of `tests/flow`, prints the pending list, runs `signoff run signoff/wearsheet.toml` and writes `reports/RUN.md` |

CI calls `.ci/run`, which checks the tools, installs and runs `make test`.

## Tools you need

| Tool | Use |
| --- | --- |
| Python 3.11 with venv | the `wearsheet` package and its tests |
| ngspice 45 with OSDI | every simulation |
| OpenSTA (`sta`) and Yosys | read the written Liberty in tests and in signoff |
| `signoff` | the project's sign-off |
| `$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7` | the kit's netlists, cards, Liberty header and LEF |

`signoff run signoff/wearsheet.toml` is the project's sign-off. It simulates the written Liberty again in ngspice, compares it with the kit's tables and checks the committed sample in `models/`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands on the pending list, and the work is not signed off.

## How it works

For each cell and corner, `wearsheet characterise` takes the cell's `.subckt` from the kit's `.sp`, rewrites it for ngspice with one gate voltage source a transistor (0 V when fresh), and renders one ngspice deck a job from the templates in `decks/`.

| Deck | Job | Measures |
| --- | --- | --- |
| `delay.sp.j2` | one arc and clock slew | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` at every load and side state |
| `constraint.sp.j2` | one pin, kind and clock slew | setup or hold at every data slew, both data edges, by bisection in the control loop |
| `capacitance.sp.j2` | one cell | pin capacitance as charge over swing, the worst of the states tried |

Delays are measured on the kit's grid and on the midpoint of every interval. A midpoint stays in the table where linear interpolation misses it by more than 2.5% or 1 ps, half of signoff's bound between grid points. The runner runs the jobs in a process pool, one worker a core (`--jobs N` to change it), each in its own folder under `build/runs/RUN/`. `wearsheet liberty` writes the library, and `wearsheet report` writes the report from the run's job times and signoff's figures.

The cell descriptions in `cells/` give the pins, the Liberty function and storage group, the side states and the arcs. The flows in `flows/` list the cells and corners of a run.

## Figures

| Figure | Bound | Judged by |
| --- | --- | --- |
| Median error of delays and slews against the kit at tt | 10% | signoff `reference` and `goals` |
| Delays and slews at and between grid points | 5% or 2 ps | signoff `arcs` |
| One setup and one hold entry against a 0.1 ps sweep | 0.5 ps | `tests/flow` |
| Capacitance of D against small-signal capacitance over the swing | 5% | `tests/flow` |
| Fresh tables of DFFHQNx1 at tt | 16 core-minutes | the report, from the runner's job times |

The report of each CI run under `reports/` gives the figures of that run.
