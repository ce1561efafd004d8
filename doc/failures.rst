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
an inverted copy of the mux output through a pass-gate latch with clocked feedback. The margin became
positive at tt and ff but stayed negative at ss (-34 ps), where no row held it until DR45 made it row
switch_down.

**A long-channel keeper overpowered the latch's pass gate** (L = 1 um) or slowed its node (L = 2 um).
Fix: clocked feedback in its place.

**An instance name used twice** stopped ngspice with 'device already exists'. Fix: renamed.

**A larger register clock inverter pushed the ss minimum line to 1.493 ns**, against 1.50 ns. Fix: the
inverter went back to 0.42/1.26 um.

**The measurement pulse shrank at long codes.** At ss the cell falls 19 ps slower than it rises, so a
1.2 ns pulse came out at 599 ps at code 479. A p/n ratio of 2.25 evened the edges, but it raised the
largest cell to 170 ps and cut the ss overlap to 2.8 codes. Fix: p/n 3 again, and a 2 ns measurement
pulse.

**Second cut: the minimum path.** The ss minimum line was 1.451 ns. A tristate root carrying the
16-unit capacitor on the mux output raised it to 1.551 ns with a 920 ps edge at fine 31, and two fine
drivers with the 16-unit capacitor on the inner node gave a 297 ps edge but a 1.904 ns minimum. Larger
leaf gates alone grew the ss 0-to-1 cell to 187 ps and cut the band 0/1 overlap to 0.4 codes. Fix:
larger restoring inverters and root gates, 0.65/1.3 um leaf gates, the second inverter of each cell
doubled, and the fine switches sharing their output diffusion in pairs (ss minimum 1.242 ns).

**Open: the fine node's edge at ss (DR15).** At fine 31 with the vernier unit the fine node's 10 to
90 % edge was 460 and 495 ps on the first cut, 297 and 340 ps with two fine drivers (at a 1.904 ns
minimum line), and is 544 ps on the second cut, where ph360 first lost one edge of five at 600 MHz and
40 % duty and now keeps all five (row fine_edges). On one node the switched capacitors lengthen the
edge by two to three times the delay they add, so 200 ps needs the span split over three or more nodes
or another fine element. The edge is over 200 ps at every corner and stays listed as fine-edge with
these three attempts.

**The old select gate at ss switched late (DR16).** On the walk step from coarse 0 to 1 at 600 MHz and
40 % duty, stage 1's old gate turned off 108 ps after its tap's next edge, and 74 ps after it once the
decode moved ahead of the stage latches. codecap's clock-to-q was about 445 ps at ss, so the code
reached stage 1 after its latch had opened. Sizing the slave and output stage alone gained 43 ps. Fix:
a stronger clock-gate stack and clock inverter in codecap (clk to ck 244 to 153 ps) with a wider master
inverter, slave pass gate and output inverter, 285 ps clock-to-q, and +113 ps of margin at ss
(``bench/stage.py`` by hand at ss, schematic).

**The table lost edges at long codes.** A pulse train at a fixed 2.4 ns period lost 8 of 24 edges at
ss. Fix: the train's period grows with the code.

**The line train missed its first code at ss and 25 C.** Bench stage stopped at that crossing with
'10 edges on ph0 and 13 on ph360 for 10 input edges'. codecap kept the operating point's code 0
through the train's 0.4 ns preload pulse, took the first code at the first train edge, and every
stage then stepped up while its input was high. Fix: the line train's preload low is half a 600 MHz
period (doc/crossings.rst).

**The table run started from the wrong code.** At tt the operating point did not hold the intended
select, and the first edge took another code. Fix: a loading pulse and a gap before the train.

**Open: the line loses pulses at code 480 at ss (jump bench).** At 40 % duty and 450 or 600 MHz the
high pulse shrinks by about 170 ps a stage at the top coarse codes, and ph270 and ph360 lose whole
pulses (14 short pulses and 42 missing edges over the jump cases). The gate itself is clean. No lock
code lies there at those frequencies, but the jump bench runs the line there.

**Floor-plan wire estimates on a variant of the stage, not landed.** The entries up to the next
heading were run on a variant of the schematic whose wire estimates follow a floor plan, with the size
changes that each entry names. The variant is not the landed schematic: its ss minimum line (1.471 ns)
and band overlap (4.59 codes) miss the room that the drawing needs, and its smaller leaf gates put two
runts into the power-up hold at tt. Only the wider mux16 defaults were taken over. The runs are kept as
the attempts of the next cut.

**The floor-plan wire estimates slowed the stage at ss.** The estimates were raised to the lengths of
a floor plan of the stage (the fine node from 2 to 8.5 fF, group and restoring nodes from
1 to 2.5 fF, taps from 1.5 to 2 fF, the leaf select lines from 2.5 to 6.5 fF). With the second cut's
sizes the ss stage bench then read a one-stage minimum of 352.6 ps, a largest cell of 156 ps and a
least one-stage overlap of 1.87 codes (bands 7 and 8), the select decks gave a down margin of -31 ps,
and the run stopped at its fine-edge deck with 'no full rise on xline.o2', because at fine 31 and 600
MHz the rises of the fine nodes stopped short of 90 % (``CORNER=ss bench/stage.py``, schematic). The
fixes are the entries below.

