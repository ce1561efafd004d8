# drover-phase

drover-phase is a quadrature clock generator for SKY130 at 1.8 V. It is an all-digital delay-locked
loop that takes a 300 to 600 MHz core clock and delivers 0°, 90°, 180° and 270° edges that follow the
period, so dynamic datapath stages keep their timing at every operating point. Four identical delay
stages are locked to one reference period by a sense-amplifier bang-bang detector and a 9-bit code
that synthesisable logic computes at one eighth of the reference. After lock the code is averaged,
refined to a quarter step with a per-stage vernier and frozen, and the line runs open loop. The IP
ships with an APB3 register block, its C header, C bring-up code and a C++ loop model.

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
| stage | spice/stage.spice | 16 inverter-pair cells (dcell), a 4-bit Gray-ordered transmission-gate mux (mux16), five binary-weighted switched MOS capacitors plus the vernier unit (fine), and the stage register with the select decode ahead of its latches (stagereg) |
| pbuf | spice/pbuf.spice | phase buffers, each driving 40 fF and one sampler input |
| saff | spice/saff.spice | StrongARM latch with a NAND set-reset latch; pd on 360°, h90 and h270 |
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

The figures below come from the sign-off run of the clean-clone CI (commit 1cd8a11, two cores,
`taskset -c 0,1`), schematic, unless a row names another run.

Delay stage (bench `stage`: one stage in the line at fine 0 and 31 of every band, the line at codes 0
and 511 and at the four codes of the pair of bands with the least one-stage overlap):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line at the minimum code | at most 1.50 ns | 0.932 ns | 1.255 ns | 0.719 ns |
| line at the maximum code | at least 3.67 ns | 6.305 ns | 8.773 ns | 4.939 ns |
| band overlap, on the line (bands 7 and 8) | at least 4 codes | 6.64 | 4.24 | 7.43 |
| band overlap, on one stage | | 6.17 | 3.79 | 7.17 |
| largest coarse cell | under 200 ps | 103.8 ps | 145.4 ps | 81.7 ps |
| old select gate before the old tap's edge (DR16) | positive | 234 ps | 106 ps | 321 ps |
| new select gate after the new tap's edge (DR16) | positive | 384 ps | 499 ps | 288 ps |
| fine node edge, fine 31 with the vernier (DR15) | under 200 ps | 334 ps | 542 ps, 6 partial swings | 280 ps |
| ph360 edges lost at fine 31, 600 MHz, 40 % duty (DR15) | 0 | 0 | 0 | 0 |
| down-step margin at 40 % duty (DR9) | | 202 ps | -34 ps | 263 ps |
| fine node minimum after fine 0 to 31 (DR10) | | 1.621 V | 1.540 V | 1.702 V |
| mean cell, line LSB, vernier step | | 80.6, 17.2, 5.56 ps | 113.9, 21.9, 7.08 ps | 62.8, 14.2, 4.53 ps |
| four stages less the line at code 0 | | 19.2 ps | 26.3 ps | 15.3 ps |

`make stage-margins` ran every walk step and band crossing on the whole line at every corner; its
least margins are positive and lie up to 62 ps under the figures above (doc/stage_sweeps.rst).

Closed loop (bench `lock`, 600 MHz: one stage at the band ends near a quarter period gives a first
lock code, the line alone on the core's netlist without the logic is read at the codes around it and
gives the lock code, the whole core on transistors with the logic in d_cosim runs from TRACK two codes
below that at a 7 ps step to a declared lock and two held updates, a settling run of the logic around a
behavioural core fitted to the block figures gives the frozen code, and ten open-loop cycles on
transistors at a 5 ps step give the frozen error; the loop model, built from the same block figures,
is compared with the closed loop, doc/lock_runs.rst):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code of the one-stage table; start code | 50; 48 | 17; 15 | 106; 104 |
| closed loop: update of the declared lock | 6 | 5 | 7 |
| `locked` (row lock_typical at tt, lock_corners) | 1 | 1 | 1 |
| frozen code and vernier bits of the settling run | 49, 0001 | 15, 0000 | 106, 0000 |
| frozen 0° to 360° error, open loop (row frozen_error, at most 40 ps) | 5.31 ps | 8.18 ps | 5.43 ps |
| core power, closed / open loop (logic not included) | 5.46 / 5.46 mW | 5.07 / 5.00 mW | 5.83 / 5.82 mW |
| line on the core less four stages near lock | 9.4 ps | 57.6 ps | 2.8 ps |
| model against transistors, code trajectory / edge error | 0 % / 0.061 % | 0 % / 0.081 % | 0 % / 0.029 % |
| CPU of the bench | 881 s | 804 s | 859 s |

