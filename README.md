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

Delay stage, second cut (`bench/stage.py --jobs 2`, schematic; tt and ff by hand before mux16 gained
its empty-select defaults, ss from `signoff sim signoff/drover.toml stage --corner ss` with them):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| line at the minimum code | at most 1.50 ns | 0.923 ns | 1.256 ns | 0.712 ns |
| line at the maximum code | at least 3.67 ns | 6.273 ns | 8.774 ns | 4.915 ns |
| band overlap | at least 4 codes | 7.17 | 4.29 | 7.90 |
| largest coarse cell | under 200 ps | 101.6 ps | 146 ps | 80.2 ps |
| old select gate before the old tap's edge (DR16) | positive | 126 ps | 107 ps (-74 ps before the faster codecap) | 237 ps |
| new select gate after the new tap's edge (DR16) | positive | 358 ps | 483 ps | 279 ps |
| fine node edge, fine 31 with the vernier (DR15) | under 200 ps | 334 ps | 544 ps on full edges, and stage 3's node turns back 6 times short of full swing (the full-edge measure applied by hand to that run's waveform, which the old measure read as 10.5 ns) | 279 ps |
| ph360 edges at fine 31, 600 MHz, 40 % duty (DR15) | 5 of 5 | 5 | 4 | 5 |
| down-step margin at 40 % duty (DR9) | | 199 ps | -33 ps | 260 ps |
| fine node minimum after fine 0 to 31 (DR10) | | 1.621 V | 1.54 V | 1.702 V |
| mean cell, line LSB, vernier step | | 80.3, 17.37, 5.43 ps | 113.9, 22.24, 6.87 ps | 62.6, 14.34, 4.44 ps |
| worst residual of the interpolated table | | 4.97 ps | 11.7 ps | 10.5 ps |

Closed loop (the lock bench, `signoff sim signoff/drover.toml lock --corner …` at 600 MHz, schematic,
with the mux16 empty-select defaults; the settling run is the logic in d_cosim around a behavioural core
fitted to the corner's stage table, the closed loop and the open-loop check are all transistors with the
logic in d_cosim):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code of the measured table; preload | 64; 68 | 15; 11 | 105; 101 |
| settling run's frozen code, vernier bits | 50, 0011 (after LOST, see below) | 15, 0000 | 105, 0000 |
| transistor closed loop, code per update | 68, 67, 66, 65, 64, 65, 64 | 11 to 15, 16, 15, 16 | 101 to 107, 106, 107 |
| `locked` | 0 | 1 | 1 |
| open-loop 0° to 360° error at the settled code | 15.48 ps (code 50) | 7.89 ps | 19.68 ps |
| core power, closed / open loop (logic not included) | 4.95 / 5.47 mW | 5.07 / 4.99 mW | 5.82 / 5.76 mW |
| model against transistors, code trajectory / edge error | 80.2 % / 290.6 % | 0 % / 15.6 % | 0 % / 0.09 % |
| table residual on the core | 13.05 ps (at code 50) | 20.85 ps | -5.31 ps |
| CPU time of the bench | 6,296 s | 6,618 s | 7,066 s |

At tt the lock code fell on the first code of band 2. The settling run read late there, crossed down
to band 1 with the logic's fixed 5-code skip into an overlap of about 13.6 codes (code 59 is 170 ps
long), went LOST, searched again and froze at code 50. The transistor closed loop reversed at 64 and
65 and stayed in band 2, so the check at the settled code and the model, whose table was moved by the
residual read at code 50, describe another band; lock_typical and lock_corners are unmet at tt and
listed in `signoff/pending` (doc/failures.rst).

Loop model (`python3 bench/model.py` at each corner, model with parameters from schematic runs in the
same bench run, 13 frequencies from 300 to 600 MHz and 8 write phases):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold lock, worst from the ACTIVATE write | at most 255 cycles | 184 | 160 | 208 |
| relock from a preload within 2 codes | at most 160 cycles | 88 | 88 | 104 |
| 50 MHz reference ends in FAIL | 1 | 1 | 1 | 1 |
| failed bring-up steps | 0 | 0 | 0 | 0 |
| model cases missed (listed) | | 3 | 1 | 2 |

Peripheral blocks (`bench/div8_gate.py`, `bench/stopped.py`, `bench/jump.py` by hand, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| gated sampler edges per update | 1 | 1 | 1 |
| sample window setup / hold at the gate, ps | 646 / 936 | 586 / 970 | 689 / 917 |
| load window setup / hold at codecap, ps | 518 / 1066 | 419 / 1140 | 584 / 1022 |
| cycles for div8 to recover from any state | 5 | 5 | 5 |
| inbuf, div8 and codecap power at 600 MHz, uW | 285 | 263 | 320 |
| edges during a 20 us stop, high and low, at 110 C | | 0 | 0 |
| stopped power of the whole core at 110 C, uW | | 6.05 | 106.6 |
| lgate delay, ps | 26 to 28 | 37.5 | 20.5 |
| jump from code 0 to 480 and back: runts / missing edges | 0 / 0 | 14 / 42 | 0 / 0 |

The ss jump misses come from the line at code 480, where a 40 % duty pulse at 450 and 600 MHz shrinks
by about 170 ps a stage. The gate itself makes no runt.

Logic (`make logic-bench`, `make logic-bench-model`, `make regs-bench`, `make logic-reset`): the logic
bench around the loop model passes its 35 cases on fixed tt-like and ss-like parameter sets, with cold
lock in 131 to 162 reference cycles and relock in 81 to 82. The SystemVerilog bench around a behavioural
line passes every case except the four DR3 drift cases, listed as misses (see doc/failures.rst). The
register bench passes its twelve groups, and the Icarus reset test finds no unknown output.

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
| `make lock CORNER=tt FREF=600M` | the closed loop at one corner: the stage table measured now, a settling run of the logic (d_cosim and Verilator) around a behavioural core fitted to it, then on transistors with the logic in d_cosim a closed loop from four codes off to the second reversal beside an open-loop check at the settled code, and the loop model from the same preload; it prints a line as each phase starts and ends with a summary |
| `make model CORNER=tt` | the loop model's parameters measured at the corner, then its cases, lock and relock sweeps and the bring-up run, update by update |
| `make bringup CORNER=tt` | the C bring-up code compiled with g++ against the loop model and run at the corner |
| `make test` | unit tests, lint, the register-generation check, the logic benches, then `signoff run` on every configuration in `signoff/`, then the pending list |

The whole loop on transistors from a preload to the freeze is `make lock-full`. With the vernier search
taking eight readings a bit it needs about 60 updates, over two hours of CPU a corner, and is not part
of CI.

Other targets: `make lock-behav` (the same deck with a behavioural core, for debugging the logic and
the bridges), `make stage`, `make periph-bench`, `make stopped`, `make jump`, `make logic-bench`,
`make logic-bench-model`, `make regs-bench`, `make logic-reset`, `make rdl`.

## Documents

- doc/registers.rst: register map, the activation sequence and the bring-up code
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
