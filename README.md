# wearsheet

wearsheet characterises the ASAP7 sequential cells (R flavour) in ngspice with the kit's BSIM-CMG cards and writes their timing as Liberty. It gives you fresh and end-of-life timing, because the kit ships no ageing data. A bias temperature instability (BTI) model gives every transistor a threshold shift from its duty factor and a lifetime, and the shift is applied as a voltage source in series with the transistor's gate.

Today it measures DFFHQNx1_ASAP7_75t_R fresh at the typical corner, and its aged libraries are predicted by a regression trained on aged samples, each a direct ngspice run of the cell with one set of threshold shifts. There is one regression a supply, at 0.63, 0.70 and 0.77 V, and each is committed with the fresh tables and states of its supply as an ageing model under `models/`. From those files alone `wearsheet predict` writes the aged library of any supply, workload and lifetime, or of shifts that you give it, with no simulation, and names a vector outside its validated domain as an extrapolation. `make aged-libs` writes every one of them at once, 216 libraries of both models, the card's four workloads, nine lifetimes and three supplies, with their degradation plots, and every written library comes with a Verilog include of its setup and hold limits for the cell models that `make verilog` writes. CI trains the 0.70 V regression from its own samples, writes two aged libraries at 1e8 s under the worst workload with both BTI models of the reference paper, and measures the trap-based one directly as well to check the prediction at every entry. It also checks the committed models of 0.63 and 0.77 V. In run ci-82a9c6d the predicted delays, slews, setup and hold meet their bounds on every held-out source of model vectors and over the directly measured corner, and every predicted library holds all four.

A release run characterises one cell fresh at tt, ss and ff, and at the TT card's 0.63 and 0.77 V, and all six cells, DFFHQNx1, DFFHQNx3, DHLx1, DLLx1, ICGx1 and SDFHx1, have passed signoff at all five corners that way, each with its Verilog model. The aged tables of every cell but DFFHQNx1 and the SDF format are not built yet, and each stands in `signoff/pending` with its reason.

On a fresh machine you need two commands.

| Command | What it does |
| --- | --- |
| `make datasheet` | installs the Python package into `.venv`, characterises the built-in default (DFFHQNx1_ASAP7_75t_R fresh at tt), measures its aged samples with the held-out uniform vectors that CI leaves out, fits the regression, predicts the aged libraries `tt_rd_worst_1e8` and `tt_traps_worst_1e8` and measures the second directly, predicts the stress library, writes one Liberty file a corner under `build/lib/`, checks the committed ageing models as CI does, writes every aged library of the committed models with its degradation plots and the Verilog model of each cell, checks the held-out gate, the committed sample and the planted faults, reports the transient count, runs signoff on the libraries and writes a report and plots under `build/` |
| `make test` | runs the unit tests, the CI flow of `flows/ci.toml` (the same cell and corners as the default, with its samples, fit and predicted libraries), the stress library and the planted faults' direct runs, rebuilds DHLx1, ICGx1 and SDFHx1 from the table sets of their release runs, checks the committed ageing models (their digests, a library of 0.63 and of 0.77 V predicted from them, and one held-out vector of each measured directly), writes every aged library of DFFHQNx1 from those models with its degradation plots (`make aged-libs`), writes the Verilog model of each cell and holds each model and each library's include to its library (`make verilog`), checks the transient budget, the held-out gate and the committed sample, runs the tests of `tests/flow` with the Icarus bench among them, prints the pending list, runs `signoff run signoff/wearsheet.toml`, checks the planted faults and writes `reports/RUN.md` |

CI calls `.ci/run`, which checks the tools, installs and runs `make test`. The same work took 49.3, 52.8 and 61.1 minutes on 2 cores in runs ci-82a9c6d, ci-f34b4d5 and ci-f48b797, as the machine slowed, most of it the 162 aged samples. With the checks of the committed ageing models, run ci-9252e4a took 55.3 minutes up to them and 9.1 minutes after them, 64.4 in all on 2 cores, on a machine whose aged samples took 73.8 core-minutes against 56.8 in run ci-82a9c6d. Its 11,396 ngspice transients meet the ceiling of 12,800 that `wearsheet check budget` holds and miss the aim of 11,000. The plan of 45 minutes and the specification's 60 were missed on this machine in that run, and the row `plan:ci_time` of `signoff/pending` holds all three. Run ci-88c4670, which adds every aged library of DFFHQNx1, the Verilog models and the Icarus bench to the same ngspice work, took 32.4 minutes on 2 cores, its aged samples 34.6 core-minutes for 8,485 transients. Its unit tests took 1.7 minutes and the tests of `tests/flow` 1.8.

A release runs one cell at a time. DHLx1 at its three corners took 17.9 core-minutes of ngspice jobs in run release-DHLx1_ASAP7_75t_R-1fa3ba9, under four minutes on 7 workers with signoff. SDFHx1, with 24 constraint jobs a corner, is the largest. It took 179.4 core-minutes of ngspice jobs at its three corners in run release-SDFHx1_ASAP7_75t_R-0503c1b, 32 minutes on 6 workers with signoff.

| Command | What it does |
| --- | --- |
| `make release CELL=DHLx1_ASAP7_75t_R` | characterises the cell fresh at tt, ss, ff, tt_0p63 and tt_0p77 under `build/release/CELL/`, writes one Liberty file a corner there with its Verilog include, writes the cell's Verilog model `build/verilog/CELL.v` from its tt library, runs `signoff run signoff/release.toml -D cell=CELL` and writes `reports/release-CELL-COMMIT.md` |
| `make aged-libs CELL=DFFHQNx1_ASAP7_75t_R` | writes every aged library of the cell from its committed ageing models under `build/aged/`, with no simulation, and its degradation plots under `build/plots/` (see "Every aged library") |
| `make ageing CELL=DFFHQNx1_ASAP7_75t_R` | measures the cell's aged samples at the three TT supplies under `build/ageing/CELL/`, fits and gates one regression a supply, writes the ageing models `models/CELL/ageing_CORNER.json` and `reports/ageing-CELL-COMMIT.md` (see "Supplies and ageing models") |

Each cell's last release run, from its report under `reports/`:

