# drover-phase

drover-phase is a quadrature clock generator for SKY130 at 1.8 V. It is an all-digital delay-locked
loop that takes a 300 to 600 MHz core clock and delivers 0°, 90°, 180° and 270° edges that follow the
period, so dynamic datapath stages keep their timing at every operating point. Four identical delay
stages are locked to one reference period by a sense-amplifier bang-bang detector and a 9-bit code
that synthesisable logic computes at one eighth of the reference. After lock the code is averaged,
refined to a quarter step with a per-stage vernier and frozen, and the line runs open loop. The
frozen setting holds only at the temperature and supply where it was frozen. The IP ships with an
APB3 register block, its C header, C bring-up code and a C++ loop model.

## Block diagram

```
ref_in -> inbuf -+-> lgate -+-> stage 1 -+-> stage 2 -+-> stage 3 -+-> stage 4 -+
 (50 ohm,        |    ^     |      ^     |      ^     |      ^     |      ^     |
  100 ps edges)  | line_en  |      +-----+------+-----+------+-----+------+     |
                 |          |      each stage register passes code and vernier  |
                 |          |      on, right after its own output edge          |
                 |          +-> pbuf0    pbuf90       pbuf180      pbuf270      pbuf360
                 |                | ph0    | ph90       | ph180      | ph270      |
                 |              cgate      h90 saff     dummy saff   h270 saff    dgate (pd_en) -> pd saff
                 |                +-- gated 0-degree clock of the samplers and hcheck --+
                 |              hcheck: ph90 and ph270 halved, sampled at 0 and 180 -> t90, t270
                 +-> div8 (static) --> clk_loop, load window, sample window
                 +-> codecap <-- code and vernier from the logic, loaded in S4

  clk_loop, pd_late, h90, h270, t90, t270 --> drover_ctrl --> code, vernier, pd_en, line_en
  pclk, APB3 <--> drover_ctrl registers; lock and fail pins
```

| Block | File | Function |
|---|---|---|
| inbuf | spice/inbuf.spice | input buffer from the 50 ohm source to lgate, div8 and codecap |
| lgate | spice/lgate.spice | line gate in front of stage 1 and pbuf0; holds the line high while the code jumps, with line_en retimed on the falling reference edge |
| stage | spice/stage.spice | 16 inverter-pair cells (dcell), a 4-bit Gray-ordered transmission-gate mux whose leaves open only in the selected group (mux16), five binary-weighted switched MOS capacitors plus the vernier unit (fine), and the stage register with the select decode ahead of its latches (stagereg) |
| pbuf | spice/pbuf.spice | phase buffers, each driving 40 fF and one sampler input |
| saff | spice/saff.spice | StrongARM latch, equal output inverters and a NOR set-reset latch; pd on 360°, h90 and h270 |
| hcheck | spice/hcheck.spice | harmonic check on rising edges only: ph90 and ph270 divided by two, sampled at the rising 0° and 180° edges |
| cgate | spice/cgate.spice | latch-based clock gate of the samplers, and the matched dgate in the 360° path, enabled by pd_en |
| div8 | spice/div8.spice | self-correcting Johnson counter of static flip-flops with retimed load and sample windows |
| codecap | spice/codecap.spice | static code register loaded from the logic in the load window, with no reset |
| line, core | spice/line.spice, spice/core.spice | the four stages with their phase buffers, and the whole analog core |
| drover_ctrl | rtl/ | sequencer, APB3 register block (generated from rtl/drover.rdl) and clock-domain crossings; a tracking step across a band lands on the code of about equal delay, from the per-pair table that sizing/landing.py takes from the line tables at tt, ss and ff |
| loop model | model/ | event-driven C++ loop simulator around the Verilated drover_ctrl |
| bring-up | sw/bringup.c | reset, preload, activate, lock, freeze and open loop over the generated header |

## Results

Every figure below comes from the schematic (no layout is drawn yet) or from the loop model with
parameters measured on the schematic, and names the run that made it. The sign-off run (`make test`,
which runs `signoff run signoff/drover.toml`) repeats every bench at tt, ss and ff and leaves its table in
`build/signoff/drover/spec/table.md`. Rows that it does not meet are listed in `signoff/pending` with
their figures.

The figures below come from the sign-off run of the clean-clone CI of commit 81cf2b1 (two cores,
`taskset -c 0,1`; the CI of 149dbfd, with the same circuits, printed the same figures), schematic with
the floor-plan wire estimates, unless a row names another run. The eight-core CIs of e5be053 and
6d1563e (CI budget below), with the same circuits, printed the same 28 worst figures in their sign-off
reports.

