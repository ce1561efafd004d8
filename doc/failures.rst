Design failures
===============

Each failure met while building the design, with its cause and its fix.

Delay stage
-----------

**The first stage was too slow at the minimum code.** A binary four-level mux, the fine driver and a
two-inverter output buffer gave O = 415 ps at tt. Fix: decoded 4:1 pass-gate levels with restoring
inverters, and the fine capacitors on the driver's own output (O about 261 ps at tt).

**Nfet switches left the fine capacitors out of the falling edge.** The switched plate only reached
VDD - Vth, so the fine span was 117 ps on the rising edge and 2 ps on the falling one. Fix:
transmission-gate switches and paired n and p MOS capacitors.

**Code 16 was faster than code 15.** Smaller switches on the 8 and 16 units made their capacitance
count for less. Fix: one unit switch for each unit capacitor.

**The sweep's operating point fell back to gmin stepping at long codes**, which the bench runner treats
as a failure. Fix: nodesets for the high-input state.

**The down-step margin was -200 ps at tt.** A C2MOS register clocked from the stage output had a
279 ps clock-to-output, and its switch time included the fine span. Fix: the register is clocked from
an inverted copy of the mux output through a pass-gate latch with clocked feedback. The margin is still
negative at every corner and stays listed.

**A long-channel keeper overpowered the latch's pass gate** (L = 1 um) or slowed its node (L = 2 um).
Fix: clocked feedback in its place.

**An instance name used twice** stopped ngspice with 'device already exists'. Fix: renamed.

**A larger register clock inverter pushed the ss minimum line to 1.493 ns**, against 1.50 ns. Fix: the
inverter went back to 0.42/1.26 um.

**The measurement pulse shrank at long codes.** At ss the cell falls 19 ps slower than it rises, so a
1.2 ns pulse came out at 599 ps at code 479. A p/n ratio of 2.25 evened the edges, but it raised the
largest cell to 170 ps and cut the ss overlap to 2.8 codes. Fix: p/n 3 again, and a 2 ns measurement
pulse.

Detector and clock gate
-----------------------

**The detector's two inputs were 19 to 27 ps apart.** gclk drives four sampler clocks and its wire, but
the matched 360-degree path (dgate into pd's d input) drove one input, so gclk came out later than d360
by 21.8, 26.7 and 18.9 ps at tt, ss and ff, all of it in the frozen 0-to-360 error. Fix: four sampler
clock inputs and the same wire estimate on d360.

**The first sampler's offset was +114 ps at tt.** With a 1.5 um input pair and no buffer on d, db at
0.9 V discharges its side slowly, so a late d still wins for about 100 ps. A wider pair brought it to
+45 ps. Fix: a two-inverter buffer on d, whose delay cancels the latch's aperture delay, and a 3 um pair
(-4, +15 and -16 ps at tt, ss and ff).

**vmid sagged at every evaluation.** With 6 um pairs and 0.2 pF on vmid, kickback pulled vmid from
0.88 V to 0.77 to 0.83 V. Fix: 1.8 pF of MIM capacitance to each supply.

**The lock check failed under signoff with 'unknown subckt vref'.** The mid-supply divider was a second
subcircuit in saff.spice, and signoff's netlist of a listed cell carries that cell and what the file
includes, not its neighbours. Fix: vref has its own file, which core includes.

**A width under the kit's minimum** (0.33 um) gave ngspice's 'could not find a valid modelname'. Fix:
0.42 um is the least width.

Logic co-simulation
-------------------

**The first lock check failed on a recovered operating point.** The bench runner treated ngspice's
'Warning: Dynamic gmin stepping failed', which true gmin stepping then recovers, as a failed run, so
the tt check of the sign-off run stopped with no figures. Fix: a warning line is no failure. Errors,
failed measures, a singular matrix and a step too small still are.

**Open: at ff the core's line is longer than the stage table.** The transistor check at the settled
code 101 (three vernier units) read 'too long' even two codes below it and gave a 47 ps 0-to-360
error, where the table put the line 12 ps under the period. The cause is not found yet. The stage
bench loads the line with plain capacitors for the samplers, div8 and codecap, and the core with the
blocks themselves, which is the first difference to look at.

**The whole transistor loop does not fit in CI.** The closed loop holds about 1,900 devices and costs
about 120 ms of CPU a time point (3.8 Newton iterations of 31 ms), so at tt it reached 265 ns of the
510 ns it needs in 73 minutes. ngspice's default front end also spent 56 s expanding the kit's device
subcircuits in every run. Fix: every run sets ``ngbehavior=hsa``, which expands them about six times
faster with the same waveforms, the run stops three updates after the freeze, and CI uses the
specification's two-run form, with the whole deck kept as ``make lock-full``.

**The logic ignored the loop clock in the behavioural deck.** With the logic and the behavioural core in
one 33-bit input vector, the sequencer never left IDLE. The ngspice shim for d_cosim sets and reads port
bits with ``int`` shifts, so bit 32 and above are lost. Fix: no d_cosim vector is wider than 31 bits, and
the bench's CLOSED and AVG128 settings became build parameters of the co-simulation wrapper.

**Two Verilated libraries crashed ngspice.** A deck with one d_cosim instance for the logic and another for
the behavioural core ended in a segmentation fault, because both libraries carry the same class and
runtime names. Fix: the behavioural deck builds one library that holds both, joined only through the
deck's bridges.

Sequencer
---------

**At ss, a 50 MHz reference never set FAIL.** The 12.4 ns line reads 'too short' above the 10 ns low
time, so the walk and fine search ended in TRACK, where the harmonic check set LOST and restarted the
walk, without end. Fix: a wrong harmonic pattern after a cold walk sets FAIL, because a second walk
would find the same code.

Register block
--------------

**FROZEN was readable before the final AVERAGE.** FROZEN crossed into the APB clock through a plain
two-flop synchroniser and arrived before the snapshot that carries the final average, so software could
read a stale AVERAGE. Fix: STATUS.FROZEN reads 1 only when the current snapshot was taken while frozen
under the current command.

**Icarus cannot read the generated register block** (unpacked structs, ``automatic`` inside
``always_comb``). Fix: the Icarus route converts the design with Yosys ``read_slang`` and
``write_verilog`` first.
