# drover-phase

drover-phase is a quadrature clock generator for SKY130 at 1.8 V. It is an all-digital delay-locked
loop that takes a 300 to 600 MHz core clock and delivers 0°, 90°, 180° and 270° edges that follow the
period, so dynamic datapath stages keep their timing at every operating point. Four identical delay
stages are locked to one reference period by a sense-amplifier bang-bang detector and a 9-bit code
that synthesisable logic computes at one eighth of the reference. After lock the code is averaged,
refined to a quarter step with a per-stage vernier and frozen, and the line runs open loop. The IP
ships with an APB3 register block and its C header.

## Block diagram

```
ref_in -> inbuf -+-> stage 1 -+-> stage 2 -+-> stage 3 -+-> stage 4 -+
 (50 ohm,        |      ^     |      ^     |      ^     |      ^     |
  100 ps edges)  |      +-----+------+-----+------+-----+------+     |
                 |      each stage register passes code and vernier  |
                 |      on, right after its own output edge          |
                 |            |            |            |            |
                 +-> pbuf0    pbuf90       pbuf180      pbuf270      pbuf360
                 |     | ph0    | ph90       | ph180      | ph270      |
                 |   cgate      h90 saff     dummy saff   h270 saff    dgate -> pd saff
                 |     +-- gated 0-degree clock of the four samplers --+
                 +-> div8 --> clk_loop, load window, sample window
                 +-> codecap <-- code and vernier from the logic, loaded in S4

  clk_loop, pd_late, h90, h270 --> drover_ctrl --> code, vernier, pd_en
  pclk, APB3 <--> drover_ctrl registers; lock and fail pins
```

| Block | File | Function |
|---|---|---|
| inbuf | spice/inbuf.spice | input buffer from the 50 ohm source to the line, div8, codecap and pbuf0 |
| stage | spice/stage.spice | 16 inverter-pair cells (dcell), a 4-bit Gray-ordered transmission-gate mux (mux16), five binary-weighted switched MOS capacitors plus the vernier unit (fine) and 13 static register bits (stagereg) |
| pbuf | spice/pbuf.spice | phase buffers, each driving 40 fF and one sampler input |
| saff | spice/saff.spice | StrongARM latch with a NAND set-reset latch; pd on 360°, h90 and h270 for the harmonic check |
| cgate | spice/cgate.spice | latch-based clock gate of the samplers, and the matched dgate in the 360° path |
| div8 | spice/div8.spice | self-correcting Johnson counter of TSPC flip-flops with retimed load and sample windows |
| codecap | spice/codecap.spice | static code register loaded from the logic in the load window |
| line, core | spice/line.spice, spice/core.spice | the four stages with their phase buffers, and the whole analog core |
| drover_ctrl | rtl/ | sequencer, APB3 register block (generated from rtl/drover.rdl) and clock-domain crossings |

## Results

Figures come from the schematic (no layout is drawn yet) and name the run that made them. The
sign-off run (`make test`, which runs `signoff run signoff/drover.toml`) repeats the stage and lock
benches at tt, ss and ff and leaves its table in `build/signoff/drover/spec/table.md`; rows that it does
not meet are listed in `signoff/pending` with their figures.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| line at the minimum code | at most 1.50 ns | 1.045 ns | 1.451 ns | 0.771 ns | `bench/stage.py` by hand, per corner | schematic |
| line at the maximum code | at least 3.67 ns | 6.34 ns | 8.64 ns | 5.00 ns | `bench/stage.py` by hand | schematic |
| band overlap | at least 4 codes | 7.13 | 5.54 | 8.41 | `bench/stage.py` by hand | schematic |
| largest coarse cell | under 200 ps | 108.4 ps | 146.5 ps | 86.0 ps | `bench/stage.py` by hand | schematic |
| line LSB | | 17.1 ps | 21.7 ps | 14.5 ps | `bench/stage.py` by hand | schematic |
| vernier step | | 5.84 ps | 7.59 ps | 4.77 ps | `bench/stage.py` by hand | schematic |
| down-step switch margin at 40 % duty (DR9) | positive | -170 ps | about -340 ps, from a near-final netlist | -25 ps | `bench/stage.py` by hand | schematic |
| fine node minimum after fine 0 to 31 (DR10) | clean high | 1.67 V | not run on the final netlist | 1.86 V | `bench/stage.py` by hand | schematic |
| lock at 600 MHz, two-run form | locked | see the sign-off run | see the sign-off run | see the sign-off run | `make lock CORNER=tt FREF=600M` | settling run: logic in d_cosim around a behavioural core fitted to the corner's stage table; check run: schematic transistors |
| lock in the behavioural deck, tt, 600 MHz | locked | locked, frozen error 0.4 ps | | | `make lock-behav` | behavioural core, logic in d_cosim |

The ss/ff delay ratio of a cell (DR1) is 1.78 in the delay table (`make sizing`) and 1.72 for the mean
cell in the line.

Peripheral blocks (`make periph-all`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| gated sampler edges per update | 1 | 1 | 1 |
| sample window setup / hold at the gate, ps | 771 / 870 | 755 / 879 | 781 / 864 |
| load window setup / hold at codecap, ps | 641 / 1000 | 585 / 1048 | 676 / 968 |
| cycles for div8 to recover from any state | 5 | 5 | 5 |
| sampler offset, ps | -4.0 | +14.7 | -16.4 |
| sampler clock to output, ps | 225 | 306 | 170 |
| inbuf, div8 and codecap power at 600 MHz, uW | 301 | | |

Logic (`make logic-bench`, RTL around a behavioural line): every case passes, with cold lock in 12 to 25
updates from code 0 and 26 to 39 from coarse 15, and a preload within two codes locking in 5 to 7
updates. The register bench (`make regs-bench`) passes its nine groups.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at the corners of the specification and holds every figure to the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are
all listed in `signoff/pending`, and is not signed off.

The benches also use ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys and the sky130A PDK under
`$PDK_ROOT`, and Python packages pinned in `requirements.txt` (PeakRDL for the register block, NumPy for
the measurements).

## Commands

Both commands do their own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make lock CORNER=tt FREF=600M` | the closed loop at one corner in the specification's two-run form: the stage table measured on transistors, a settling run of the logic (d_cosim and Verilator) around a behavioural core fitted to that table, then 51 reference cycles on transistors alone at the settled code and two codes either side |
| `make test` | unit tests, lint, the register-generation check, the logic benches, then `signoff run` on every configuration in `signoff/`, then the pending list |

The whole loop on transistors in one run is `make lock-full`. At tt it simulated 265 ns of the
roughly 510 ns it needs in 73 minutes of CPU (with other runs sharing the machine), so it takes over two
hours a corner and is not part of CI.

Other targets: `make lock-behav` (the same deck with a behavioural core, for debugging the logic and
the bridges), `make stage`, `make periph-bench`, `make logic-bench`, `make regs-bench`, `make rdl`.

## Documents

- doc/registers.rst: register map and the activation sequence
- doc/design_review.rst: the review findings, their fixes and the tests that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
