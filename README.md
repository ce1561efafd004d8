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
| drover_ctrl | rtl/ | sequencer, APB3 register block (generated from rtl/drover.rdl) and clock-domain crossings |
| loop model | model/ | event-driven C++ loop simulator around the Verilated drover_ctrl |
| bring-up | sw/bringup.c | reset, preload, activate, lock, freeze and open loop over the generated header |

## Results

Every figure below comes from the schematic (no layout is drawn yet) or from the loop model with
parameters measured on the schematic, and names the run that made it. The sign-off run (`make test`,
which runs `signoff run signoff/drover.toml`) repeats every bench at tt, ss and ff and leaves its table in
`build/signoff/drover/spec/table.md`. Rows that it does not meet are listed in `signoff/pending` with
their figures.

RESULTS_TABLES

## CI budget

CI runs `make test` on a clean clone. The sign-off runs one simulation a core, and runs each fault as a
nested run of its row at every corner after every other check, so on two cores its wall time is about
half the CPU of the benches plus the longest fault. Each bench's `minutes` in `signoff/drover.toml` is
about twice its measured time on one core.

BUDGET_TABLE

The sweeps that left CI are make targets whose runs are recorded in `doc/stage_sweeps.rst`,
`doc/peripheral_sweeps.rst` and `doc/lock_runs.rst`: the whole line table at every code
(`make stage-table-full`), the switch margins over every walk step (`make stage-margins`), the sampler
sweep (`make sampler-sweep`), the 20 us stopped-reference runs at 110 °C (`make stopped`), the held jump
sweep (`make jump`) and the whole loop on transistors (`make lock-full`).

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
| `make lock CORNER=tt FREF=600M` | the closed loop at one corner: one stage at the band ends picks the lock code, the whole core on transistors with the logic in d_cosim runs from TRACK two codes below it to a declared lock and two held updates, a settling run of the logic around a behavioural core fitted to the line read on the core gives the frozen code, ten open-loop cycles on transistors give the frozen error, and the loop model runs from the same start; it prints a line as each phase starts and ends with a summary |
| `make model CORNER=tt` | the loop model's parameters measured at the corner, then its cases, lock and relock sweeps and the bring-up run, update by update |
| `make bringup CORNER=tt` | the C bring-up code compiled with g++ against the loop model and run at the corner |
| `make test` | unit tests, lint, the register-generation check, the logic benches, then `signoff run` on every configuration in `signoff/`, then the pending list |

The whole loop on transistors from a preload activation to the freeze is `make lock-full`. With the
vernier search taking eight readings a bit it needs about 50 updates, hours of CPU a corner, and is
not part of CI (doc/lock_runs.rst).

Other targets: `make lock-behav` (the same deck with a behavioural core, for debugging the logic and
the bridges), `make stage`, `make stage-table-full`, `make stage-margins`, `make sampler-sweep`,
`make periph-bench`, `make stopped`, `make jump`, `make logic-bench`, `make logic-bench-model`,
`make regs-bench`, `make logic-reset`, `make rdl`.

## Documents

- doc/registers.rst: register map, the activation sequence and the bring-up code
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/lock_runs.rst, doc/stage_sweeps.rst, doc/peripheral_sweeps.rst: the runs and sweeps kept outside
  CI, with their CPU time and results