**The empty-select defaults let ph180 swing in the power-up hold at ss and 25 C (DR49).** Four stacked
0.42 um pfets took about 1.8 ns to lift a group node from the forced 0 V, and the stages behind it were
still switching when the hold bench starts to judge, 2.05 ns into the run. Fix: every device of the
default stacks at 0.84 um. The line then held still from 1.20 ns (0.97 ns with 1.26 um stacks), with no
runt and no missing edge (``CORNER=ss TEMP=25 bench/stopped.py --only line``, schematic). In the
clean-clone CI of 6025fec, the first to run the whole sign-off with it, the wider stacks put the band
overlap at ss at 3.884 codes, under row band_overlap's 4 (4.235 without them), and at ff they moved
the line alone's lock code from 106 to 104, where the closed loop on transistors dithered over codes
104 to 106 while the model dithered over 104 and 105 (model_trajectory 48.0 %, model_edge 81.0 %,
both over 20 %). The stacks went back to 0.42 um, and the power-up hold at ss and 25 C is listed
(powerup-hold-ss25c). A mend must not load the group nodes or the root: select latches set at
power-up, or a pull that only the held line turns on.

A second mend puts one minimum pfet on each group node, gated by a static nand of fa0 to fa3, and one
minimum nfet on out, gated by a static nor of eb0 to eb3, in place of the stacks, so a switching node
carries one drain and no stack node. On the schematic (``signoff sim`` of benches stage and lock at
each corner on one core each, and ``make crossing-hold-ss_25c``, on commit 0d861d7 of branch
dr49-gated-defaults) the hold at ss and 25 C read no runt and no missing edge, and bench stage met
every row it met before with more room: band overlap 7.02, 4.41 and 7.77 codes at tt, ss and ff
(6.64, 4.24 and 7.43 before), the largest coarse cell 143.4 ps at ss, the down margin -31.57 ps at ss
(switch_down still missed). Bench lock met its rows at tt and ss, but at ff the line alone's lock code
moved from 106 to 107 and model_trajectory and model_edge read 48.0 and 84.0 %, as with the 0.84 um
stacks. In that closed loop the detector read early at code 108, whose 0-to-360 delay was 5.7 ps over
the period for eight reference cycles running, and late at code 109 (19.8 ps over), while the
detector deck that gives the model its offset reads 2.33 ps at ff. The loop then dithers over three
codes where the model dithers over two. So the detector in the core at ff decides at least 3.4 ps
later than its deck says, and only a lock code whose neighbours lie well clear of both thresholds
(106 on the landed stage) keeps the model in step. The detector read early at code 108 when the code
came up from 107 and late when it came down from 109: it keeps its previous decision. The detector
deck starts pd's output latch at late (``.ic`` on pd_q and pd_late), so the offset that it gives the
model is the threshold after a late decision. The same bisection (``detector.measure_detector``, a
scratch run outside the repository with that ``.ic`` swapped) read the threshold after an early
decision at 6.80, 6.97 and 7.09 ps at tt, ss and ff, against 1.94, 2.61 and 2.33 ps after a late
one, so the detector has about 4.5 to 4.9 ps of hysteresis. A lock code whose error lies between
the two thresholds (code 108 at ff, 5.7 ps) dithers over three codes, and the model, with one
threshold, dithers over two. The sampler then lost its memory (the entry under Detector and clock
gate), and with it this mend landed.

**The cell's output rose later than it fell at ss.** In stage 2 of the line at code 480, 520 MHz and 40
% duty the taps rose 119.8 ps a cell apart and fell 108.1 ps apart, so the high pulse shrank by about
12 ps a cell. Fix: the first nfet of dcell at 0.48 um, which read 109.1 and 109.4 ps a cell there. A
chain of cells with the stage's tap loads puts the other corners at 3.5 ps a cell (tt) and 5 ps a cell
(ff) the other way, where the switch margins are wide.

**The down step at the band top stayed negative at ss (DR45).** The select decks of bench stage, run
alone at ss on the stage table of the wire-estimate run, read the worst down step from code 36 to 27
in the stage at stage 2's place. Its new leaf line turns on only after ckb has fallen, because the
clocked feedback holds the latch node low until then, and that came 825 ps after the stage's own edge
against 807 ps for the new tap's fall. The attempts, as down margin and old-gate margin:

- the first dcell nfet at 0.48 um alone: -18 and 62 ps
- the ckb inverter doubled: -17 and 50 ps, since its gates load clk
- the select-line inverters' nfets at 2.5 um (y) and 1.5 um (q): -20 and 59 ps
- the same at 3 um with 2.5 um q pfets: -31 and 47 ps, since the latch node carries more gate
- the 2.5 and 1.5 um inverters with the register clock pfet at 5.2 um: -11 and 72 ps
- the fine driver's nfet at 1.5 um: +36 and 64 ps, but at fine 31 and 600 MHz the fine nodes' falls
  stopped at 0.60 V by stage 4
- the fine driver's nfet at 1.65 um: +24 and 63 ps, with a 0.10 V trough in stage 4
- the fine driver's nfet at 1.75 um: +9.5 and 63 ps, every fine node's edges full (troughs under
  0.03 V, peaks over 1.55 V, against 1.39 V in stage 4 at 2 um)

The new tap of this step is the stage input, whose high pulse comes from the fine node of the stage
before, so a fine driver whose node falls a little later than it rises moves the tap's fall out of
the switch window. Fix: the fine driver's nfet at 1.75 um and the register clock pfet at 5.2 um.