These figures come from the earlier form of the bench, which took its start code from the one-stage
table and built the model's table from the closed loop's own readings, so its trajectory of 0 % held by
construction (DR40). The bench now reads the line alone near lock and builds the model from block
figures only. Its runs at tt, ss and ff outside CI locked, froze at codes 49, 15 and 106 with 9.29,
8.18 and 5.43 ps of error, and read a trajectory of 0 % and an edge error of 1.03, 1.02 and 1.13 %
against the model, for 1,126, 1,048 and 1,067 s of CPU (doc/lock_runs.rst). At ss the lock code lies in band 0, where one stage of stage 2's kind reads
the line's fine 31 well short (doc/stage_sweeps.rst), hence the large residual. The whole loop on
transistors from a preload activation is recorded in doc/lock_runs.rst.

Loop model (bench `model`: one stage at 43 codes, fine 0 and fine 31 of every band among them, the
detector's offset and gate delay and the tap duties measured in the same run, then the C++ model; 13
frequencies from 300 to 600 MHz, 8 write phases; `signoff sim` runs of the bench at each corner,
doc/stage_sweeps.rst):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold lock, worst from the ACTIVATE write | at most 255 cycles | 184 | 160 | 208 |
| relock from a preload within 2 codes | at most 160 cycles | 88 | 88 | 88 |
| 50 MHz reference ends in FAIL | 1 | 1 | 1 | 1 |
| failed bring-up steps | 0 | 0 | 0 | 0 |
| model cases missed (listed) | | 1 (fast_drift) | 2 (band_drift, fast_drift) | 1 (ripple) |

The CPU of these runs was 349 s at tt, 407 s at ss and 367 s at ff, against the 5 CPU-minutes a corner
of the budget. The relock figure was 144 cycles at tt and ff in the CI of d2cba4d, whose preloads two tracking steps
off followed the fixed landings at fine 4 and 27; the drop has not been traced further. At ff the ripple case froze 9.1 ps
from its clean run, against half the mean line LSB (7.1 ps). fast_drift at tt goes LOST in the
catch-up after a vernier search, which holds the code for 24 updates of a drift of one LSB in six. At
ss both drift cases cross bands 0 and 1, where the skip moves the model's line by 6.26 LSB against
the 4 the cases allow, with no LOST, and on the line the same skip moves 2.4 to 2.9 LSB
(doc/design_review.rst, S1). The bench reads fine 31 of every band, but one stage spans 167 ps in
band 0 at ss, as in band 1, so four stages put band 0's fine span 115 ps under the line's 782 ps.

Peripheral blocks (benches `sampler`, `stopped` and `hold`):

| Figure | tt | ss | ff |
|---|---|---|---|
| harmonic patterns that fail to tell true lock from 2T or T/2 | 0 | 0 | 0 |
| sampler margin at true lock (600 MHz, 40 %), 2T (600 MHz, 60 %), T/2 (400 MHz, 60 %), ps | 137, 799, 118 | 149, 801, 164 | 102, 810, 91 |
| edges while the reference is stopped 20 us high and 20 us low | 0 | 0 | 0 |
| stopped power of the whole core (stretch row, at most 20 uW) | 5.67 uW | 6.03 uW | 10.18 uW |
| runts at power-up and at holds at 0.55 to 0.57 of the period | 0 | 0 | 0 |
| phase edges missing after the power-up release | 0 | 0 | 0 |

At 110 °C the stopped power is 6.04 uW at ss and 112.5 uW at ff (`make stopped`), and the held jump
from code 0 to 480 is clean at tt and ff but cuts pulses at ss (`make jump`, doc/peripheral_sweeps.rst).

Logic: the logic bench around the loop model passes its 38 cases on fixed parameter sets that carry the
whole-line tables of tt, ss and ff (`logic.failures = 0`), among them a closed-loop drift of one LSB in
six updates, PRELOAD 511 at ss and a preload at two periods at ff. The Icarus reset test samples the
outputs from time 0 and finds no unknown one, and in `make test` it counts the planted missing line_en
reset (`make logic-reset-fault`). The SystemVerilog bench around a behavioural line (`make logic-bench`)
passes its 246 checks, the four DR3 drift cases among them, and the register bench its twelve groups.

## CI budget

CI runs `make test` on a clean clone. The sign-off runs one bench a core, and runs each fault as a
nested run of its row at every corner after every other check, so on two cores its wall time is about
half the CPU of the benches plus the faults. Every ngspice run of a CI takes a slot of one pool with a
slot a core, so benches that run several decks at once (model, and lock's detector beside its closed
loop) use a core that would otherwise wait. Every deck runs with KLU and device bypass
(doc/lock_runs.rst). Each bench's `minutes` in `signoff/drover.toml` is about twice its measured time.