| Cell | Run | Median error against the kit at tt / ss / ff | signoff `arcs` | Verdict |
| --- | --- | --- | --- | --- |
| DFFHQNx1 | release-DFFHQNx1_ASAP7_75t_R-a448b4f, with tt_0p63 and tt_0p77 | 4.13% / 6.36% / 2.61% | 70 of 70 | SIGNOFF PASS |
| DFFHQNx3 | release-DFFHQNx3_ASAP7_75t_R-a0bb12a, with tt_0p63, tt_0p77 and its Verilog model | 4.29% / 6.47% / 2.87% | 70 of 70 | SIGNOFF PASS |
| DHLx1 | release-DHLx1_ASAP7_75t_R-b9f77f6, with tt_0p63, tt_0p77 and its Verilog model | 3.53% / 5.45% / 2.22% | 110 of 110 | SIGNOFF PASS |
| DLLx1 | release-DLLx1_ASAP7_75t_R-a0bb12a, with tt_0p63, tt_0p77 and its Verilog model | 3.43% / 5.09% / 2.17% | 110 of 110 | SIGNOFF PASS |
| ICGx1 | release-ICGx1_ASAP7_75t_R-b9f77f6, with tt_0p63, tt_0p77 and its Verilog model | 2.71% / 4.32% / 1.76% | 135 of 135 | SIGNOFF PASS |
| SDFHx1 | release-SDFHx1_ASAP7_75t_R-a0bb12a, with tt_0p63, tt_0p77 and its Verilog model | 4.17% / 6.61% / 2.74% | 240 of 240 | SIGNOFF PASS |

The release configuration includes the locked `signoff/release.limits.toml`, whose goals bound the median error against the kit at all three kit corners, so a release of tt alone fails. The corners `tt_0p63` and `tt_0p77` carry `unlike_kit`, since the kit ships no tables at those supplies, and signoff holds their delays and slews to its own runs like any corner's. In run release-DFFHQNx1_ASAP7_75t_R-a448b4f, 27 minutes on 2 workers with signoff, DFFHQNx1's CLK to QN delay spans 59.0 to 350.9 ps at 0.63 V and 41.3 to 249.8 ps at 0.77 V, against 48.2 to 288.8 ps at 0.70 V, and each fresh corner took 7.7 to 11.2 core-minutes of ngspice jobs. The other five cells were released again at all five corners with their Verilog models, DHLx1 and ICGx1 in runs release-DHLx1_ASAP7_75t_R-b9f77f6 and release-ICGx1_ASAP7_75t_R-b9f77f6, and DLLx1, DFFHQNx3 and SDFHx1 in runs release-DLLx1_ASAP7_75t_R-a0bb12a, release-DFFHQNx3_ASAP7_75t_R-a0bb12a and release-SDFHx1_ASAP7_75t_R-a0bb12a. They took 18.8, 31.0, 17.5 and 26.2 core-minutes of ngspice jobs on 3 workers each, and SDFHx1 205.6 core-minutes, 37 minutes on 6 workers with signoff. The tt tables of both latches and the clock gate equal those of their earlier runs entry for entry, while those of DFFHQNx3 and SDFHx1 moved by up to 0.39 ps and 0.34 ps, since the flip-flop's delay point keeps the clock low for the lead time. signoff's `logic` check ran each model against the transistors at every corner, and its `liberty` check held each specify value within the tables. The cells of a release are those of `flows/release.toml`. The Liberty file of each released cell at tt is committed under `models/CELL/`, and its header names the run that made it. The files at ss and ff stay under `build/release/CELL/lib/`.

## Tools you need

| Tool | Use |
| --- | --- |
| Python 3.11 with venv | the `wearsheet` package and its tests |
| ngspice 45 with OSDI | every simulation |
| OpenSTA (`sta`) and Yosys | read the written Liberty in tests and in signoff |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the Icarus bench of the Verilog models, and signoff's `logic` and `liberty` checks of them |
| `signoff` | the project's sign-off |
| `$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7` | the kit's netlists, cards, Liberty header and LEF |

`signoff run signoff/wearsheet.toml` is the project's sign-off. It simulates the written Liberty again in ngspice, compares it with the kit's tables and checks the committed sample in `models/`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands on the pending list, and the work is not signed off.

## How it works

For each cell and corner, `wearsheet characterise` takes the cell's `.subckt` from the kit's `.sp`, rewrites it for ngspice with one gate voltage source a transistor (0 V when fresh), and renders one ngspice deck a job from the templates in `decks/`.