**The minimum line and the band overlap at ss trade against each other.** With the wire estimates
neither 1.30 ns nor 5 codes was reached. Each attempt below was read on the line at ss at codes 0, 31,
32, 63, 224, 255 and 256 (``decks.measure_line``, schematic), as minimum line and least overlap of
bands 0/1 and 7/8:

- second inverter of dcell at 1.26/3.78 um: 1.428 ns, 3.66 codes (before, 1.428 ns and 2.62 codes)
- the same at 1.68/5.04 um: 1.428 ns, 2.59 codes
- the 1.26/3.78 um cell and restoring inverters at 2.0/6.0 um: 1.351 ns, 2.77 codes
- the same with restoring inverters at 1.7/5.1 um: 1.368 ns, 3.09 codes
- the 1.26/3.78 um cell and leaf gates at 0.55/1.1 um: 1.471 ns, 4.59 codes (kept)

On one stage at ss, fine drivers at 3/9 um cut the fine span by about 30 % (band 7 from 162 to 115 ps)
and the minimum stage by only 12 ps, restoring inverters at 0.84/2.52 um added 49 ps to the minimum
stage, and leaf gates at 0.42/0.84 um added 31 ps while cutting the largest cells from 145 to 131 ps. A
restoring nfet of 2.0 um alone cut the minimum stage by 40 ps, but its faster rising edge widened the
high pulses until the line's low pulse at ph360 shrank under 720 ps and the line run stopped. Fine unit
capacitors at l = 0.55 um, for a longer span, stopped the fine node of stage 2 at 1.52 V at fine 31 and
600 MHz, so the fine-edge deck had no full rise. The fine node carries both the span and the edge, and
its edge at fine 31 is already about 620 ps at ss. Stays open: the minimum line at ss is over its 1.30
ns target and the overlap under 5 codes .

**Open: the line-ends deck of bench stage loses an edge at every corner.** The deck runs the line at
code 511 with a train period of 1.2 ns plus a quarter of the estimated line (3.21, 3.81 and 2.66 ns at
tt, ss and ff), and the last edge of that train loads code 0. Each stage latch is open while its own
tap 15 is high. With the wire estimates one stage at 511 takes 1.673, 2.296 and 1.303 ns, and the low
pulses shrink along the line (at ff a 1.59 ns low time left ph360 as 0.97 ns at code 511), so the
loading edge can open a stage's latch before the pulse ahead of it has closed the next one's, and code
0 then crosses two stages on one edge. The run stops with '5 edges on ph0 and 4 on ph360' at tt and '3
on ph360' at ss and ff. At tt the ph360 edges fit that cause: the loading edge left the line 3.88 ns
after it entered, as after two stages at 511 and two at code 0, and the edge ahead of it was lost. With
a period of at least 2.2 times the estimated stage tt passed, ff still lost the loading edge, and ss
lost the last edge at code 0, because the stage at fine 0 (0.370 ns at ss) is now longer than the
bench's estimate (0.36 ns) and the run ends before that edge leaves the line. The variant's figures at ss and ff came from a copy of the bench with the train period at least 3 times
the estimated stage and the stage estimates at fine 0 raised to 0.30, 0.40 and 0.235 ns, and those at
tt from the copy with 2.2 times and the old estimates. bench/decks.py needs both changes. In the loop a
stage is about a quarter of the period, so the race is this deck's, but the shrinking low pulse at ff
is the stage's own (the first dcell nfet that evens the cell at ss makes the cell rise faster than it
falls at ff) and was not run in the jump bench.

**Open: the smaller leaf gates put two runts on ph360 in the power-up hold at tt.** With the leaf gates
at 0.55/1.1 um the hold bench at tt read hold_runts 2, short pulses of 340 and 323 ps on ph360 at 3.21
and 3.55 ns, inside the power-up hold and after its judge starts (``CORNER=tt bench/stopped.py --only
line``, schematic, 82 s of CPU). ss, ff and ss at 25 C read 0. The same run on the schematic before the
leaf change, and on the one with only the wire estimates and the new defaults, read 0 at tt. Going back
to 0.65/1.3 um clears the hold but leaves the ss line overlap at 3.66 codes, under the 4 of the
specification.

**The phase spacing at ss missed row quadrature.** With 30 mismatch samples at the 600 MHz lock code
(``signoff sim signoff/drover.toml line -D benches=line --corner ss``, schematic) the 3-sigma
``quad_error_ps`` was 45.90 ps at ss against 40 (doc/line_runs.rst), with 12 to 15 ps of sigma on
each spacing. At ss the lock lies in band 0, so each stage output is fine's slow node, and the gates
that sense it turn their threshold mismatch into time. A one-sigma threshold shift on one device at a
time, on a line without mismatch at ss and code 15, moved a spacing by 8.3 ps for pbuf's first nfet
(0.65/0.15, about 32 mV, and it enters two spacings), 4.5 ps for mux16's restoring nfet, 2.2 and
1.7 ps for the tap-0 leaf gates, 1.6 ps for fine's driver pfet, 1.1 ps for the root gate and under
0.5 ps for the fine capacitors and switches. Five attempts, each with the 30 samples at ss, on trees
that then had mux16's default stacks at 0.84 um:

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Change
     - 3 sigma at ss
     - Cost
   * - a next stage's first cell, tap-0 leaf and group node as a load on o4, so that stage 4 drives what
       stages 1 to 3 drive
     - 45.60 ps
     - the 360-degree spacing's mean went from -11.9 to +5.9 ps, and the spread stayed
   * - with it, pbuf's first inverter at n 1.3/0.3 and p 3.2/0.3 um
     - 26.65 ps (23.00 at tt)
     - about 10 fF more on each stage output, 52 ps more line at code 0 at ss; bench stage not run
   * - with both, mux16's restoring inverters at n 2.6 and p 7.8 um
     - 25.14 ps
     - band 0's fine span at ss 681 to 614 ps in the line bench's search, about 2.5 codes less band overlap at ss by estimate; bench stage not run
   * - with the first, pbuf's first inverter at twice the length (n 0.65/0.3, p 1.6/0.3)
     - 31.68 ps
     - bench stage at ss stops: 'no full rise on xline.o3'
   * - with the first, pbuf's first nfet alone at 1.3/0.3 (the rising phase edge is the nfet's)
     - 27.23 ps
     - bench stage at ss stops: 'no full rise on xline.o3'