| Bench | What CI runs | Time a corner, tt / ss / ff | `minutes` | CPU total |
|---|---|---|---|---|
| build and logic | unit tests, lint, register generation check, register bench, SystemVerilog logic bench, model tests | | | 2 min |
| stage | one stage at fine 0 and 31 of every band, the line at codes 0 and 511 and at the least-overlap pair, switch margins, fine edge, fine switch | 877 / 925 / 1097 s | 24 | 48 min |
| model | one stage at 29 codes in two halves beside the detector, the tap duty, the model's cases and rows | 431 / 274 / 367 s of wall time; about 400 s of CPU | 18 | 20 min |
| lock | one stage at the band ends near a quarter period, the line alone near lock, the closed loop from TRACK (7 ps step), the settling run, ten open-loop cycles (5 ps), the detector beside them, and the model | 881 / 804 / 859 s of CPU (before the line alone) | 32 | 42 min |
| sampler | true lock, 2T and T/2, one case each | 12 / 13 / 16 s | 2 | 0.7 min |
| stopped | the core with the reference stopped 20 us high and 20 us low | 46 / 36 / 49 s | 8 | 2.2 min |
| hold | the line at power-up and at three holds | 65 / 50 / 59 s | 5 | 2.9 min |
| logic | the logic bench around the model and the Icarus reset test | 8 s (no corners) | 3 | 0.1 min |
| faults | the fine bank fault reruns bench model, the divider fault bench stopped, the unheld-jump fault bench logic, each at every corner | | | about 19 min (695 s of wall time) |
| total | | | | 137 min |

The run named here is the clean-clone CI of commit 1cd8a11 (`taskset -c 0,1 /usr/bin/time bash
.ci/run`, with ../shared beside the clone and an empty HOME): exit 0, SIGNOFF OPEN, 1 h 14 min of wall
time (4,446 s) and 137 minutes of CPU (8,042 s user and 187 s system), against the plan's 80 minutes
and 140 CPU-minutes. Each bench's time is the wall time of its run in the sign-off logs, for benches
that run one ngspice deck at a time, and the lock bench's own CPU count. The model bench runs three
decks at once, so its wall time includes waits for a slot; its CPU was about 380 to 420 s a corner
when run alone at tt and ss. The faults' CPU is the rest of the total. Nothing else ran on the machine
during this CI. The CI of 2db77bf before it (1 h 09 min) failed on the divider fault, whose stopped
bench ran past its 3-minute time-out at ss (doc/failures.rst).

Since that CI, bench model reads one stage at 43 codes in one train (349 to 407 s of CPU a corner in
its `signoff sim` runs), and the model fault is a mux16 leaf-order slip aimed at `lock_time_typical`,
a copy of the lock time row at tt alone, so that it reruns bench model once (doc/failures.rst). No
CI has run since these changes.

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
| `make lock CORNER=tt FREF=600M` | the closed loop at one corner: one stage at the band ends gives a first lock code, the line alone on the core's netlist without the logic is read around it and gives the lock code, the whole core on transistors with the logic in d_cosim runs from TRACK two codes below that to a declared lock and two held updates, a settling run of the logic around a behavioural core fitted to the block figures gives the frozen code, ten open-loop cycles on transistors give the frozen error, and the loop model, built from the same block figures, runs from the same start; it prints a line as each phase starts and ends with a summary |
| `make model CORNER=tt` | the loop model's parameters measured at the corner, then its cases, lock and relock sweeps and the bring-up run, update by update |
| `make bringup CORNER=tt` | the C bring-up code compiled with g++ against the loop model and run at the corner |
| `make test` | unit tests, lint, the register-generation check, the logic benches, the Icarus reset test on a copy of the logic with its planted reset bug, then `signoff run` on every configuration in `signoff/`, then the pending list |

The whole loop on transistors from a preload activation to the freeze is `make lock-full`. With the
vernier search taking eight readings a bit it runs about 52 updates, and at tt it took 8,865 s of CPU
(locked, frozen at code 49 with three vernier units, 2.93 ps of open-loop error, doc/lock_runs.rst),
so it is not part of CI.

Other targets: `make lock-behav` (the same deck with a behavioural core, for debugging the logic and
the bridges), `make stage`, `make stage-table-full`, `make stage-margins`, `make sampler-sweep`,
`make periph-bench`, `make stopped`, `make jump`, `make logic-bench`, `make logic-bench-model`,
`make regs-bench`, `make logic-reset`, `make logic-reset-fault`, `make rdl`, `make landing-check` (the band landings in the logic, the
model and the bench against `python3 sizing/landing.py`, which writes them from sizing/tables).

## Documents

- doc/registers.rst: register map, the activation sequence and the bring-up code
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: each block's shortest bench at the crossings of the ranges
- doc/lock_runs.rst, doc/stage_sweeps.rst, doc/peripheral_sweeps.rst: the runs and sweeps kept outside
  CI, with their CPU time and results