The line (bench `model`: the whole line in one race-free code train, fine 0 and fine 31 of every band,
band 1's fine bits and the vernier unit, each figure a 0°-to-360° delay; the same train builds the loop
model's table, doc/stage_sweeps.rst):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line at the minimum code (line_min) | at most 1.50 ns | 0.973 ns | 1.297 ns | 0.758 ns |
| line at the maximum code (line_max) | at least 3.67 ns | 5.818 ns | 7.776 ns | 4.580 ns |
| least band overlap of the fifteen pairs (band_overlap), and its pair | at least 4 codes | 10.04 (0/1) | 6.55 (0/1) | 11.27 (0/1) |
| largest coarse cell (coarse_cell) | at most 200 ps | 92.6 ps | 123.8 ps | 71.7 ps |
| mean cell, line LSB, vernier step | | 73.4, 14.40, 4.41 ps | 99.0, 17.51, 5.48 ps | 57.3, 12.44, 3.61 ps |

mux16 opens a leaf only in the selected group (DR55), so every coarse cell carries one loaded tap and
the least overlap is at bands 0/1 at every corner, where the step from code 0 to 32 keeps its loaded
tap (DR70). Every node of the stage carries the wire estimate of a floor plan, with the length it
stands for (doc/floorplan.rst), and the schematic keeps a code of room at ss before the stage is drawn
(overlap at least 5 codes, line_min at most 1.30 ns, coarse cell under 170 ps, ff line_max at least
3.9 ns). The whole-line tables that the band landings come from are still those of the stage before
the floor-plan estimates (pending line-tables).

Delay stage (bench `stage`: the line at its own codes, fine 0 of bands 0 to 4 and fine 31 of bands 0 to
3, in one train; the switch margins at the walk steps at 600 MHz and the band crossing at the shortest
band-top period, at 40 and 60 % duty; the fine node's edge; the fine switch after a long off time):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| old select gate before the old tap's edge (switch_old_gate, DR16) | at least 0 | 214.2 ps | 74.7 ps | 309.7 ps |
| new select gate after the new tap's edge (switch_new_gate, DR16) | at least 0 | 397.8 ps | 539.5 ps | 315.1 ps |
| down-step margin at 40 % duty, band crossings (switch_down, DR9, DR45) | at least 0 | 153.1 ps | 10.8 ps | 314.9 ps |
| fine node edge, fine 31 with the vernier (DR15) | under 200 ps | 300 ps | 471 ps, no partial swing | 254 ps |
| ph360 edges lost at fine 31, 600 MHz, 40 % duty (fine_edges, DR15) | 0 | 0 | 0 | 0 |
| fine node minimum after fine 0 to 31 (DR10) | | 1.621 V | 1.541 V | 1.710 V |
| runts and lost edges on ph0 to ph360 as the line steps down at the band-top period, 40 % duty (bench `downstep`) | 0 and 0 | 0, 0 | 0, 0 | 0, 0 |
| worst down step of bench `downstep`, its walk step down among them (no row yet, DR59) | | 8.5 ps | -30.4 ps | 172.7 ps |

`make stage-margins` ran every walk step and band crossing on the whole line at every corner on an
earlier cut of the bench (doc/stage_sweeps.rst).

Closed loop (bench `lock`, 600 MHz: the line train at the band ends near one period gives a table and
its lock code, the line alone on the core's netlist without the logic is read at the codes around it
and gives the lock code, the whole core on transistors with the logic in d_cosim runs from TRACK two
codes below that at a 7 ps step to a declared lock and two held updates, a settling run of the logic
around a behavioural core fitted to the block figures gives the frozen code, and ten open-loop cycles
on transistors at a 5 ps step, with pd_en held low as FROZEN holds it, give the frozen error; the loop
model, built from the same line reads, is compared with the closed loop, doc/lock_runs.rst):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code of the line train's table | 54 | 18 | 109 |
| lock code of the line alone; start code | 54; 52 | 17; 15 | 110; 108 |
| line alone less the train's table near lock | 4.4 ps | 30.6 ps | -0.9 ps |
| closed loop: update of the declared lock | 7 | 7 | 7 |
| `locked` (row lock_typical at tt, lock_corners) | 1 | 1 | 1 |
| frozen code and vernier bits of the settling run | 54, 0000 | 17, 0000 | 109, 0111 |
| frozen 0° to 360° error, open loop at the corner of the freeze (row frozen_error, at most 40 ps) | 4.74 ps | 4.38 ps | 5.24 ps |
| largest open-loop spacing error against a quarter of the 0° to 360° delay (`quad_nominal_ps`, no mismatch) | 6.85 ps | 15.43 ps | 9.72 ps |
| core power, closed loop / open loop with pd_en low (logic not included) | 6.27 / 5.84 mW | 5.70 / 5.30 mW | 6.68 / 6.20 mW |
| model against transistors, code trajectory / edge error (at most 20 %) | 0 % / 1.17 % | 0 % / 0.54 % | 0 % / 1.83 % |

The model is built from the bench's line reads alone, and the closed loop's readings are only compared
with it (doc/lock_runs.rst defines both figures). The closed loop visits only codes that the line alone
read, so the code trajectories agree update by update. The whole loop on transistors from a preload
activation is recorded in doc/lock_runs.rst.

Quadrature (bench `line`: the line on its own with the phase buffers and their loads at the corner's
600 MHz lock code, which each sample finds for itself, one fixed-seed mismatch sample a run, 30 samples
a corner). CI does not run it: its 90 samples cost about 88 CPU-minutes, and the form that fits the
budget, on the line's own deck without a code search, is not built yet (pending quadrature,
line-bench-cpu, budget-rest). `make line-signoff` runs it (schematic, `signoff sim` of bench line on
31e7f07, doc/line_runs.rst):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `quad_error_ps`, 3 sigma of 30 samples | at most 40 ps | 39.94 ps | 45.96 ps (missed) | 25.07 ps |
| `quad_error_ps`, mean and sigma | | 16.63, 7.77 ps | 19.77, 8.73 ps | 11.32, 4.58 ps |
| lock codes read | | 48 to 52 | 14 to 16 | 104 to 109 |
| CPU a sample | at most 15 s (budget) | 49 to 60 s | 51 to 63 s | 55 to 93 s |

Loop model (bench `model`: the C++ model on the table of the same line train, with the detector's
offset and gate delay and the tap duties measured in the same run; 13 frequencies from 300 to 600 MHz,
8 write phases):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold lock, worst from the ACTIVATE write | at most 255 cycles | 184 | 160 | 216 |
| relock from a binary preload within 2 codes, band edges included | at most 160 cycles | 112 | 112 | 112 |
| 50 MHz reference ends in FAIL | 1 | 1 | 1 | 1 |
| failed bring-up steps | 0 | 0 | 0 | 0 |
| model cases missed | | 0 | 2 (band_drift, fast_drift) | 0 |

Every case that ends frozen checks the frozen line against the period, and the cases include PRELOAD
511, a preload at two periods and the band-edge preloads 62, 63 (600 MHz) and 318, 319 (300 MHz). A
preload within 2 codes relocks in 112 cycles at every corner: the handshake, the held jump, the fine
search in the preload's band and the track to four reversals. On the line's own table the drift cases
at ss cross bands 0 and 1 with a move of 6.96 LSB against the 4 they allow, in band_drift and
fast_drift: the logic keeps one landing for all corners (12 after a skip up from band 0), taken from
whole-line tables of the stage before the floor-plan estimates, where the bench's own tables of that
run put it at 11, 7 and 12 at tt, ss and ff (pending model-cases, line-tables).

Logic: the logic bench around the loop model passes its 38 cases on fixed parameter sets that carry the
whole-line tables of tt, ss and ff (`logic.failures = 0`), among them a closed-loop drift of one LSB in
six updates, PRELOAD 511 at ss and a preload at two periods at ff. The Icarus reset test samples the
outputs from time 0 and finds no unknown one, and in `make test` it counts the planted missing line_en
reset (`make logic-reset-fault`). The SystemVerilog bench around a behavioural line (`make logic-bench`)
passes its 246 checks, the four DR3 drift cases among them, and the register bench its twelve groups.

## CI budget

CI runs `make test` on a clean clone. The sign-off runs one bench a core, and runs each fault as a
nested run of its row at every corner after every other check, so its wall time is about the CPU of
the benches over the cores, or the longest bench where that is longer, plus the longest fault. Every
ngspice run of a CI takes a slot of a pool of that run alone with a slot a core (DR69), so benches that
run several decks at once (model's line train beside its detector, and lock's detector beside its
closed loop) use a core that would otherwise wait. Every deck runs with KLU and device bypass
(doc/lock_runs.rst). With a bench on each of eight cores most benches take about 1.4 to 1.9 times the
time that they take on two cores, so each bench's `minutes` in `signoff/drover.toml` is about twice
its longest time in the eight-core CIs of 2076c88, e5be053 and 6d1563e (model 1503 s, stage 732 s and
hold 161 s in the first, lock 2366 s in the second, downstep 282 s in the third; a bench past its `minutes` fails,
doc/failures.rst). Benches lock (80) and model (50) have time-outs over 40 minutes. A lock bench
held to 80 still ends CI in about 100 minutes, because the faults after it rerun benches model,
stopped and logic only, which took 19 minutes; CI would pass 120 minutes only if the model fault's
rerun also ran to its 50. The shares a corner are those that the plan gave each bench on two cores
before it set the budget at 60 minutes of wall time on eight cores for the whole specification
(DR78); the pending CPU rows still name them.

| Bench | What CI runs | Eight cores (6d1563e), tt / ss / ff | Two cores (81cf2b1), tt / ss / ff | Share a corner | `minutes` |
|---|---|---|---|---|---|
| build and logic | unit tests, lint, register generation check, register bench, SystemVerilog logic bench, reset test with its planted bug, model tests | 1.4 min in all | 1.3 CPU-minutes in all | 2 in all | |
| model | the whole line in one train beside the detector, the tap duty at the lock code, the model's cases and rows | 1322 / 1363 / 1149 s of wall time | 749 / 870 / 590 s of wall time; the detector, train and duty runs take 793 / 949 / 621 s of CPU | 10 min | 50 |
| stage | the line at its own codes in one train, the switch margins at 40 and 60 % duty, the fine edge, the fine switch | 607 / 588 / 606 s | 377 / 352 / 384 s | 4 min | 24 |
| downstep | the line stepped down at the band-top period with 40 % duty, runts and lost edges on every phase | 265 / 242 / 282 s | 152 / 175 / 187 s | 2 min | 10 |
| lock | the line train at the band ends near one period, the line alone near lock, the closed loop from TRACK (7 ps step), the settling run, ten open-loop cycles (5 ps) with pd_en low and their spacings, the detector beside them, and the model | 2142 / 2141 / 2284 s of wall time, 2209 / 2213 / 2382 s of CPU | 1390 / 1490 / 1613 s of CPU | 16 min | 80 |
| sampler | true lock, 2T and T/2, one case each | 29 / 28 / 33 s | 12 / 14 / 14 s | 3 min for the three short benches | 2 |
| stopped | the core with the reference stopped 20 us high and 20 us low | 110 / 175 / 95 s | 59 / 58 / 58 s | | 8 |
| hold | the line at power-up and at three holds | 138 / 128 / 158 s | 101 / 76 / 90 s | | 6 |
| logic | the logic bench around the model and the Icarus reset test | 15 s (no corners) | 8 s (no corners) | | 3 |
| faults | the mux16 leaf-order fault reruns bench model at tt, the divider fault bench stopped at every corner, the unheld-jump fault bench logic | 1098 s, 85 to 109 s a corner and 21 s of wall time, 1100 s in all | 802, 216 and 31 s of wall time, 1049 s in all | 12 in all | |
| total | | 57.9 min of wall time, 257 CPU-minutes | 88.7 min of wall time, 166 CPU-minutes | about 180 CPU-minutes in all | |
| line (not in CI) | 30 mismatch samples of the line alone at each corner (`make line-signoff`, doc/line_runs.rst, on the stage before the floor-plan estimates) | | 49 to 93 s a sample | 10.5 min | 4 a sample |

The eight-core run is the clean-clone CI of commit 6d1563e (`/usr/bin/time bash .ci/run` with an
empty HOME, nothing beside the clone but ../shared and nothing else on the machine): exit 0, LOCK
PASS, SIGNOFF OPEN, 27 of 36 spec items, faults 3 of 3 caught, 57 min 54 s of wall time (3,474 s), 257
minutes of CPU (15,141 s user and 291 s system) and a largest resident size of 2.68 GB. The sign-off
took 3,385 s, its spec check 2,284 s (bench lock at ff, the longest) and its faults 1,100 s after it.
The clean-clone CI of e5be053, with no ../shared beside it, took 59 min 47 s and 258 CPU-minutes. That
is just within the 60 minutes of wall time on eight cores that the plan allows the whole
specification, with five of its parts still to add (pending budget-rest). Its parent 2076c88, with the `minutes` set from two-core
times, failed there when bench lock at ff passed its 40 minutes. The two-core run is the clean-clone CI of commit 81cf2b1
(`taskset -c 0,1 /usr/bin/time bash .ci/run`, with ../shared beside the clone and an empty HOME):
exit 0, SIGNOFF OPEN, 27 of 36, faults 3 of 3, 1 h 29 min of wall time (5,320 s) and 166 minutes of
CPU (9,791 s user and 176 s system); for its first 13 minutes a check of the planted mux16 fault ran
beside it on two of the machine's other cores. Each bench's time is the wall time of its runs in the
sign-off folders (from the command file to the end of its log), which for benches that run one ngspice
deck at a time is about their CPU, and the lock bench's own CPU count.

The floor-plan schematic is slower to simulate than the stage before it (bench stage 377 s at tt
against 269 s in the two-core CI of 1086f92, bench model's train 676 s against 515 s). On eight cores
CI took 57.9 of the plan's 60 minutes with five parts of the specification still to add: bench line in
CI, ripple, noise, the flow and the drawn stage (pending budget-rest). Bench stage is over its share of
4 CPU-minutes a corner, bench lock over its 16 and bench model over its 10 (pending stage-bench-cpu,
lock-bench-cpu, model-bench-cpu); bench line takes 49 to 93 s a sample against about 21
(line-bench-cpu).

The sweeps that left CI are make targets whose runs are recorded in `doc/stage_sweeps.rst`,
`doc/peripheral_sweeps.rst` and `doc/lock_runs.rst`: the whole line table at every code
(`make stage-table-full`), the switch margins over every walk step (`make stage-margins`), the sampler
sweep (`make sampler-sweep`), the 20 us stopped-reference runs at 110 °C (`make stopped`), the held jump
sweep (`make jump`), the whole loop on transistors (`make lock-full`), the lock bench at 300 MHz
(`make lock FREF=300M`, doc/lock_runs.rst) and each block's shortest bench at the crossings of the
ranges (`make -k -j4 crossings`, doc/crossings.rst).

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at the corners of the specification and holds every figure to the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are
all listed in `signoff/pending`, and is not signed off.

The benches also use ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, g++ and the sky130A PDK
under `$PDK_ROOT`, and Python packages pinned in `requirements.txt` (PeakRDL for the register block,
NumPy for the measurements).

## Commands

Every command does its own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make lock CORNER=tt FREF=600M` | the closed loop at one corner: the line train at the band ends near one period gives a first lock code, the line alone on the core's netlist without the logic is read around it and gives the lock code, the whole core on transistors with the logic in d_cosim runs from TRACK two codes below that to a declared lock and two held updates, a settling run of the logic around a behavioural core fitted to the block figures gives the frozen code, ten open-loop cycles on transistors with pd_en low give the frozen error, and the loop model, built from the same block figures, runs from the same start; it prints a line as each phase starts and ends with a summary |
| `make model CORNER=tt` | the line rows and the loop model's parameters measured at the corner on one line train, then its cases, lock and relock sweeps and the bring-up run, update by update |
| `make bringup CORNER=tt` | the C bring-up code compiled with g++ against the loop model and run at the corner |
| `make test` | unit tests, lint, the register-generation check, the logic benches, the Icarus reset test on a copy of the logic with its planted reset bug, then `signoff run` on every configuration in `signoff/`, then the pending list |

The whole loop on transistors from a preload activation to the freeze is `make lock-full`. With the
vernier search taking eight readings a bit it runs about 52 updates, and at tt it took 8,865 s of CPU
(locked, frozen at code 49 with three vernier units, 2.93 ps of open-loop error, doc/lock_runs.rst),
so it is not part of CI.

Other targets: `make lock-behav` (the same deck with a behavioural core, for debugging the logic and
the bridges), `make stage`, `make downstep`, `make line-signoff` (row quadrature at tt, ss and ff, outside CI), `make stage-table-full`, `make stage-margins`, `make sampler-sweep`,
`make periph-bench`, `make stopped`, `make jump`, `make logic-bench`, `make logic-bench-model`,
`make regs-bench`, `make logic-reset`, `make logic-reset-fault`, `make rdl`, `make landing-check` (the band landings in the logic, the
model and the bench against `python3 sizing/landing.py`, which writes them from sizing/tables).

## Documents

- doc/registers.rst: register map, the activation sequence and the bring-up code
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges
- doc/floorplan.rst: the stage's floor plan, the wire estimate on each node and the sizes that carry them
- doc/lock_runs.rst, doc/stage_sweeps.rst, doc/peripheral_sweeps.rst: the runs and sweeps kept outside
  CI, with their CPU time and results