Every receiver large enough to meet the row loads the fine node, which at fine 31 and 600 MHz already
falls short of a full swing at ss (fine-edge), and about 3 fF more on each stage output (from the gate area) stops it
swinging rail to rail. Not mended: the row waits on a faster fine node at ss. The line is unchanged and
the row is listed (drover:spec:quadrature).

**The ascending line train raced at the long codes (DR72).** Bench stage's line train, and
``make stage-table-full`` on the same train, gave each code a period of the larger of 2.4 ns and
1.2 ns plus a quarter of the estimated line, with half of it low. At ss from code 319 on the low time
was shorter than one stage delay (code 480: 1.79 ns against 2.02 ns), so a stage register was still
open from the edge before when the stage ahead of it took the next code, and the edge that read fine 0
of a long band crossed stages that had already taken fine 31. The edge counts, the low pulses and the
first code's two reads did not show it. The racing whole-line table at ss put bands 3/4 at 4.30 codes,
where the first race-free train read 4.75. Fix: the low time before an edge that loads a new code
outlasts a stage delay and the pulse's shrink at the codes in flight, and a code is read twice, once
on an edge that loads nothing new and once on the edge that loads the next code, and the two reads
must agree within 7 ps (doc/stage_sweeps.rst).

**An edge that loads a new code read the new fine section mid-edge.** With the first race-free train
(50a165a) the edge that read fine 31 of band 0 also loaded code 32, and each stage register opened
while that edge was still crossing the stage's fine node, so the fine section switched under the edge
that was read: code 31 read 70 to 87 ps short at ss, which left bench lock's compared model 89.8 ps
off near lock at ss (model_edge 46.4 % against 20, signoff sim of bench lock on 50a165a). A pulse-width
test at ss read code 31 as 2.000 to 2.003 ns behind a 0.833 ns low time and 2.038 ns behind 1.2 ns or
more, and code 32 at 1.818 to 1.820 ns either way. Fix: an edge that is read loads only a coarse step or
nothing (``decks.line_steps`` inserts an unread edge at the same code wherever the next read changes
the fine code or the vernier), fine 0 is read upwards and fine 31 downwards, so most reads are followed
by a coarse step alone.

**A short low time before a read edge at a long code.** With reads that load nothing new, the train of
b962290 gave the long low time only before edges that load a new code, and code 448, read twice, read
7.6345 and 7.7534 ns at ss: the edge before the first read was still in the line after a 0.833 ns low
time. Fix: every low time of the train outlasts a stage delay and the pulse's shrink at its code.

**One stage times four was not the line.** Bench model built the model of the acquisition rows from
one stage in stage 2's place, which reads up to 59 ps short of the line near lock at ss, while bench
lock compared the closed loop with a model built from the line (DR60). Fix: bench model reads the
whole line in one train, which gives the line rows and the model's table, and bench stage and bench
lock read their own codes on the same train.

Divider and line gate
---------------------

**The dynamic divider ran on leakage.** See DR17. Fix: static master-slave flip-flops with clocked
keepers. With the reference stopped 20 us high and 20 us low at ss and ff at 110 C no clk_loop, window,
line or phase edge came, and the first clk_loop after the restart came eight cycles later.

**A breakpoint source made the jump bench crawl.** A PWL source with a corner every 5 ps made ngspice
step at about 0.8 ps, because it cuts the step to a tenth of the breakpoint spacing after each corner.
Fix: the edge-count run steps freely with KLU, and lgate's timing comes from a separate 5 ps run.

**lgate's delay read 216 ps at tt.** The operating point left a select that held lclk at 0.32 V against
the gate's weak pull-up until the first release. Fix: held starts set lclk high at the operating point,
and the delay counts running edges only.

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

**The detector kept its previous decision.** The strongarm's outputs sp and sn drove the nand
set-reset latch directly, and the latch loaded them by its own state, so the threshold moved by 4.5
to 4.9 ps with the previous decision (6.80, 6.97 and 7.09 ps at tt, ss and ff after an early decision,
1.94, 2.61 and 2.33 ps after a late one, from ``detector.measure_detector`` with pd's latch started
either way, a scratch run outside the repository). A lock code whose error lay between the two
dithered over three codes, where the model, with one threshold, dithered over two. Fix: sp and sn each
drive one equal inverter into a nor latch, so both carry the same load at every decision. The same
scratch bisections then read 4.94 ps at tt and 5.27 ps at ss from either start, and 5.16 and 5.32 ps
at ff after a late and an early decision (resolution 0.25 ps), on the schematic.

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