| Deck | Job | Measures |
| --- | --- | --- |
| `delay.sp.j2` | one arc and related pin slew | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` at every load and side state |
| `states.sp.j2` | one cell | the gate, drain and source volts of every transistor in every state, for the duty factors |
| `constraint.sp.j2` | one pin, kind and data edge | setup or hold at every clock slew and data slew, by bisection in the control loop |
| `capacitance.sp.j2` | one cell | pin capacitance as charge over swing, the worst of the states tried |
| `sample.sp.j2` | one aged sample | every delay point and every setup and hold table of the sample, with the trials of the delay and constraint decks |

A constraint deck runs the clock slews in order, and each entry's bracket starts from what the deck already knows. The first entry of the first clock slew starts from -200 to +300 ps and the second from its neighbour plus and minus 16 ps. Every later entry starts from a prediction plus and minus 1.9 ps. Along the first clock slew the prediction is the line through the two entries before it. At a later clock slew it is the same entry of the clock slew before, plus the change that the entry before it showed between the two clock slews. The bracket is widened where the prediction misses, and where four widenings from a predicted start do not straddle the boundary, the entry is searched once more from the -200 to +300 ps bracket before it can fail. An entry is always the passing end of a bracket of 0.5 ps or less. An aged table starts every entry from the fresh entry at that point, moved by the change from fresh that the same prediction gives from the aged entries already found. A job first solves the operating point of its first trial in a separate ngspice run, and every trial starts its own operating point from that solution as `.nodeset`, which spares gmin stepping at each trial. Where that operating point does not converge on KLU, as with SDFHx1's D high at ff, it is solved once more on ngspice's own sparse solver.

Delays are measured on the kit's grid and on the midpoint of every interval. Both output edges of a point come from one transient, and its settle time doubles, at most three times, until each edge has come within 2% of the swing of its rail, so that a slow corner or a weakened cell gets the room it needs. A midpoint stays in the table where linear interpolation misses it by more than 2.5% or 1 ps, half of signoff's bound between grid points. The runner runs the jobs in a process pool, one worker a core (`--jobs N` to change it), each in its own folder under `build/runs/RUN/`. `wearsheet liberty` writes the fresh libraries, the prediction writes the aged ones, and `wearsheet report` writes the report from the run's counts, job times and signoff's figures.

The cell descriptions in `cells/` give the pins, the Liberty function and storage group, the side states and the arcs. The flows in `flows/` list the cells and corners of a run.

## Latches

A latch is timed on three arcs. The opening edge (CLK rising for DHLx1, falling for DLLx1) is timed from CLK to Q after D changed while the latch was closed, and the delay deck stores a 1 and then a 0 that way in one transient. The transparent arc from D to Q (`combinational`, positive unate) holds the latch open and moves D up and then down. Setup and hold of D are to the closing edge (`setup_falling` and `hold_falling` for DHLx1, `setup_rising` and `hold_rising` for DLLx1).

In a latch Q follows D while it is open, so the closing edge causes no output edge to time. A setup or hold trial is judged on the D to Q delay of the data edge that is to be stored instead. It passes when Q takes (setup) or keeps (hold) the right value and that delay is within 10% of the delay with the data edge 500 ps before the closing edge. A hold trial also fails when Q moves by more than 10% of the swing from its rail once D moves back. Before each trial a fast clock pulse closes and reopens the latch with D at its old level, as every cycle of a running clock does. A trial of DLLx1 started instead with the latch open since power-up gives a smaller setup of falling D at several entries, so the tables are on the safe side for a latch in that state. Because the D to Q delay follows the data slew, a latch's constraint deck runs its reference trial at every entry, where a flip-flop's runs one a clock slew.

DFFHQNx3 drives about three times the load of DFFHQNx1, and the kit's own tables of it span twice the header's loads. Its description sets `load_factor = 2`, which multiplies the header's load index.

## Clock gate

ICGx1 is a `latch_posedge_precontrol` clock gate. Its latch is open while CLK is low and holds ENA or SE while CLK is high, and GCLK is `CLK & IQ`. The description writes this as a `statetable` on CLK, ENA and SE with the internal node IQ, and marks the four clock-gate pins. GCLK is timed from CLK on two arcs, `combinational_rise` with `cell_rise` and `rise_transition`, and `combinational_fall` with `cell_fall` and `fall_transition`, both positive unate. Both edges come from one transient that moves CLK up and then down through the open gate, and each table is the slowest of the enabling side states: ENA high with SE low, both high, and SE high with ENA low.

Setup and hold of ENA are measured with SE low, and those of SE with ENA low. Where the data edge enables the gate, the trial is judged as a flip-flop's is. Where it disables the gate, GCLK has no edge to time.

| Trial | Passes when |
| --- | --- |
| enabling edge, setup (ENA or SE rises before CLK) | GCLK ends high and its CLK to GCLK delay is within 10% of the delay with the data edge 500 ps before CLK |
| enabling edge, hold (the pin falls after CLK) | as for setup, and GCLK stays within 10% of the swing of its high rail from the later of two times, the pin's move back and GCLK's first coming that close to the rail |
| disabling edge, setup or hold | GCLK ends low and stays within 10% of the swing of its low rail for the whole trial, so that a runt pulse fails it |

A clock gate's trial needs no storing clock pulse before it, because its latch follows the pin while CLK is low.

## Scan flip-flop and conditions

SDFHx1 stores D while SE is low and SI while SE is high, and its `ff` group's next state is `(!D & !SE) | (!SI & SE)`. CLK to QN is the slowest of four side states, SE low with SI at either level and SE high with D at either level.

A constraint is measured under each condition of its description, which covers every level of the cell's other data pins that changes what is stored, and for D and SI of SDFHx1 both levels of the other data pin. Each condition has a `when` and jobs and tables of its own.

| Pin | Conditions |
| --- | --- |
| SDFHx1 D | `!SE & !SI`, `!SE & SI` |
| SDFHx1 SI | `SE & !D`, `SE & D` |
| SDFHx1 SE | `D & !SI` (SE rising stores 0), `!D & SI` (SE rising stores 1) |
| ICGx1 ENA | `!SE` |
| ICGx1 SE | `!ENA` |

The writer gives each condition its own timing group with its `when`, and one more group without a `when` whose every entry is the greater of the conditions' entries, so that a tool that does not evaluate conditions uses the value that binds in all of them. SE of SDFHx1 shows why: its setup with SE falling differs by up to 70.2 ps between the two conditions at tt in run release-SDFHx1_ASAP7_75t_R-0503c1b, and by 55.8 ps at SE slew 5 ps and CLK slew 320 ps (14.5 against -41.3 ps).

## Ageing

An aged corner is named by its fresh corner, its model, its workload and its lifetime in seconds, such as `tt_rd_worst_1e8` or `tt_traps_mid_1e3`.

| Part | Values |
| --- | --- |
| Fresh corner | `tt`, `ss`, `ff`, `tt_0p63`, `tt_0p77` |
| Model | `rd` (reaction-diffusion, equations 1 to 3 of the reference paper) or `traps` (trap-based Monte Carlo, the mean shift of each transistor over 50 samples) |
| Workload | a name in `cards/workloads.toml`: the presets `best`, `mid` and `worst`, computed from the reference paper's instruction and read mixes, or one of your own |
| Lifetime | a number of seconds above zero |

For each aged corner the flow first runs `decks/states.sp.j2`, which drives the cell through every state and reads the gate and source of every transistor. A PMOS is stressed in a state when its gate is more than half the supply below its source, an NMOS when its gate is that far above. `wearsheet/workload.py` turns the states and the workload into a duty factor a transistor, `wearsheet/bti/` turns the duty factor, lifetime, supply and temperature into a signed shift (PMOS negative, NMOS positive), and the aged netlist `build/netlist/CORNER/CELL.sp` carries each shift on the transistor's gate source. signoff simulates that netlist. The aged tables are predicted by the regression from the shifts (see the section "Aged samples and the regression"), and CI also measures `tt_traps_worst_1e8` directly with the fresh decks to check every entry of its prediction. `build/ageing/CORNER/CELL.json` records the workload, the transistors stressed in each state, and each transistor's duty factor and shift, and the report's plots read their states from it.

### Workloads and idle

A workload says how the cell spends its life. While the cell is active the clock toggles with duty 0.5, each data input (D, ENA, SI) is 1 with the workload's data probability, and SE is 0. The rest of the life is idle, and the workload's `idle` reading says what idle means.

| Idle reading | While idle | Use it for |
| --- | --- | --- |
| `off` | the supply is off and every transistor relaxes | a block that is powered down when it has no work, and the paper's presets |
| `clock_low` | the supply is on, the clock is held low, and the data inputs and the stored value keep their active-time probabilities | a clock-gated block that keeps its supply on |

The reading can matter more than the activity. M12 of DFFHQNx1 is stressed whenever the clock is low, so under the best preset its duty is 0.005 with `off` and 0.995 with `clock_low`, and at tt and 1e8 s its reaction-diffusion shift goes from -18.0 mV to -70.8 mV (the report of run ci-d20b5d9, from the states that the run recorded). Choose `clock_low` whenever the flip-flops of your block sit clock-gated with the supply on, and `off` only when the supply really goes down. The presets keep `off`, because the paper relaxes its sense amplifier for all the time it does not operate.

You add a workload by its numbers in `cards/workloads.toml`, with no change to the code, and an aged corner takes its name like a preset's, for example `tt_rd_gated_1e8` for the card's `gated`.

```toml
[[workload]]
name = "gated"
active = 0.01
clock = 0.5
data = 0.5
idle = "clock_low"
```

A workload with a missing or unknown field, a share outside 0 to 1, an unknown idle reading or a name given twice is refused with its name.

### BTI cards

All physical parameters are in `cards/bti.toml`, each with its unit and meaning. They are assumptions, not fitted to silicon. The prefactors are set so that the worst workload at tt shifts a stressed PMOS by 30 to 80 mV at 1e8 s with both models. The trap model's time constants are set so that it follows duty and lifetime as the paper's models do. Its capture times spread from 1 s to 1e8 s, and each trap emits one to three decades more slowly than it captures. The card gives, for DFFHQNx1 at tt, the figures that `tests/test_bti.py` computes from it: the best preset's greatest PMOS shift at 1e8 s is 0.218 of the worst preset's with the trap model and 0.329 with reaction-diffusion, and the worst preset's shift at 1 s is under 5% of its 1e8 s value with both. The report of run ci-d20b5d9 gives the same figures from its own states.

A card with a missing parameter, a wrong unit or a value that is not a number is refused with the parameter's name. So is a card whose shift at duty 1 and 1e8 s would pass a third of the supply at any corner of the kit (tt, ss, ff, tt_0p63 and tt_0p77, each at its own temperature), and the message names the corner. The oxide field takes the tt threshold at every corner and the full supply in every stressed state, which the card states as an assumption.

The stress corner `tt_stress` serves the planted-fault checks. Its card `cards/stress.toml` shifts every PMOS by S, about -100 mV, and every NMOS by 0, and `tests/cases/stress_shifts.toml` works S out by hand. The stress card is checked against a third of the supply only where it is used, at tt with its own workload and lifetime. signoff simulates a netlist written from those hand-worked shifts, while `make stress-lib` builds the library by the product path (card, workload, model, a netlist under `build/stress/`, then the regression), with no simulation. Like every predicted library it holds the delays, slews, setup and fresh pin capacitances, and leaves hold out. Each patch under `tests/faults/` plants a fault in the model, and signoff must see the named CLK to QN item of the stress library fail with it. `make stress-faults` runs each fault's hand-worked shifts directly, and `wearsheet check faults` requires each run to differ from the fault-free stress library by more than the bound, 5% or 2 ps, at every point of the named table. In run ci-5bc33fd the least ratio of that move to the bound over the CLK to QN rise table is 2.038 for `chi_swapped`, 2.714 for `pmos_sign` and 1.318 for `no_relaxation`, each at slew 320 ps and load 0.72 fF, and signoff caught all three faults.

## Aged samples and the regression

An aged sample is one set of threshold shifts, a signed value for each transistor, with a direct ngspice run of the cell on it. The regression learns from the samples how each table moves from its fresh value. An aged library is then the fresh tables with the predicted change at every entry, and no simulation of its own. The design is that of *wearsheet architecture*, section "Aged samples and the regression", and the findings of its reviews are recorded in the project's *Design review*, sections "Review of the sample and regression plan" and "Review of the supply, ageing-model and format plan".

Each sample is one deck, `decks/sample.sp.j2`, that carries every measurement of the sample, so ngspice starts once a sample. A training sample measures delays and slews at the corners and the centre of the grid, index pairs (0,0), (0,6), (3,3), (6,0) and (6,6) of slew and load. Setup and hold train on model vectors alone. A training vector of reaction-diffusion, the stress card or a random workload measures them on the 3 by 3 grid of data slew and clock slew index 0, 3 and 6, and a trap draw at (0,6), (3,3) and (6,0), the two corners where one slew is the slowest and the other the fastest and the centre, where the vector's largest loss of gate drive `|u|` is at least 0.05. A smaller vector moves setup and hold by little more than the resolution of the search, so it trains delays and slews only. A held-out sample measures delays and slews at (1,2), (2,5), (4,1) and (5,4), and setup and hold at (2,4), (4,2), (6,1) and (1,6), so it is judged at a shift vector and at points that the fit never saw. The roles are fixed by the seed, the source and the index, never by the commit.

| Source | Samples | Shifts | Role |
| --- | --- | --- | --- |
| `design_one` | 48 | each transistor alone at R and at R/2, with its own sign | training, delays and slews only |
| `design_uniform` | 24, and 6 held out | every transistor drawn between 0 and R, with its sign | the 24 training, delays and slews only, and 6 more held out (k 24 to 29), which `make datasheet` measures and CI does not |
| `reaction_diffusion` | 18 | every workload of the card at 1, 1e4 and 1e8 s, and the presets `best`, `mid` and `worst` at 1e3 and 1e7 s | the 12 at 1, 1e4 and 1e8 s training, the 6 at 1e3 and 1e7 s held out |
| `traps` | 50 | one Monte Carlo draw each, with a lifetime log-uniform over 1 to 1e8 s and a preset drawn after the traps from `numpy.random.default_rng([seed, cell index, k])` | sample `k` held out when `k mod 5 = 0` (10), the other 40 training |
| `random_workload` | 20 | a workload by its numbers, each share uniform over the card's range of 0 to 1 and either idle reading, at a lifetime log-uniform over 1 to 1e8 s, with the reaction-diffusion model on even `k` and the trap-based model (the mean of 50 samples, as an aged corner takes it) on odd `k`, from `default_rng([seed, cell index, 3, k])` | `k` below 10 training, 10 to 19 held out |
| `stress` | 2 | the stress card, `nbti_half`, at 1e8 s and at 1e6 s | the one at 1e8 s training, the one at 1e6 s held out |

The presets never stress some transistors of DFFHQNx1 (M2 to M5, M10 and M11), which a workload with data probability 1 or `clock_low` idle stresses for most of its life, so the random workloads and the card's `gated` workload train as well as test.

The design's reach R is the larger of the stress card's S and the 99th percentile, over 1000 single trap samples at the worst preset and 1e8 s, of a sample's largest shift. For DFFHQNx1 at tt, R is 136.7 mV against an S of 100.0 mV in run ci-82a9c6d. The sampler refuses the samples of a supply that has no fresh table, because their changes would have nothing to refer to.

A sample's setup and hold entries are searched as a directly measured aged table's are, from the fresh entry plus the change already found. In a sample deck the line through the changes before is drawn against the slew rather than the position, because an aged change grows roughly in proportion to slew. A table's first entry starts from the change that the deck's earlier table of the same pin, kind and data edge carried. A flip-flop's or clock gate's table takes its reference trial at the grid's first data slew, as the fresh tables do, whatever rows it holds, so that a sample with no shift repeats its fresh entries. In run ci-82a9c6d an aged setup or hold entry of the samples took 5.58 trials on the mean over 1164 entries, with the reference runs counted apart as the budget counts them, against the budget of 6 that `wearsheet check budget` holds.

There is one ridge regression for each cell, arc, table kind and supply. For each transistor its inputs are the loss of gate drive `u = -ln(1 - |dVth| / (Vdd - |Vth0|))` with the sign of the shift, the products of `u` with both index values and with their logarithms, and `u` squared. A setup or hold fit adds the products of `u` with the square root of each slew and of their product, and with each slew times the other's logarithm, because a constraint's change rises with a slow slew more as a square root does than as a logarithm, and the two slews act together at the slow corners. `StandardScaler` scales the inputs, and `RidgeCV` chooses alpha by `GroupKFold` over samples in 5 folds, so that the rows of one sample never validate one another. A delay or slew fit predicts the relative change from the fresh table, and a setup or hold fit the change in ps. The fit refuses a held-out sample or the direct reference vector of `tt_traps_worst_1e8` among its training samples, and a training set with fewer than 3 vectors (delays and slews) or 2 (setup and hold) that move a transistor.

### Validated domain

The fit is held to its bounds on vectors of the kinds that the models give, and the product states where that holds. A shift vector lies in the validated domain when `u M^-1 u`, with `u` its losses of gate drive, is no greater than the domain's limit. `M` is the second moment of the losses of drive of the training model vectors and of the card's model vectors, which are every workload of the card and the workloads by their numbers at the ends and the middle of the card's ranges with both idle readings, each with both models at 1 to 1e8 s, and the stress workload at the same lifetimes. The limit is the distance of the farthest of those vectors. `tests/test_domain.py` finds every workload of the card with both models at 1 s and 1e8 s, the stress vector at both, and 400 random workloads of the card's ranges at lifetimes from 1 to 1e8 s inside it, and the uniform vectors of the design outside. For DFFHQNx1 at tt in run ci-82a9c6d the domain is built from 648 vectors and its limit is 614.7, the distance of the training trap draw `traps_18`. The held-out vectors of the models lie inside it but for one trap draw, `traps_45` at 3103, which is gated all the same, and the uniform vectors of the design lie at 29,902 and more. Vectors drawn uniformly with each NMOS within 34.8 mV and each PMOS within 100 or 136.7 mV, held out in trial runs dev20boxs and dev20boxr, lie at 4,778 and more, and the fit misses them by up to 6.9 ps on setup, so neither a bound on each transistor nor a bound on each type could serve as the domain.

A vector outside the domain is still predicted, and `wearsheet predict` prints it and names it an extrapolation in the library's header, as it names a shift beyond the reach. Setup and hold of model vectors are never left out because of vectors outside it.

### Held-out gate

`wearsheet check holdout` compares every held-out point with its prediction, each source apart, and every entry of `tt_traps_worst_1e8`, measured directly, with its prediction under the same bounds. The error is the prediction less the direct value, so a negative setup or hold error is optimistic. The model-vector sources (`reaction_diffusion`, `traps`, `random_workload` and `stress`) gate, each with rows of every class, and a held-out trap draw outside the domain is gated all the same. The uniform source gives a figure outside the domain and never gates.

| Source | Delay | Slew | Setup | Hold |
| --- | --- | --- | --- | --- |
| `reaction_diffusion`, 6 samples | -1.174 ps, `reaction_diffusion_worst_1e07` | -0.298 ps | -0.407 ps, `reaction_diffusion_best_1e07` | -0.914 ps, `reaction_diffusion_worst_1e07` |
| `traps`, 10 samples | -1.664 ps, `traps_30` | -0.290 ps | -1.232 ps, `traps_45` at (6,1) | -1.183 ps, `traps_45` at (1,6) |
| `random_workload`, 10 samples | -1.270 ps, `random_workload_19` | -0.436 ps | -1.320 ps, `random_workload_19` at (6,1) | -0.999 ps, `random_workload_19` at (2,4) |
| `stress`, 1 sample at 1e6 s | -0.914 ps | +1.340 ps | -1.052 ps at (1,6) | -1.095 ps at (6,1) |
| every entry of `tt_traps_worst_1e8` | -3.327 ps, `cell_rise` at (6,4), within 5% | -1.573 ps, `rise_transition` at (0,4) | -0.844 ps, rising D at (5,1) | -1.307 ps, falling D at (2,5) |
| `design_uniform`, 6 samples, outside the domain | +5.151 ps | +2.184 ps | -33.24 ps at (6,1) | -42.23 ps at (6,1) |

The table gives the worst error of each held-out source and class in run ci-82a9c6d, against 5% or 2 ps for delays and slews and 3 ps pessimistic and 1.5 ps optimistic for setup and hold, so every class of the model vectors meets its bounds and is written. The uniform row is a figure outside the domain from run datasheet-b797025 of `make datasheet`, whose trap draws trained setup and hold at the corners and the centre. CI does not measure it.

A setup or hold class that misses is left out of every predicted library and stands on the pending list with its measured error. The gate fails CI if a delay or slew class misses, if a class that meets its bounds is left out, or if a model-vector source has no rows of a class. The report also gives the learning curve, the held-out worst of each class at a quarter, a half, three quarters and all of the training samples, over the gated sources and for each source, and draws it in `build/plots/learning_curve.png`.

### Supplies and ageing models

The regression is trained at each of the three TT supplies, 0.63, 0.70 and 0.77 V (`tt_0p63`, `tt` and `tt_0p77`, all at 25 C), on samples of that supply and against fresh tables of that supply. The oxide field and the capture times follow the supply, so the design's reach, every model vector and the stress card's shifts are worked out again from the cards at each supply. The sample plan, the roles and the held-out points are those of CI at every supply, and each supply has its own held-out gate and its own corner measured directly on the full grid.

`make ageing CELL=DFFHQNx1_ASAP7_75t_R` runs `flows/ageing.toml` under `build/ageing/CELL/`. It measures the fresh tables and the samples of the three supplies, fits one regression a supply, measures `tt_0p63_traps_worst_1e8`, `tt_traps_worst_1e8` and `tt_0p77_traps_worst_1e8` directly, runs the held-out gate of each supply, and writes the ageing models and the report.

| Output | Content |
| --- | --- |
| `models/CELL/ageing_tt_0p63.json`, `ageing_tt.json`, `ageing_tt_0p77.json` | the ageing model of each supply, committed: the fit, the fresh tables, the states record and the kit header values, with the run that made it, its number of training samples, its reach, the held-out worst of each class, the classes left out and a content digest of each file that made it |
| `reports/ageing-CELL-COMMIT.md` | for each supply the reach, the samples and their transients and core-minutes by source, the held-out worst of each class with its median, the worst of each table of the direct corner, the learning curve and the greatest shift of each preset at 1e8 s with both models |

Run ageing-DFFHQNx1_ASAP7_75t_R-8839407 (`reports/ageing-DFFHQNx1_ASAP7_75t_R-8839407.md`) took 33,148 transients and 304.7 core-minutes of ngspice jobs, 72 minutes on 5 workers. Each supply trained on 135 samples, and every model is about 134 kB. The worst errors are the prediction less the direct value, against 5% or 2 ps for delays and slews and 3 ps pessimistic and 1.5 ps optimistic for setup and hold.

| Supply | Reach R | Held-out worst, delay / slew / setup / hold (ps) | Direct corner's worst, setup / hold (ps) | Written |
| --- | --- | --- | --- | --- |
| 0.63 V | 129.5 mV (S 79.2 mV) | +1.386 / +2.077 / -1.212 / -1.010 | -1.104 / -0.758 | every class |
| 0.70 V | 136.7 mV (S 100.0 mV) | -0.894 / +1.340 / -1.320 / -1.183 | -0.844 / -1.307 | every class |
| 0.77 V | 146.0 mV (S 126.2 mV) | +2.028 / +1.099 / -1.962 / -2.237 | -1.364 / -1.752 | delays and slews |

At 0.77 V setup and hold miss the optimistic bound at three held-out points each, worst at the stress card's vector at 1e6 s, and hold also at two entries of `tt_0p77_traps_worst_1e8`, so every library of 0.77 V leaves both out and they stand on the pending list with these errors. The fit at 0.70 V is the one that CI trains, and its held-out setup and hold are those of run ci-82a9c6d to the last digit.

The digests cover the decks, the cell description, the netlist writer, the BTI and workload cards and the fit's code with its validated domain. CI recomputes them for every committed model and fails on a difference, naming the `make ageing CELL=...` run that is needed, because a change to the capacitance deck, for example, would leave the committed models of the other supplies behind while CI rebuilds the 0.70 V one (*Design review*, row V5). CI also predicts `tt_0p63_traps_worst_1e8` and `tt_0p77_traps_worst_1e8` from the committed models, and signoff's `arcs` runs both on their aged netlists, unlike the kit. It measures one held-out model vector of each of these supplies directly at the held-out points, drawn from the card's seed and the supply, and holds it to the held-out gate's bounds with `wearsheet check vector`, in every class that the libraries of that supply hold. At 0.70 V CI trains from its own samples, and the library that it predicts from the committed `ageing_tt.json` must equal the committed sample `models/asap7_seq_R_tt_rd_worst_1e8.lib`, as the one CI builds must.

### Writing an aged library

On a fresh clone you write an aged library with `wearsheet predict`. It reads the committed ageing model of the corner's supply alone, needs no `build/` folder and runs no ngspice.

| Option | Use |
| --- | --- |
| `--corner NAME` | the aged corner of a supply, model, workload and lifetime, such as `tt_0p63_traps_worst_1e8` or `tt_rd_mid_1e5`, with the shifts that the model gives from the states that the ageing model records |
| `--shifts FILE` | a TOML file with a `[shifts]` table of one signed value in V for each transistor by name, and an optional `cell = "..."` |
| `--supply V` | the supply of a shifts file, 0.63, 0.70 (the default) or 0.77 |
| `--out FILE` | the Liberty file to write from a shifts file |
| `--cells NAME` | the cell, one cell for a shifts file |
| `--models DIR` | the folder of the ageing models, `models` by default |
| `--build DIR` | the build folder, `build` by default |

```
.venv/bin/wearsheet predict --corner tt_0p63_traps_worst_1e8
.venv/bin/wearsheet predict --cells DFFHQNx1_ASAP7_75t_R --shifts doc/examples/DFFHQNx1_shifts.toml --supply 0.63 --out build/lib/asap7_seq_R_tt_0p63_shifts_example.lib
```

The first command writes `build/lib/asap7_seq_R_tt_0p63_traps_worst_1e8.lib` and the corner's aged netlist and its record of duties and shifts under `build/netlist/` and `build/ageing/`, as for an aged corner of a flow. In run ci-03cee97 CI wrote the libraries of tt_0p63_traps_worst_1e8 and tt_0p77_traps_worst_1e8 from the committed models in 0.50 s and 0.33 s, and in the same run the command as a whole, started with ngspice off the PATH by `tests/test_model.py`, takes a few seconds more, most of them the import of scikit-learn.

`doc/examples/DFFHQNx1_shifts.toml` is a shifts file for DFFHQNx1, with M0 to M23 of the kit's netlist. Its values are an example, not the output of any model. They are of the size of the trap-based shifts at the worst preset and 1e8 s, and M22 is set to -0.150 V, past the reach, so that it shows an extrapolation. The second command prints a line for each transistor beyond the reach, and one more where the vector lies outside the validated domain, and writes the library at `--out`, with its predicted tables in `build/tables/tt_0p63_shifts_STEM/` named by the file's stem. The library's header names the ageing model and the run of its fit with its number of training samples, the shifts file, the transistors beyond the reach, whether the vector lies outside the validated domain and the classes left out, and says that the pin capacitances are the fresh ones.

### Every aged library

`make aged-libs CELL=DFFHQNx1_ASAP7_75t_R` writes every aged library of a cell from its committed ageing models alone, as `wearsheet predict` writes one, with no simulation. It writes one library for each BTI model (`rd` and `traps`), each workload of `cards/workloads.toml` (today `best`, `mid`, `worst` and `gated`), each lifetime of 1e0 to 1e8 s by decades and each supply (0.63, 0.70 and 0.77 V), 216 for DFFHQNx1. Each file is `build/aged/asap7_seq_R_CORNER.lib`, named by its aged corner such as `tt_0p63_traps_worst_1e8` or `tt_rd_best_1e0`, with its own `library` name and `nom_voltage`, and a header that names the ageing model and its run, the workload, the lifetime and the classes left out. Beside each library stands its Verilog include (see "Verilog models"). The command prints a line a supply with its time. In run ci-88c4670 the whole set of 216 took 13.2 s of wall time from the start of the command, its imports included, where the one aged corner that CI measures directly, `tt_traps_worst_1e8`, took 3.9 core-minutes of ngspice jobs.

| Output | Content |
| --- | --- |
| `build/aged/asap7_seq_R_CORNER.lib` and `.vh` | the aged library of each model, workload, lifetime and supply, and its Verilog include |
| `build/aged/summary.json` | the time of each supply and of the whole set, and each library's CLK to QN rise and fall at 20 ps and 2.88 fF and setup and hold of each D edge at 40 ps and 40 ps, beside the fresh values of its supply |
| `build/plots/degradation_CELL_BASE.png` | a plot a supply of those figures against lifetime on a log axis, one line a model and workload, with the fresh value in grey |

The report of each CI run shows the plots and gives each preset's change of each figure at 1e8 s at each supply with both models, and compares the trend with the reference paper's workload and supply results. A class that a supply's ageing model leaves out, setup and hold at 0.77 V today, is in none of that supply's libraries and has no line in its plot.

You can narrow the set with `wearsheet aged-libs` and its options, each a comma-separated list: `--supplies tt_0p63,tt`, `--bti rd`, `--workloads worst,gated` and `--lifetimes 1e3,3e7`. `--out DIR` and `--plots DIR` move the outputs, and `--models DIR` reads the ageing models from another folder. The command computes every library before it writes any. A workload that the card does not hold, a lifetime that is not a number of seconds above zero, a supply with no ageing model or a BTI model other than `rd` and `traps` is refused with its name, and nothing is written. Each run first clears the libraries, includes and summary that an earlier run left in its folder, so the folder holds one set.

### Special cases

A shift beyond the reach is still predicted, as an extrapolation that no sample supports. The command prints each such transistor, and the library's header names it with its shift. The report of each run sets the largest loss of gate drive of each source against the reach's. A vector outside the validated domain is named the same way, with its distance and the domain's limit.

Setup and hold are written in every predicted library, `tt_rd_worst_1e8`, `tt_traps_worst_1e8`, `tt_stress` and whatever `wearsheet predict` writes, while they meet the held-out gate of their supply, and signoff's `arcs` check runs both on the aged netlists. The trials that found the constraint form and the sample plan are in the project's *Design review*, section "Review of the supply, ageing-model and format plan", row V6.

A missing, garbled or truncated ageing model, a model without its fit, states or digests, a garbled fit and a supply with no model are refused with the file's name, and nothing is written. So is a shifts file that misses a transistor, names one that the cell does not have, gives a value that is not a number, gives a shift that leaves no gate drive at its supply or names another cell. The flows themselves, `make datasheet` and `make test`, predict their 0.70 V libraries from the fit that they have just trained under `build/fit/`, not from the committed model.

## Verilog models

`make verilog` writes a Verilog model of each cell of a written library under `build/verilog/CELL.v`, DFFHQNx1 from the fresh library that CI writes and the other five cells from the committed tt libraries of their release runs, and `make release` writes its cell's from its own tt library. A model holds the cell's function, from its storage group, and a specify block whose values are the library's entries at the stated point, index 2 on both axes of the kit's grid: input slew 20 ps and load 2.88 fF for a delay (5.76 fF for DFFHQNx3, whose load index is doubled) and 20 ps on both slews for a setup or hold.

| Part of the model | Content |
| --- | --- |
| `specparam tpd_R_O_rise`, `tpd_R_O_fall` | `cell_rise` and `cell_fall` of the arc from R to O |
| path delays | one for each timed arc, `(posedge CLK => (QN : D)) = (tpd_CLK_QN_rise, tpd_CLK_QN_fall)` for a flip-flop's clock edge, `(D => Q)` for a latch's transparent arc, `(CLK => GCLK)` for the clock gate |
| `specparam tsetup_P_R_rise`, `tsetup_P_R_fall`, `thold_P_R_rise`, `thold_P_R_fall` | setup and hold of each edge of pin P to the clock R, with the suffix `_C` of the condition's state where the constraint has a `when`, such as `tsetup_SE_CLK_rise_se_d_high` |
| `$setuphold` | one for each edge of each constrained pin, conditions with `&&&`, and a notifier that sends the stored node to x |
| `parameter real setup_P_R_rise` and the like, `checks_setup`, `checks_hold`, `limits` | the limits of the behavioural check, taken from macros |

Icarus 13 parses `$setuphold` but does not run it ("Timing checks are not supported"), so the model carries a behavioural check that Icarus runs. For each edge of a constrained pin and the clock edge that stores it (the closing edge of a latch), with x the clock edge's time less the data edge's, the new level is stored where x reaches the setup, the level from before the data edge is kept where x is at most minus the hold, and the stored node goes to x in between. A negative hold thus keeps the old level for a data edge just before the clock, as the library says.

The check's limits come from an include. Every library that wearsheet writes, fresh or aged, has one beside it, `NAME.vh` for `NAME.lib`, which defines each cell's setup and hold at the stated point from that library's own entries, and `CELL_checks_setup` and `CELL_checks_hold` as 0 where the library leaves that class out. Without an include a model takes the limits of the library it was written from. Compile the include of the library that you time with before the models:

```
iverilog -gspecify build/aged/asap7_seq_R_tt_traps_worst_1e8.vh build/verilog/DFFHQNx1_ASAP7_75t_R.v netlist.v bench.v
```

An aged timing reaches the path delays through SDF, which the next part of the project writes. The limits cannot come that way, because Icarus ignores the SDF's timing checks too, and a simulation with the fresh limits would be optimistic on just the constraints that ageing moves.

`wearsheet check specify` holds each specparam of each model, and each value of each include, to the library's entry at the stated point, character for character, and names the entry of any value that differs. signoff reads the model through `verilog = "build/verilog/{cell}.v"` in `[library]` of `signoff/wearsheet.toml` and `signoff/release.toml`. Its `logic` check simulates the transistors against the model's function, and its `liberty` check holds each specify value within its tables. The Icarus bench, `tests/flow/test_icarus.py` on `tests/bench/flip_flop.v`, compiles DFFHQNx1's model with `-gspecify` after CI's flow. In run ci-88c4670 QN rose 66.676 ps and fell 66.908 ps after CLK, against specparams of 66.6761 and 66.9078 ps, and a D falling 1.274 ps before CLK, between the fresh setup of 0.335 ps and the 2.212 ps of `tt_traps_worst_1e8`, went to x under the aged include and stored cleanly under the fresh one, while a D edge 200 ps before CLK stored cleanly under both.

A few limits hold for the models. Icarus rounds each delay to the models' time precision of 1 fs. One include is compiled in a run, so every instance of a cell takes the same limits. A model is written from a library that holds every setup and hold of its cell, so a library that leaves a class out gives an include and no model.

## Figures

| Figure | Bound | Judged by |
| --- | --- | --- |
| Median error of delays and slews against the kit at tt | 10% | signoff `reference` and `goals` |
| Delays and slews at and between grid points | 5% or 2 ps | signoff `arcs` |
| Median error of delays and slews against the kit at tt, ss and ff, each cell in its release run | 10% | signoff `reference` and `goals` of `signoff/release.toml` |
| One setup and one hold entry against a 0.1 ps sweep | 0.5 ps | `tests/flow` |
| One DHLx1 setup and one hold entry against a 0.1 ps sweep of a deck of the test's own | 0.5 ps | `tests/flow` |
| DHLx1 D to Q at one point against a hand reading of the transient | 1% | `tests/flow` |
| DHLx1 with the opening and closing edges swapped | misses the table by more than 3 ps, or finds no entry | `tests/flow` |
| Capacitance of D against small-signal capacitance over the swing | 5% | `tests/flow` |
| Setup and hold entries against the committed sample `models/asap7_seq_R_tt.lib` | 0.5 ps at every entry | `wearsheet check sample` |
| Transients a setup or hold entry of DFFHQNx1 at each measured corner, the mean over the four tables | 6 | `wearsheet check budget`, from the decks' own counters |
| Every ngspice transient of CI, fresh tables, states, the direct corner, the samples and the fault runs | 12,800, with an aim of 11,000 that is reported and not judged | `wearsheet check budget`, from the runner's counts |
| Aged delays and slews at and between grid points, both models and the stress corner | 5% or 2 ps | signoff `arcs` |
| Held-out delays and slews, each source of model vectors apart, at points the fit never saw | worst within 5% or 2 ps, whichever is larger | `wearsheet check holdout` |
| Held-out setup and hold, each source of model vectors apart | worst within 3 ps pessimistic and 1.5 ps optimistic, or the class left out of every predicted library and pending | `wearsheet check holdout` |
| Every workload of the card and the stress vector at 1 s and 1e8 s, and 400 random workloads, against the validated domain | inside it, and the uniform design vectors outside | `tests/test_domain.py` |
| Every entry of `tt_traps_worst_1e8`, measured directly, against its prediction | the held-out bounds of its class | `wearsheet check holdout` |
| Trials an aged setup or hold entry of the samples, the mean over every source with the reference runs counted apart | 6 | `wearsheet check budget`, from the decks' own counters |
| Each planted fault's named table, a direct run of the fault's hand-worked shifts against the fault-free stress library | differs by more than 5% or 2 ps at every point | `wearsheet check faults` |
| Each planted fault in a copy of the project | its named item fails | signoff `faults` |
| The committed aged sample `models/asap7_seq_R_tt_rd_worst_1e8.lib`, predicted, against the one CI builds and the one CI predicts from the committed `models/DFFHQNx1_ASAP7_75t_R/ageing_tt.json` | 1% or 0.5 ps | signoff `rebuilt` |
| Fresh delays and slews of DFFHQNx1 at `tt_0p63` and `tt_0p77` in its release run, at and between grid points | 5% or 2 ps | signoff `arcs` of `signoff/release.toml` |
| Each supply's held-out points and every entry of its directly measured corner in `make ageing` | the held-out bounds of each class | `wearsheet check holdout` |
| The content digests of every committed ageing model against the files of the tree | every file unchanged | `wearsheet check digests` |
| `tt_0p63_traps_worst_1e8` and `tt_0p77_traps_worst_1e8`, predicted from the committed models, at and between grid points | 5% or 2 ps | signoff `arcs` |
| One held-out model vector of 0.63 V and one of 0.77 V, measured directly at the held-out points, against the committed models | the held-out bounds of each class | `wearsheet check vector` |
| CLK to QN at 0.63 V and 0.77 V at 20 ps and 2.88 fF, fresh from the committed model and aged as predicted, against a deck of the test's own | 1% fresh, 5% or 2 ps aged, and the tables of 0.70 V miss both | `tests/flow` |
| DHLx1 at tt rebuilt by the writer from the table set of its release run, against `models/DHLx1_ASAP7_75t_R/asap7_seq_R_tt.lib` | 1% or 0.5 ps, and OpenSTA and Yosys read it with no warning | signoff `rebuilt`, `tests/test_latch_writer.py` |
| ICGx1 and SDFHx1 at tt rebuilt by the writer from the table sets of their release runs, against `models/CELL/asap7_seq_R_tt.lib` | 1% or 0.5 ps, and OpenSTA and Yosys read them with no warning | signoff `rebuilt`, `tests/test_clock_gate_writer.py` |
| One ICGx1 ENA setup and one hold entry of each data edge, and one SDFHx1 SE setup entry, against a 0.1 ps sweep of a deck of the test's own | 0.5 ps | `tests/flow` |
| The product's deck on a stub clock gate whose GCLK pulses to 54%, 11% and 9% of the swing when disabled | the first two fail, the third passes, and a trial with no GCLK value fails its job | `tests/test_clock_gate_rule.py` |
| Each specparam of each cell's Verilog model, and each value of the include of every written library, against the library's entry at the stated point | equal as written | `wearsheet check specify` |
| The Verilog model of DFFHQNx1 against its transistors at each corner, and each of its specify values against the range of its tables | every step agrees, every value within its tables | signoff `logic` and `liberty` |
| CLK to QN rise and fall of the fresh model of DFFHQNx1 in Icarus with `-gspecify` against their specparams | equal to the precision of 1 fs | `tests/flow/test_icarus.py` |
| A falling D between the fresh and the aged setup at the stated point, under the include of `tt` and that of `tt_traps_worst_1e8` | stores cleanly under the first and goes to x under the second, and an edge well before both stores cleanly under both | `tests/flow/test_icarus.py` |
| The degradation figure CLK to QN rise of the worst preset at 1e8 s and 0.70 V against the aged library's own entry | within 1e-5 of it, where the fall entry lies far outside that | `tests/test_aged.py` |

The report also gives figures that no gate holds, among them the learning curve and the time of each prediction beside the core-minutes of the direct run of `tt_traps_worst_1e8`.

The budget is a count of transients and not a time, because the same work took from 12.1 core-minutes in run ci-bb2327a to 19.1 in run ci-76c8eea on this shared machine. Every deck counts its transients, and every job times one fixed yardstick transient at its start. The report gives the count, the core-minutes and the yardstick of each table kind, so that the time of a transient over the yardstick compares between runs.

The report of each CI run under `reports/` gives the figures of that run, and the report of each release run, `reports/release-CELL-COMMIT.md`, those of its cell.