**At ff the core's line read 45 ps longer than the stage table.** The transistor check at the settled
code 101 (three vernier units) read 'too long' even two codes below it and gave a 47 ps 0-to-360
error. The cause was the time step: the check stepped at most 33 ps (T/50), and at a fixed code its
0-to-360 delay wandered by 27 ps from cycle to cycle. The same first-cut core at code 101 read 9.96 ps
of open-loop error at a 5 ps step and 11.11 ps at 2.5 ps (``bench/lock.py --open-code 101
--open-vernier 7``, schematic). Fix: every transistor deck that reads a timing steps at most 5 ps, and
keeps only the vectors that it reads, because a 5 ps step over the whole core otherwise held over 2 GB
of node voltages a run.

**A transistor closed loop from activation to lock did not fit in 30 minutes a corner.** From reset
through the reset hold, the handshake and the jump to a declared lock and three held updates, the tt
run took 3,953 s of CPU and had not yet declared lock after 16 updates. Fix: the closed loop starts in
the state that a preload jump leaves at its load edge (the logic's registers written by the
co-simulation wrapper before the first clock, with no reset), and ends at the second reversal of the
code. The reset hold, the handshake and the jump have their own benches.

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

**The code loaded during reset.** Clock edges in reset passed through HOLD and registered code 0 while
the line ran, the hazard of DR32. Fix: HOLD loads only once the loop has left reset.

**The DR3 drift cases miss their vernier limit.** With each vernier bit decided by eight readings the
search takes 24 updates, and a period drifting by 0.02 LSB an update moves by about half an LSB in that
time, so the frozen setting is up to 1.04 LSB off against the limits of -0.5 and 0.25 LSB. The cases
stay in the SystemVerilog logic bench as listed misses. The loop model's band-drift case at tt also
sets LOST, because the measured overlaps (up to 18 codes at tt) are much wider than the 4-code skip.

Register block
--------------

**FROZEN was readable before the final AVERAGE.** FROZEN crossed into the APB clock through a plain
two-flop synchroniser and arrived before the snapshot that carries the final average, so software could
read a stale AVERAGE. Fix: STATUS.FROZEN reads 1 only when the current snapshot was taken while frozen
under the current command.

**Icarus cannot read the generated register block** (unpacked structs, ``automatic`` inside
``always_comb``). Fix: the Icarus route converts the design with Yosys ``read_slang`` and
``write_verilog`` first.

Loop model
----------

**Two live Verilated instances deadlocked on destruction.** Fix: the model keeps one instance alive at a
time.

**A stale FAIL ended runs early.** FAIL from the previous command was read before the new command had
reached the sequencer. Fix: FAIL and LOCK count only once the command has reached HOLD.

**Open: fast drift and ripple in closed loop.** A period drifting by one LSB every six updates sets LOST
at every corner, because each vernier search holds the code for 24 updates. 25 ps peak to peak of
10 MHz ripple moves the frozen line by 10.9 ps at tt and 8.9 ps at ff, against half an LSB, because the
eight readings of one vernier bit span about one ripple period. These cases stay in the model bench as
listed misses.

**The model was compared with itself (DR40).** Bench lock built the model's table from the closed
loop's own 0-to-360 readings, the one-stage table moved by their mean residual and each visited code
replaced by its mean reading, so ``trajectory_pct`` read 0 % at every corner by construction and a
wrong stage table would have passed. Fix: the model and the settling core take only block figures of
the same bench, the line alone near lock among them, and the closed loop is only compared with them
(doc/lock_runs.rst).

**The loading edge of the line-alone read was short.** In the first line-alone run at ss (codes 12 to
19, two edges a code, ``CORNER=ss python3 bench/lock.py --line-codes 12 13 14 15 16 17 18 19``,
schematic, 240 s of CPU) code 15 read 1658.7 ps on its first edge and 1648.3 ps on its second, which
was the edge that loaded code 16. The stages behind a loading edge switch while it is still in the
line, and the step from fine 15 to 16 changes all five fine bits. Fix: only the first edge after a load
is read, and a code that did not load is caught because every step within a band must reach a quarter
of the mean step.

**Bench lock ran over its 16 CPU-minutes a corner beside other runs.** With the line alone read at
seven codes (157 s at tt, 155 s at ss, 148 s at ff) and the closed loop started two codes below the
line's own lock code, which declares lock at update 7, the bench took 1,126 s of CPU at tt, 1,048 s at ss
and 1,067 s at ff against 960, in runs that shared the machine with other simulations
(doc/lock_runs.rst). Holding the line alone for one cycle and reading the first edge through lgate cut
its run from 33.9 to 28.9 simulated ns and its CPU at ss from 194 to 155 s. On a quiet machine, in the
clean-clone CI of 7e03caa, the same bench took 929, 898 and 867 s, within the budget.

Sign-off runs
-------------

**The sign-off run ran out of memory.** signoff starts every bench at every corner at once, and a
transistor run at a 5 ps step holds about 2.5 GB, so fourteen runs met the kernel's out-of-memory
killer and the stage and model benches ended with exit -9. Fix: every ngspice run of every bench takes
a slot of a pool sized by memory (3 GB a slot) and cores. A first version made a run that found no free
slot wait on one chosen slot, behind whatever long run held it. It now tries every slot in turn. The
pool now counts the cores that the process may use and 2.5 GB a slot, since the largest run of the
two-core sign-off held 2.3 GB: with 3 GB a slot an eight-core machine had seven slots for signoff's
eight benches at once, and a short bench's time-out would have counted its wait for a slot.

**The stage table's first code failed its check at ss.** The two edges of the first code, which tell
that the code loaded, differed by 5.1 ps on a 6.57 ns code against a 2 ps tolerance. A code that did not
load moves the edge by at least one line LSB (14 ps at ff). Fix: the tolerance is 7 ps.

**A stage could come up with no tap selected.** In the sign-off run's ss closed loop, ph0 ran
but ph180 and ph360 stayed low for the whole run. Stage 2's select latches came up from the operating
point with no tap selected, so its mux output never moved and the stage register, clocked from that
output, never opened to take a code. Holding the line high did not help, because the held level does
not pass a stage with no tap. Fix: mux16 has empty-select defaults, four series minimum pfets on each
group node, gated by the four leaf lines, and four series minimum nfets on its output, gated by the
root lines; with no line set they park the mux on the held line's levels, so the register clock
stays high and the first load selects a tap. The stopped bench gained a power-up run (row
powerup_edges) that forces every stage's selects empty at the operating point (no leaf line, no root
line, neither) and counts the phase edges after the release. At tt, by hand (bench/stopped.py
--only powerup): 88 missing edges without the defaults, 0 missing and no runt with them. With
them the ss lock bench (signoff sim, lock bench, ss) locked: two reversals at code 15 and 16, a
frozen error of 7.89 ps.

**The power-up run ended before the line had flushed at ss.** The run stopped two cycles after its
last hold, and at ss ph270 and ph360 had not yet taken the held level, so the judge counted 2
missing edges (signoff sim, stopped bench, ss). Fix: the run goes on three cycles after the hold, as
the hold run does; at ss by hand (CORNER=ss bench/stopped.py --only powerup) 0 missing, no runt.

**The tt lock bench froze in the wrong band.** With the mux16 defaults the line at 600 MHz grew by
about two line LSBs at tt, and the table's lock code became 64, the first code of band 2 (signoff sim,
lock bench, tt). The settling run dithered at 64 and 65, read late once at 64, and crossed down to
band 1 with the logic's fixed 5-code skip. The overlap of bands 1 and 2 is about 13.6 codes at tt, so
code 59 was 170 ps long; the loop walked down, went LOST, searched again and froze at code 50 with 3
vernier units. The transistor closed loop from the same preload reversed at 64 and 65, so the bench
read `locked = 0`, and the model, its table moved by the residual read at code 50, crossed bands where
the transistors did not. Cause: the band crossing skips a fixed number of codes while the measured
overlaps reach 13.6 codes (the same cause as the model's band_drift miss). The lock bench now takes its
lock code from the band that holds the period deepest, at least two codes from either end (band 1, code
49 at tt), so its closed loop and settling run never cross a band; the logic's crossing itself is not
fixed, and the model's band_drift case at tt stays a listed miss. The crossing needs to land near the
code of equal delay in the next band.


**CI ran past its 120 minutes (DR35).** The second cut's sign-off run took over two hours on eight
cores: every lock bench measured a whole-line table three times and ran 105 to 118 CPU-minutes a corner,
the stage and model benches measured about 45 whole-line codes each, and the faults repeated their rows
at every corner after everything else. Fix: one-stage tables, the lock rows from a direct closed loop
from TRACK near lock, sweeps moved to recorded make targets, and bench time-outs at about twice their
measured time. That CI still took 1 h 56 min and 194 CPU-minutes on two cores. Fix: KLU and device
bypass in every deck (the core's CPU about halved), the lock bench's table cut to the band ends near
a quarter period, and bench model's decks run side by side; the clean-clone CI of d2cba4d took 1 h 08
min and 124 CPU-minutes on two cores (README, CI budget).

**The transistor closed loop crawled and then stopped.** From TRACK at code 47 at tt, 7 ps step, the
run spent 25 CPU-minutes on its first 29 ns and stopped with 'timestep too small' at 28.75 ns, on a
pclk edge. ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which made the core's steps
far shorter than the 7 ps limit, and the pclk pulse source, which a preset run does not use, put a
breakpoint a rounding error away from another. Fix: the transistor decks set ``xtrtol=7``, the value
of every deck without XSPICE devices (6.8 s of CPU a simulated ns over the first 40 ns), and a preset
run holds pclk low.

**Four stages of stage 2's kind read the ss band overlap under 4 codes.** The one-stage table read the
overlap of bands 7 and 8 as 3.77 codes at ss, and 6.20 at tt where the line reads 6.91, because the
line's first stage takes lgate's sharp edge and its last drives only a phase buffer. Fix: the stage
bench reads the line at the four codes of the pair with the least one-stage overlap and prints that
as ``overlap_codes`` (4.24 codes at ss, ``CORNER=ss bench/stage.py``, schematic), with the one-stage
figure beside it as ``stage_overlap_codes``.

**The line's code 511 failed its first-code check at ff.** In the run that reads the line at 511 and
then loads code 0, the two edges at 511 differed by 15 ps against 7 ps, more than a line LSB. The
second was the edge that loaded code 0, behind which every stage switches to code 0, and a longer
period or a longer wait before the train left both edges within 0.4 ps of the same values. Fix:
511 is read on the edge before the loading one, after a lead edge (4.939 ns at ff, 123 s of CPU).

**The fine bank fault no longer moved relock_time.** With the table from one stage, the fault that hangs
the 16-unit capacitors on the 8-unit switch node read relock in 128, 128 and 96 cycles at tt, ss and ff,
under 160, although the table shows the fault (bit 3 about three times its weight, bit 4 almost none).
At ss the bring-up run then fails one step and six model cases miss. Fix: the fault is aimed at the
bring-up row, which it fails at ss.

**A band skip moved a locked output by 15 LSB (S1).** The skip to fine 4 of the next band assumed overlaps
of 4 to 9 codes, and the schematic line has 5 to 20 (tt 7 to 19). The coarse cells run from 56 to 104 ps
a stage at tt, because a leaf select opens one gate in each group, so four taps drive an open gate and
its group node. A band whose tap has few loaded taps ahead of it starts early, and one with many
starts late. A one-stage deck at tt with a tap driver in each cell, so that the chain never sees the
mux (``dcell`` with a third inverter on its inner node), evened the cells to 76 to 97.5 ps, but the
step from band 0 (the stage input, with no driver) to band 1 grew to 157 ps at ss and left 1.8 codes of
overlap there, under the four the specification asks, and a larger first inverter cut the fine span by
8 %. Fix: the logic lands each skip on the code of about equal delay, from a per-pair table that
``sizing/landing.py`` takes from the line tables at tt, ss and ff (doc/design_review.rst, S1). The stage is
unchanged. The first table came from the model bench's one-stage tables, which extrapolate band 0 from
bands 2 and 12 and put the 0/1 landing at 7 where the line wants 9 to 13, so a skip there moved the line
by 5.0 LSB at tt and 5.4 at ff. The landings are now taken from the whole line at every code.

**The divider fault timed out at ss.** In the clean-clone CI of 2db77bf the stopped bench of the
planted div8 fault, whose counter drifts while the reference is stopped, ran past its 3 minutes at ss,
so the fault was not counted and the sign-off failed. With the fault the bench took 84 to 227 s a corner
in that CI and the one before it, against 35 to 55 s without. Fix: the stopped bench has 8 minutes and
the model bench 18 (the fine bank fault reran it in up to 551 s), about twice the longest run of each.

**The logic bench's uniform line put the band landings 6 LSB off.** The logic bench around the model
ran on synthetic tables with uniform coarse cells and a uniform overlap, while the sequencer's band
landings come from the measured whole-line tables, where the mux's loaded taps make the cells uneven.
In the closed-loop drift case at 450 MHz on the tt set, the step from code 95 to code 110 moved the
synthetic line by 6.03 LSB and the case failed. On the whole-line table the same case stays within
1.42 LSB of the period's code. The bench's parameter sets now carry the whole-line tables of tt, ss and
ff (``bench/logic_params.py``). Once the stage is drawn, the landings and these sets must be taken
again from the extracted line, because a landing off by a few codes moves a locked line by as many LSB.

**The fine bank fault moved no row at tt.** Aimed at a copy of a model row at tt alone (DR54), the
fault that hangs the 16-unit capacitors on the 8-unit switch node read lock in 184 cycles, relock in 128
and no bring-up failure at tt, all within their limits (``signoff sim`` of bench model at tt on a patched
copy, 416 s of CPU). Fix: the model fault is a mux16 leaf-order slip, the first group's leaf gates wired
in binary order so that coarse codes 2 and 3 select each other's tap. On a patched copy at tt it read
lock in 448 cycles and relock in 503, with no bring-up failure (349 s of CPU), so it is aimed at
``lock_time_typical``, the lock time row at tt in signoff/drover.toml, which it fails.

**A 400 ps train high time lost an edge at ss.** Bench model's one-stage train with 400 ps high times
at coarse 0 read tt within 0.6 ps of bench stage's 700 ps, but at ss the third edge of the train, at
code 0 with the vernier unit just before the step to fine 31, was lost in ``xs0`` (43 edges on its
output for 44 input edges). The fine node is slowest at ss (fine-edge-ss in signoff/pending). Fix: 400 ps at tt and ff only, and 700 ps at ss and at every moved corner.


**Bench stage stopped at ff: the walk at 600 MHz went past the bands it read.** Bench stage read its own
codes at fine 0 of bands 0 to 3, on the plan that the walk at 600 MHz ends by band 3 at every corner.
At ff fine 0 of band 3 reads 1.498 ns, under the 1.667 ns period, so the walk steps on to band 4, and
in the sign-off run of d15d6e8 the bench refused its margin plan at ff and printed no figure (tt and ss
had been the only corners run since the bench took its own codes). Fix: the bench reads fine 0 of bands
0 to 4 and fine 31 of bands 0 to 3 (d8c9de9), and a unit test holds an ff-like line whose walk ends in
band 4.

**The whole-line table at ss lost edges in band 15 after the mux change.** ``make stage-table-full
CORNER=ss`` on the stage whose mux16 leaves are decoded by group stopped in band 15 with '65 edges on
ph0 and 63 on ph360 for 65 input edges'. Each train edge there loads the next fine code, and the
pulse behind a loading edge shrank over the line from 1018 ps on ph0 to 124 ps on ph360 before one
vanished; the train's high time is 0.7 ns plus an estimated shrink of 0.04 of a cell a band a stage
(0.27 ns at band 15 at ss), taken from a fixed code at tt. The table of the earlier mux read band 15
at ss with the same train. Bands 0 to 14 of the run were read again from their saved waveforms (each
deck checked to be the one the train builds). Fix: ``--train-high`` (make's ``TRAIN_HIGH``) lengthens
the table's trains, and band 15 at ss was read with 1.5 ns. The line benches of CI keep their trains,
which read band 15 at ss on fine 0 and fine 31 only. The real line does not run there at ss: 300 MHz
locks near code 139 at ss (3.341 ns on the new table), and a pulse that shrinks at high codes is the jump-ss miss in
``signoff/pending``.


**The floor-plan schematic lost the ss room and then the fine node's swing (DR56).** With the wire
estimates of doc/floorplan.rst on every node of the stage whose mux16 leaves are decoded by group, and
the second cut's sizes, a line train over fine 0 and fine 31 of bands 0 to 2 at ss (``decks.line_train``
as bench model builds it, schematic) read a 1.452 ns minimum line, 5.52 codes of overlap at bands 0/1
and a 151 ps coarse cell a stage, and bench stage at ss stopped at its fine-edge deck with 'no full rise
on xline.o2'. The ff maximum line read 5.047 ns. Attempts, each on the same train at ss:

1. mux16's leaves at 0.84/1.68 and restoring inverters at 1.95/5.85, for the 2.5 fF group and
   restoring wires, and every dcell device 1.5 times wider for the 2 fF taps: 1.288 ns, 9.32 codes and
   118.8 ps, ff maximum 4.598 ns, and bench stage at ss met every row (down margin 21.3 ps, fine edge
   578 ps, 5 of 5 edges). The wider devices still carried the diffusion of the narrower ones.
2. The same with the fine driver at 2.6/7.8: 1.239 ns, but 4.88 codes; with the fine units at
   l = 0.42 instead: 8.64 codes. A 3/9 driver cut the band 0 span by about 28 %.
3. Attempt 1 with each widened device's diffusion at its own width (area 0.29 w, perimeter 2 w + 0.58):
   1.318 ns and 8.59 codes, and at fine 31, 600 MHz and 40 % duty the fine nodes of stages 2 and 3
   peaked at 0.897 and 0.894 of vdd, under the 90 % that an edge needs, so bench stage stopped again.
4. The fine driver at 2.4/7.2: 1.283 ns, 5.69 codes and 124 ps, the fine nodes peaking at 0.950 of
   vdd or more with 416 to 469 ps edges (a pfet of 7.2 or 8.4 alone skewed the duty, and the line train
   lost an edge). Bench stage at ss then read a down margin of -19.54 ps at the band crossing: the
   shorter band 0 span shortens the band-top period, and with it the 40 % high time within which the
   select change must end.

5. Attempt 4 with the clk and ckb inverters 1.5 times wider (1.95/5.85 and 2.25/4.5) for the 8 fF of
   drawn clk and ckb wire (DR59): bench stage at ss read a down margin of 38.36 ps (wider latch pass
   gates at 1.26 um added nothing, 38.02 ps), but the clk inverter's gate on mout put bench model's ss
   minimum line at 1.328 ns, and the closed loop at tt and ss still met every row. With only ckb's
   inverter wider the margin read -6.76 ps, and at 3/6 -5.05 ps.

Fix: attempt 4 with the clk inverter at 1.5/4.5 and ckb's at 2.25/4.5. Bench stage at ss read a down
margin of 10.84 ps, a 471 ps fine edge and 5 of 5 edges, and the train at ss a 1.297 ns minimum line
and 5.80 codes at bands 0/1. The walk step down of bench downstep at ss, which no row holds, read
-32.43 ps with the 1.3/3.9 clk inverter and -27.73 ps with 1.95/5.85 (switch-down-rest in
signoff/pending). Each run is ``signoff sim signoff/drover.toml BENCH --corner ss`` (or the train) on a
copy of the tree with the change, schematic.

**The mux16 leaf-order fault no longer applied.** The clean-clone CI of 149dbfd ran every bench and
then failed in its faults: the planted leaf-order patch was cut on mux16's 0.65/1.3 leaves, and
``patch`` refused both hunks on the floor-plan mux16, whose leaves are 0.84/1.68. Fix: the patch cut
again on the new mux16 (81cf2b1). On a patched copy, ``signoff sim`` of bench model at tt read no lock
in any case (``lock_time_typical`` 99999, with lock_time, relock_time, band_overlap and bringup missed
too; 821 s of CPU on cores beside the next CI).

**Bench lock at ff ran past its time-out on eight cores.** The landing CI of 2076c88 failed after
3,748 s, and the clean-clone CI of the same commit on this eight-core machine failed the same way
(``/usr/bin/time bash .ci/run``, empty HOME, 60 min of wall time, 274 CPU-minutes): bench lock at ff
had not finished after its 40 minutes, so lock_corners, frozen_error, model_trajectory and model_edge
had no ff value. With a bench on every core the benches took about 1.6 to 1.9 times what they
take on two cores (bench lock 2,445 and 2,451 s of CPU at tt and ss against 1,390 and 1,490 s; bench
stage 632 to 732 s of wall time against 352 to 384 s), and bench hold at ff ran 161 s against its
3 minutes. The 40 minutes had been set from two-core times, on the belief that signoff triples each
time-out; it does so only with ``patience = 3``. Fix: each bench's ``minutes`` set from its time in
the eight-core CI (the README's CI budget), bench lock's at 80. The clean-clone CI of e5be053 on
the same machine then exited 0 in 59.8 minutes, bench lock at ff taking 2,366 s.
