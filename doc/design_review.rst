Design review
=============

The architecture was reviewed before design work began, by working concrete cases through it at the
worst corner. Each finding below carries its failing case, its severity, the fix that the design now
carries and the test or run that covers it. A test marked *later* is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With tap 0 after the first cell, the minimum-code stage is O + c. Meeting the ss line minimum
       (1.50 ns) leaves the ff maximum near 2.9 ns, and meeting the ff maximum puts the ss minimum at
       2.0 ns, above one period at 600 MHz, where the cold walk locks at 2T.
     - serious
     - Tap 0 is the stage input and cell 16 is a dummy load. O is budgeted by component, and the cell
       delay is chosen from both rows at the measured ss/ff delay ratio.
     - Stage bench rows line_min, line_max, band_overlap and coarse_cell at tt, ss and ff; the ratio
       is printed as ``cell_ps`` at each corner.
   * - DR2
     - A bang-bang code alternates n, n+1, so every average is n + 0.5 and rounding leaves up to one
       line LSB (26 to 30 ps at ss). With detector offset and path mismatch the frozen error reaches
       45 to 50 ps.
     - serious
     - Each stage carries a vernier unit load. After AVERAGE a 3-bit search over quarter codes sets
       it.
     - Row frozen_error on the lock bench; logic-bench cases with the period 0.1, 0.5 and 0.9 LSB
       above a code, and the model's vernier_fractions case at every corner (0.1, 0.5 and 0.9 of the
       step above the cold lock code).
   * - DR3
     - Counting up from fine 31 to fine 0 of the next band shortens the line by the overlap, so a slow
       drift across a band edge gives 8 to 12 updates in one direction, LOST fires and an average
       that straddles the edge lands 4 LSB off.
     - serious
     - A step across a band skips the 4-code overlap, the one-direction count restarts there, and
       AVERAGE restarts when the coarse code changes.
     - Logic-bench case ramping the period across a band edge in closed loop, and the model's
       band_drift case at every corner (DR42, DR52).
   * - DR4
     - A code jump of several taps (preload after reset, a software relock from 600 to 300 MHz, the
       return to coarse 0) switches to a tap that has not risen or has already fallen, and every phase
       output gets a runt of 130 to 250 ps.
     - serious
     - The coarse code moves by at most one Gray step per update in every state, ramps included.
     - Logic-bench assertion on every code change; the lock bench counts full edges and runts on
       every phase output through the ramp to the preload.
   * - DR5
     - A window decoded in S7 reaches the gate after the edge that starts S7, so the samplers fire on
       S0, where the logic reads pd_late on the same edge.
     - serious
     - Each window is decoded one state early and retimed on the falling reference edge. pd_late
       settles one period before clk_loop.
     - div8 and gate bench (``make periph-all``: one gated edge per update on S7, with the window
       margins) at tt, ss and ff, run as a make target outside CI for its length; the settling
       margin of pd_late (``pd_settle_margin_ps``) in every lock run in CI.
   * - DR6
     - Locked at 300 MHz in closed loop, a step to 600 MHz leaves the line at exactly 2T, which the
       periodic detector holds, and ph90 sits at 180 degrees.
     - serious
     - Samplers on ph90 and ph270 at the 0-degree edge (0 and 1 at a true lock). Any other pattern
       sets LOST. The model's detector is the sampled reference.
     - Logic-bench cases stepping 300 to 600 MHz and back in closed loop, and the model's
       step_300_600 and step_600_300 cases at every corner.
   * - DR7
     - ACTIVATE and PRELOAD_EN on separate synchronisers can arrive one loop cycle apart and start a
       cold walk in place of a relock. A short ACTIVATE pulse is missed at low reference rates.
     - serious
     - Activation is a command on a toggle handshake. CTRL and PRELOAD are sampled on one edge, STATUS
       shows the acknowledgement, and LOCK and FROZEN clear on the command.
     - Register bench with writes at random phases against clk_loop, and row bringup (the bring-up
       code against the model at every corner).
   * - DR8
     - The closed loop holds about 1700 devices and needs 400 to 600 points a cycle, so a corner takes
       15 to 35 minutes.
     - moderate
     - The lock run is timed at one corner first. Faults aim at the stage and sampler benches.
     - The CPU time printed by the lock bench at each corner (``cpu_s``). The whole transistor deck
       (``make lock-full``) reached 265 ns of about 510 ns in 73 minutes of CPU at tt, at about
       1,900 devices and 120 ms a time point. CI runs the closed loop directly from TRACK near lock
       (DR37), 17 to 20 CPU-minutes a corner at a 7 ps step, and ``make lock-full`` took 8,865 s of
       CPU at tt with ``xtrtol=7`` (doc/lock_runs.rst).
   * - DR9
     - The fine capacitors load mostly one side, so at ss near 435 MHz with 40 % input duty the taps
       of stage 4 stay high for 450 to 520 ps against a switch time near 514 ps.
     - moderate
     - The stage bench reports both switch margins at 40 % duty and the top fine codes.
     - Stage bench figures ``old_gate_margin_ps`` and ``new_gate_margin_ps`` (DR16) and
       ``down_margin_ps`` at every corner, and since DR45 row switch_down on the last.
   * - DR10
     - An off capacitor drifts to 0 V, and switching the 16-unit capacitor onto a high node pulls the
       node near 0.6 V.
     - moderate
     - The inner node of an off capacitor is held at the level that the node has when the code
       changes.
     - Stage-bench case switching fine 0 to 31 after a long off time (``fine_node_min_v``).
   * - DR11
     - At ss, locked at 600 MHz near code 0, a step to 300 MHz in closed loop counts down to code 0
       within eight updates, so FAIL comes before LOST.
     - moderate
     - The harmonic check reads the T/2 case in one update, so LOST comes first.
     - Logic-bench case with an ss-like table, and the model's step_600_300_lost_first case at every
       corner.
   * - DR12
     - The power budget used a gate capacitance five times too high.
     - moderate
     - The budget uses about 2 fF per um of gate width, and the delay tables settle it.
     - Rows power_closed and power_open, both pending (the logic's power is not yet simulated with
       the transistors, so only the core's part is printed).

Second revision
---------------

The first loop was read at every corner after it locked at tt, and the revised architecture was reviewed twice more. These findings changed the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The lock check stepped 33 ps (T/50). At ff and a fixed code its 0 to 360 degree delay wandered by 27 ps from cycle to cycle and read 47 ps long, so lock_corners and frozen_error failed. The stage bench loaded the line with plain capacitors and took its code from ideal sources.
     - serious
     - Every transistor deck that reads a timing steps at most 7 ps over the measured cycles (5 ps for the open-loop error and the fine edge, 6 ps for bench stage's code trains, 7 ps for the closed loop), or 10 ps in bench stage's select-margin decks, where the margins moved by at most 1.4 ps against 5 ps (doc/stage_sweeps.rst), and keeps only the vectors it reads. The stage bench loads the line with the real codecap, the next stage and the phase buffers.
     - Lock and stage benches at every corner. The first-cut core at ff, code 101 with three vernier units, read 9.96 ps of open-loop error at a 5 ps step and 11.11 ps at 2.5 ps (``make lock`` with ``--open-code``, schematic), against 47 ps at 33 ps. The second-cut core at ff, code 108, read 4.03 ps at 5 ps and 5.13 ps at
       2.5 ps. Halving the step moved the error by 1.10 ps. With the mux16 defaults, the core at ff
       and code 107 (``CORNER=ff bench/lock.py --open-code 107 --step-ps S``, schematic) read 9.00 ps at
       5 ps, 7.90 ps at 2.5 ps and 7.62 ps at 1.25 ps: halving the step from 2.5 to 1.25 ps moved the
       error by 0.28 ps, under 1 ps, and from 5 to 2.5 ps by 1.10 ps, so the benches' 5 ps step reads
       this error about 1.4 ps long.
   * - DR14
     - The ss minimum line was 1.451 ns on the schematic against 1.50 ns, with no room for the wire capacitance of a drawn stage.
     - serious
     - A faster path for the minimum code, a stronger fine driver and less fixed junction, paid for from the ff maximum.
     - Row line_min on the stage bench at every corner. The extracted stage *later* (pending
       stage-layout).
   * - DR15
     - At ss, fine 31 and 600 MHz with 46 % duty the fine node's edge took about 500 ps and ph360 lost whole pulses, which the SAR reads as a wrong detector decision.
     - serious
     - The fine node's 10 to 90 % edge stays under 200 ps at fine 31 with the vernier unit at ss.
     - Stage bench edge time (``fine_edge_ps``, pending fine-edge wherever it exceeds 200 ps) and row
       fine_edges, the full-swing edge count at fine 31, 600 MHz and 40 % duty at every corner.
   * - DR16
     - The first switch margin measured a shortened high pulse, not the hazard. On an up step at ss, 510 MHz and 40 % duty the old gate turned off 6 ps before the old tap fell.
     - serious
     - The select change falls in a window from one cell after the stage's own edge to one cell before the old tap's next edge.
     - Stage bench margins as gate timing against tap edges, for walk steps at fine 0 from 300 to 600 MHz and band crossings at the band-top period, at 40 and 60 % duty and every corner.
   * - DR17
     - At ss and 110 C with the reference stopped, the TSPC counter advanced on leakage, clk_loop toggled with no reference and the windows stuck high.
     - serious
     - Static storage in div8.
     - Stopped-reference bench (``bench/stopped.py``): 20 us stopped high and low at ss and ff at 110 C, no clk_loop or window edge during the stop, a full count after the restart, and the stopped power. The planted fault that leaves out the slave keeper ([[fault]] on row stopped_edges) gave one edge during the stop at ss by hand.
   * - DR18
     - At ss on the 2T code with 48 to 52 % duty, h90 and h270 read the true-lock pattern, because pulse widening grows along the line and the samplers see falling edges at 2T.
     - serious
     - Superseded in part by DR23: the 2T case is caught by hcheck at any duty.
     - Sampler bench at 2T, 40 to 60 % duty, every corner; logic-bench and model cases with a duty for each tap.
   * - DR19
     - One inverted detector reading froze a vernier setting 0.9 LSB long, and 10 MHz ripple moved the result by 1.25 LSB.
     - serious
     - Each vernier bit is decided by five or more of eight readings at its trial setting.
     - Logic bench (SystemVerilog and around the model): one inverted reading in each bit and ripple on the line. Model cases ``bad_reading`` and ``ripple``.
   * - DR20
     - From coarse 13 to 15 at 300 MHz the ramp down and walk up took 272 to 312 reference cycles against the 256 that the TSEK01 requirement specification, "An all digital DLL-based multi-phase clock generator", asks for in section 3 (lock time after closed-loop activation).
     - serious
     - Superseded by DR29. Row lock_time_reference holds lock_cycles to 255.
     - Model bench lock_cycles over every start code of the corner.
   * - DR21
     - A planted ramp fault gave 26 failed checks and a passing make target. The DR4 check counted changed Gray bits, so coarse 15 to 0 in one update passed.
     - moderate
     - The logic bench around the model is the sign-off bench ``logic`` printing ``failures``. The DR4 check uses the binary coarse distance.
     - The planted unheld-jump fault ([[fault]] on row logic_bench).
   * - DR22
     - A CTRL write right after ACTIVATE started a cold walk. AVERAGE paired a code with another setting's vernier. Clearing CLOSED never froze. dgate ran on in FROZEN.
     - moderate
     - The command is captured from the accepted ACTIVATE write in the pclk domain. AVERAGE is written as one setting. CLOSED reaches the loop through a synchroniser. pd_en enables dgate.
     - Register bench (back-to-back writes, PRELOAD after ACTIVATE, AVERAGE as one setting), logic-bench cases, the bring-up check that AVERAGE equals CODE, and row power_open.
   * - DR23
     - A fixed harmonic sampling instant cannot keep 100 ps from every edge at true lock and at 2T over 300 to 600 MHz. Locks from 300 to 400 MHz would read as wrong.
     - serious
     - The samplers at the gated 0 degree edge stay for true lock, T/2, 3T and 4T. hcheck divides ph90 and ph270 by two and samples them at the rising 0 and 180 degree edges, which tells 2T at any duty. A reading counts as true lock only when both agree.
     - Sampler bench (``bench/sampler.py``) at true lock from 300 to 600 MHz in 50 MHz steps, 2T, T/2, 3T and 4T, 40 to 60 % duty, every corner.
   * - DR24
     - An ACTIVATE while the code sat near coarse 15 after a failed walk started from 4.26 T at ss, where the samplers read the true-lock pattern at 4T.
     - serious
     - Superseded by DR29: every activation jumps to code 0 with the line held.
     - Model cases ``activate_failing_walk`` and ``activate_after_fail``, and the same logic-bench cases.
   * - DR25
     - At ff the 600 MHz lock code is below the 360 degree low time at 300 MHz, so the descent ran to coarse 0 and the walk climbed back: 272 cycles.
     - serious
     - Superseded by DR29.
     - Model bench lock_cycles from every lock code of the corner.
   * - DR26
     - The move to PRELOAD, one coarse step an update, took 25 updates after reset at ff and 300 MHz.
     - serious
     - Superseded by DR29: the preload is a held jump.
     - Model bench relock_cycles from reset and from each lock code.
   * - DR27
     - Loading each of 512 codes through codecap on the core costs over an hour a corner at the fine step.
     - moderate
     - The full table comes from one stage in the line with its real loads. The lock bench reads the line alone, on the core's netlist without the logic, at every code that its closed loop can visit near lock, and moves its one-stage table by the residual of those reads (DR35 keeps the core codes to those).
     - ``line_residual_ps`` printed by the lock bench at every corner.
   * - DR28
     - codecap had no reset, so a short reset moved the line to code 0 at the next load window, after the phase clocks were back on.
     - moderate
     - Superseded by DR32.
     - See DR32.
   * - DR29
     - The DR20 and DR24 to DR26 fixes left lock at 240 of 255 and relock at 152 of 160 cycles, and relied on readings taken while the code descended.
     - serious
     - lgate holds the line high while the code jumps to 0 on ACTIVATE or to PRELOAD with PRELOAD_EN, and releases it in a high half. Every other change stays one step an update.
     - Model bench lock_cycles and relock_cycles; the jump bench (``bench/jump.py``) from code 0 to 480 and back at 300, 450 and 600 MHz, 40 and 60 % duty, every corner.
   * - DR30
     - line_en left the logic at an uncontrolled point of the reference cycle, and at 556 MHz with 50 % duty the gate closed on a falling edge and made a low runt.
     - serious
     - lgate retimes line_en on the falling reference edge, so the gate changes only at the start of a high half. A jump takes two updates.
     - Jump bench edge counts and lgate timing margins at every corner.
   * - DR31
     - The held update has no sampler edge, so the release S0 acted on a stale 'too long' and the walk at ss and 600 MHz settled at 2T.
     - serious
     - The release S0 registers no code and ignores the samplers. The model keeps the samplers' values through a held update.
     - Logic-bench and model case ``too_long_latched`` at ss and 600 MHz.
   * - DR32
     - Clearing codecap and the stage registers at reset switched every stage to tap 0 while the line ran, leaving a 0.19 ns pulse on ph270.
     - moderate
     - presetn clears neither. The logic leaves reset holding the line, loads code 0 once the loop runs and releases the line one update later.
     - Logic-bench reset cases, the Icarus reset test (row logic_reset) and the phase-edge counts around resets in the stopped-reference bench.
   * - DR33
     - A binary-distance DR4 check fails every activation from above coarse 1, and loosening it drops DR4.
     - moderate
     - A change of more than one coarse step is accepted only in an update where the line is held from the S0 before the load to the S0 after it.
     - The jump check of the logic bench around the model, and the planted unheld-jump fault.
   * - DR34
     - The handshake and the held jump add about 24 cycles before TRACK, so a transistor run from activation to lock takes about 32 minutes at tt.
     - moderate
     - The transistor closed loop starts in TRACK from preset codes and logic state, which the specification allows, two codes below the lock code (DR37), and the jump has its own bench.
     - The lock bench's ``cpu_s`` at every corner.
   * - DR35
     - The second cut ran past CI's 120 minutes three times: a 5 ps step in every timing deck, a whole-line table of about 50 codes in three benches, lock runs of 105 to 118 CPU-minutes a corner, sweeps at every corner and faults that repeat their row at every corner after all else.
     - serious
     - A CPU budget for CI counted on two cores. One stage table a corner, only the codes near lock measured on the core, sweeps as recorded make targets with one short case each in CI, faults on short benches, and each bench's time-out at about twice its measured time. Every deck runs with KLU and device bypass, which read the core's 0-to-360 delay within 0.2 ps for under half the CPU (doc/lock_runs.rst).
     - The two-core CI run and the bench CPU table in the README.
   * - DR36
     - A 42-code whole-line table in bench model costs 15 to 18 CPU-minutes a corner, and the fault on a model row repeats it at every corner.
     - serious
     - Bench model measures one stage in the line, with its register, codecap and the next stage as load, at the codes that the model reads.
     - Bench model's CPU in the README's budget table.
   * - DR37
     - Bench lock did not fit, and the two-run form stood in where the direct closed loop fits in 30 minutes.
     - serious
     - The lock rows come from the closed loop on transistors from TRACK, two codes below the lock code of a one-stage table of the band ends near a quarter period, to a declared lock and two held updates at a 7 ps step. Ten open-loop cycles at the settling run's frozen code, at 5 ps, give the frozen error. The detector's runs for the loop model go beside the others.
     - Bench lock's CPU a corner and lock_corners at every corner.
   * - DR38
     - With four faults on two cores, the fault on a model row runs bench model three times in series, past its nested time-out.
     - serious
     - Bench model is kept to a few CPU-minutes a corner and runs the two halves of its stage table and the detector at once, so that under the fault each corner takes both cores; the two-core time counts half the CPU of the other checks plus the longest fault.
     - The two-core CI time in the README.
   * - DR39
     - The stage rows are figures of bench stage, and some benches had no line in the budget.
     - serious
     - Bench stage reads the line at codes 0 and 511 only and one stage at the band ends. Every bench has a line in the budget table.
     - The README's budget table.

Review of the second cut
------------------------

The second cut was read as it landed, and cases that no bench ran were run on it: the whole
transistor loop at ss and 500 MHz and at ff and 450 MHz, the bring-up at ff, and CI on two cores.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR40
     - Bench lock built the model's table from the closed loop's own 0-to-360 readings, so
       trajectory_pct read 0 % at every corner by construction and a wrong stage table would pass.
     - serious
     - The model in bench lock takes only block figures of that bench: the one-stage table, the line
       on its own at the codes that the closed loop can visit, the detector and the tap duties. The
       closed loop's readings are compared, never fitted, and the settling core is fitted to the same
       block figures.
     - model_trajectory and model_edge at every corner; ``tests/test_lock.py`` moves the model's table
       by one code and expects trajectory_pct to move.
   * - DR41
     - The quadrature row held at tt only, and no bench read the spacing of ph90, ph180 and ph270.
       The line alone read 57.6 ps longer than four stages at ss and 600 MHz, which would make one
       spacing 43 ps long if the excess sat in one stage.
     - serious
     - Bench line reads the line on its own at the corner's 600 MHz lock code, which it finds in
       every run, one mismatch sample a run, and the row holds at tt, ss and ff with 30 samples each.
       Bench lock prints the four spacing errors of its open-loop cycles.
     - Row quadrature at tt, ss and ff (bench line, on the schematic until the stage is drawn), run
       by ``make line-signoff`` outside CI because its 90 samples cost more than the CI budget; the
       row and the bench's cost are listed (pending quadrature and line-bench-cpu). And
       ``quad_nominal_ps`` in bench lock at every corner, in CI.
   * - DR42
     - Bench model took the fine weights from bands 2 and 12, but band 0's fine span is about 15 %
       larger at every corner, and the 600 MHz lock lies in band 0 at ss and band 1 at tt.
     - serious
     - Bench model measures fine 31 of every band and scales each band's bit shares by its own span.
       One stage does not carry the line's larger band 0 span (at ss it spans 166.7 ps in bands 0, 1
       and 2 alike, where the line's band 0 reads 782 ps against 667 ps for four stages), so the skip
       across bands 0/1 still moves the model's line by 6.26 LSB at ss, a listed miss (model-cases).
     - The model's band_drift case at every corner.
   * - DR43
     - With CLOSED set the vernier search still ran after each average, moved the code to the average
       on a running line and held it for 24 updates; a drift of one LSB in six updates at tt went LOST.
     - serious
     - With CLOSED set the loop only tracks. Each average is written to the AVERAGE register and never
       moves the code. Clearing CLOSED starts the search from the next average, and the search freezes.
     - The model's fast_drift case at every corner, the closed-loop drift case of the logic bench, and
       the closed-loop DR3 cases of ``make logic-bench``.
   * - DR44
     - A preload near the top of the code tracked down to a line of five periods, which every sampler
       reads as a true lock, and froze 6.7 ns long at ss and 600 MHz. The model's preload case passed,
       because it checked LOCK alone.
     - serious
     - A PRELOAD at coarse 12 or above starts a cold walk. Eight updates in one direction set LOST in
       TRACK before lock as after it. Every model case that ends frozen checks the frozen line against
       the period.
     - The model's and the logic bench's PRELOAD 511 cases at ss and 600 MHz and 2T preload cases at ff.
   * - DR45
     - A down step at the band-top period with 40 % input duty ended its select change after the old
       tap's next edge at ss (DR9's figure, -34 ps), with no limit and no pending row.
     - serious
     - The margin is row switch_down of the project's configuration, and bench downstep steps the
       whole line down at the band-top period with 40 % duty and counts runts and lost edges on
       every phase output. The stage mend (dcell's first nfet at 0.48 um, the fine driver's nfet at
       1.75 um and the register clock pfet at 5.2 um, +22 ps at ss) was tried on an earlier
       floor-plan variant and not landed. The floor-plan schematic now landed meets the row at the
       band crossing with the clk inverter at 1.5/4.5 and ckb's at 2.25/4.5 (DR59).
     - Rows switch_down, downstep_runts and downstep_lost_edges at every corner.
   * - DR46
     - The Icarus reset test sampled from 12 loop edges after the release, so an unknown line_en during
       reset went unseen, and the planted reset bug ran nowhere.
     - moderate
     - The test samples line_en, pd_en, lock, fail and pready from time 0, and exempts only code and
       vernier while the line is held.
     - logic_reset, and ``make logic-reset-fault`` in ``make test``, which plants a missing line_en
       reset in a copy and expects the test to count it.
   * - DR47
     - Bench lock printed pd_settle_margin_ps as a whole period when pd_late never moved, and bench
       sampler did the same with its settling figure.
     - moderate
     - Both raise.
     - Unit tests with a flat input.
   * - DR48
     - The relock row's preloads were tracking steps, while PRELOAD takes a binary code. At ff and
       300 MHz binary preloads 318 and 319 lie across the band 9/10 overlap and relocked in 169 and
       177 cycles.
     - moderate
     - The row's preloads are every binary code within 2 of each lock code, band edges included, and
       the logic searches the preload's band (DR51).
     - relock_time.
   * - DR49
     - At ss and 25 C ph180 swung between 1 and 3 ns of the power-up hold, because mux16's
       empty-select defaults (four stacked 0.42 um devices) lost to leakage.
     - moderate
     - Each empty-select default is one minimum pull, gated by a static nand of a group's leaf
       lines (group nodes) or a nor of the group lines (root), so a switching node carries one drain
       and no stack node. Default stacks 0.84 um wide had held the line but cost row band_overlap at
       ss (doc/failures.rst). The gated pulls moved the ff lock code to where the detector's memory
       showed, so the sampler lost its memory first (equal inverters between the strongarm and a nor
       latch).
     - Rows hold_runts and powerup_edges at every corner, and ``make crossing-hold-ss_25c``
       (doc/crossings.rst).
   * - DR50
     - Bench stage took 15 to 18 CPU-minutes a corner against the 8 of the budget, and the benches
       still to come would take the whole specification past 190 CPU-minutes, about 100 minutes on
       two cores.
     - serious
     - Bench stage reads the line's ends and the least-overlap pair in one train and keeps only the
       vectors it reads. The budget table is rebuilt from measured per-bench CPU. Bench stage still
       takes more than its share of 4 CPU-minutes a corner, a listed miss (pending stage-bench-cpu).
     - The README's budget table from a two-core clean-clone CI.
   * - DR51
     - At tt and 600 MHz PRELOAD 63 (band 1, fine 31) is 223 ps long against the lock at 64. Tracking
       down band 1 takes 14 steps, so the run of eight sets LOST and a cold walk follows (224 cycles).
     - serious
     - After the jump the sequencer runs SAR over the five fine bits in the preload's band, which holds
       the lock because the bands overlap by more than 2 codes, and then tracks. The run of eight
       counts from the end of the search.
     - relock_time, and the model's band-edge preload cases from 62 and 63 at 600 MHz and from 318 and
       319 at 300 MHz.
   * - DR52
     - The architecture still gave fixed band landings at fine 4 and fine 27, which move the line by 3 to 19 LSB.
     - moderate
     - The architecture now states the per-pair landings of ``sizing/landing.py`` (S1).
     - ``make landing-check`` and the model's band_drift case.
   * - DR53
     - The model would meet the loop at codes it had not read: at ss one stage times four reads 57.6 ps
       short of the line, and the loop dithers at codes below the one-stage lock code.
     - serious
     - Bench lock reads the line on its own first, takes the lock and start codes from it, and reads it
       at every code that the closed loop can visit.
     - model_edge at every corner.
   * - DR54
     - The budget did not add up, and the fault that moves a model row reran bench model three times
       in series.
     - serious
     - Bench model reads its 43 points as one code train beside the detector, and the model fault is
       a mux16 leaf-order slip aimed at lock_time_typical, a row of the project's configuration that
       reads model.lock_cycles at tt alone, so it reruns bench model once. In the clean-clone CI of
       7e03caa bench lock took 867 to 929 s of CPU a corner, within its 16 minutes, and the whole CI
       113 CPU-minutes and 62 minutes on two cores. Bench model still takes 6 to 7 CPU-minutes a
       corner against 5 (``signoff sim`` runs, doc/stage_sweeps.rst).
     - The README's budget table from a two-core clean-clone CI.
   * - DR55
     - Each leaf line opens its leaf in all four groups of mux16, so four taps at a time carry an open
       gate, a group node and a restoring inverter, and every Gray step that adds a loaded tap to the
       path is a slow cell. The least band overlap at ss is about 4.4 codes against the row's 4.
     - serious
     - A leaf opens only in the selected group: mux16 decodes each leaf's gate lines from the leaf
       and group lines after the register's latches (e as nor(fa, fb), f as nand(ea, eb), each one
       gate after its line), and a minimum pfet on eb holds each unselected group node high. The
       empty-select defaults are unchanged, and the register's e-line inverters are 1.5/3 for the
       nand inputs. ``signoff sim`` of bench model at ss on the change read the least overlap at
       bands 0/1, 8.32 codes, and bench stage at ss kept every switch margin (doc/stage_sweeps.rst).
     - band_overlap on every pair of bands at every corner, the switch margins, hold_runts and
       powerup_edges, and the mux16 leaf-order fault on lock_time_typical.
   * - DR56
     - The wire estimates on the stage's nodes lie below any floor plan that can be drawn (none on t0 or
       dcell's inner node, 2 fF on a fine capacitor row of about 40 um), so the drawn stage will miss
       the room targets at ss.
     - serious
     - Floor-plan estimates on every node, each with the length it stands for (doc/floorplan.rst), and
       the shared-diffusion pairs marked for drawing. The room at ss came back with wider dcell,
       leaf and restoring devices, a 2.4/7.2 fine driver and wider clock inverters (doc/failures.rst):
       bench model at ss reads the minimum line, the least overlap and the largest cell within the
       room targets, and bench stage keeps every switch margin. The whole-line tables and the band
       landings are not yet taken again on this schematic (pending line-tables).
     - The stage rows on the extracted stage, and a recorded comparison of extracted and estimated
       capacitance (*later*).
   * - DR57
     - The fine node drives pbuf's 0.65/0.15 input nfet, whose threshold mismatch becomes spacing error
       at about 0.4 ps a mV at ss. Bench line reads 45.96 ps at 3 sigma at ss against 40.
     - serious
     - pbuf's input sized for the quadrature row, its load paid for as DR70 describes. Not built yet
       (pending quadrature).
     - quadrature at tt, ss and ff in CI, and fine_edges (*later* for quadrature in CI).
   * - DR58
     - band_overlap read only the pair of bands with the least overlap on one stage, so a pair that
       was never read could fall under 4 while the row passed.
     - moderate
     - Bench model reads fine 0 and fine 31 of every band on the line, and the row takes the least
       overlap of all fifteen pairs (``decks.line_rows``).
     - band_overlap at every corner, and ``tests.test_model.TestLineRows``.
   * - DR59
     - switch_down holds the band crossing only, while the walk step down reads -109 ps at ss and
       -35 ps at tt in the same bench, and the drawn clk and ckb wires add 10 to 20 ps.
     - moderate
     - The row takes the worst of walk steps and band crossings, with the clk and ckb inverters sized
       for the drawn wire. The clk inverter is 1.5/4.5 and ckb's 2.25/4.5 for 8 fF of wire each, which
       put the band crossing's margin at ss from -19.5 to 10.8 ps; the walk step down is in no row yet
       (pending switch-down-rest).
     - switch_down and bench downstep.
   * - DR60
     - Bench lock compared the closed loop with a model built from the line, while bench model built
       the model of the acquisition rows from one stage times four, 59.3 ps short near lock at ss.
     - serious
     - Bench model builds its table from the line in one race-free train (fine 0 and fine 31 of every
       band, band 1's fine bits and the vernier unit) and prints the four line rows from the same
       train. Bench lock reads the band ends near one period on the same train and builds its table
       the same way, and bench stage keeps the switching rows.
     - model_trajectory, model_edge and the line rows.
   * - DR63
     - Bench lock's open-loop check holds pd_en high, while FROZEN holds it low with dgate and the
       samplers stopped.
     - moderate
     - The open-loop check drives pd_en low through its kit buffer, as FROZEN holds it, and reads
       frozen_error_ps, open_core_mw and quad_nominal_ps that way.
     - frozen_error and power_open on bench lock at tt, ss and ff; the deck by
       ``tests.test_lock.LineAlone.test_open_loop_holds_pd_en_low``.
   * - DR67
     - The rest of the specification did not fit the CI budget: 180 CPU-minutes and 96 minutes on two
       cores of one machine with three fifths of the rows.
     - serious
     - One line train a corner serves the line rows and the model (DR60), and bench stage and bench
       lock drop their one-stage tables. Bench line in CI, ripple and noise in short forms and the
       drawn stage are not built yet (pending budget-rest).
     - The README's budget table from a two-core clean-clone CI.
   * - DR69
     - Without NGSPICE_SLOT_DIR every bench takes its slots from one pool under the temporary folder,
       so runs started apart wait for each other's slots against their own time-outs.
     - moderate
     - Each top-level run takes a pool of its own, sized by its cores, unless NGSPICE_SLOT_DIR names
       one (``common.slot_folder``); make names one pool for the whole of a make run.
     - ``tests.test_common.Slots.test_two_runs_side_by_side_have_two_pools``.
   * - DR70
     - At ss the largest coarse cell and the least overlap sit at bands 0/1, where the mux change frees
       only about 5 % of fine span, while receivers that met quadrature cost 52 ps of ss minimum line.
     - serious
     - One run of the floor-plan schematic meets quadrature, fine_edges and line_min at most 1.50 ns
       at ss together, or a re-planned fine section is tried and recorded. Not built yet (pending
       quadrature, fine-edge).
     - quadrature, fine_edges and line_min on the floor-plan schematic (*later*).
   * - DR72
     - Bench stage's ascending line train had a period of the larger of 2.4 ns and 1.2 ns plus a
       quarter of the line, so at ss from code 319 on half of it was shorter than one stage delay and
       the edge that read fine 0 of a long band met stages that had already taken fine 31.
     - serious
     - Every low time of the line train outlasts a stage delay and the pulse's shrink at its code, an
       edge that is read loads only a coarse step or nothing, and code 448 is read twice, once on an
       edge that loads it again and once on the edge that loads code 480, which must agree within 7 ps
       (doc/stage_sweeps.rst).
     - The repeated read in every run of bench model, band_overlap, and
       ``tests.test_model.TestLineTrainReads``.
   * - DR73
     - The budget of DR67 recomputed from recorded costs came to about 214 CPU-minutes.
     - serious
     - Each bench's share named from recorded costs, about 180 CPU-minutes in all. The shares of
       bench line, ripple, noise, the flow and the drawn stage are not measured yet (pending
       budget-rest).
     - The README's budget table from a two-core clean-clone CI.

Cases from a second review of the architecture
----------------------------------------------

Four cases were worked through the architecture and the specification without simulation. Each held for the architecture as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Locked at 300 MHz with CLOSED set, a step to 600 MHz leaves the line at 2T. With 80 ps of gate delay, 53 % duty and 15 ps of widening a stage, h90 and h270 read the true-lock pattern.
     - serious
     - Held for the first revision. hcheck (DR23) catches 2T on rising edges only, and the model's taps carry measured duty and widening.
     - Sampler bench at 2T; logic-bench and model step cases with unequal tap duty.
   * - C2
     - Row lock_time allowed 512 cycles where the TSEK01 requirement specification (section 3, lock time after closed-loop activation) asks for under 256, and the cold walk from coarse 15 took 376 cycles.
     - serious
     - Held. Row lock_time_reference holds lock_cycles to 255, and every activation starts with the held jump (DR29).
     - Model bench lock_cycles.
   * - C3
     - The TSPC divider held its state on floating nodes, so a reference gated off at 110 C could leave it in a wrong state that clocks the logic every cycle.
     - serious
     - Held, the same fault as DR17. div8 uses static flip-flops.
     - Stopped-reference bench.
   * - C4
     - Three single readings over 24 cycles set the vernier after a 128-update average, so 40 ns of supply 1 % low at ss froze a setting 20 ps short.
     - serious
     - Held, the same fault as DR19. Each vernier bit takes the majority of eight readings, spread over eight updates, in place of the suggested majority over the whole averaging length.
     - Logic-bench ripple cases and the model's ``ripple`` case.

Cases found in simulation
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - DR3's skip to fine 4 of the next band (fine 27 of the band below) assumed overlaps of 4 to 9 codes. The line table at tt (``make stage-table-full``, schematic) has overlaps of 6.9 to 19.3 codes, lowest at bands 3/4, 7/8 and 11/12 and highest at 6/7 and 14/15, and the ss line reads 4.24 at 7/8. A skip across 6/7 at tt therefore shortens the line by about 15 line LSBs (about 260 ps, 56 degrees at 600 MHz) on an output that LOCK calls locked, and the walk back takes about 15 updates in one direction, so LOST fires. No fixed landing keeps the walk under eight updates both ways over a 4-to-19-code spread.
     - serious
     - A skip lands on the code of about equal delay in the next band. The uneven cells come from the mux: a leaf select opens one gate in each of the four groups, so four taps carry an open gate and its group node, and a band starts early or late by the number of loaded taps ahead of its own (a fit to the tt table gives about 18 ps a loaded tap a stage). The pattern is the same at every corner (ss about 2 codes of overlap under tt, ff about 1 over). ``sizing/landing.py`` takes, for each band pair, the first code of the upper band longer than fine 31 of the lower one in the line tables at tt, ss and ff (``make stage-table-full``, doc/stage_sweeps.rst), and keeps the value halfway between the corners (7 to 19). A skip up from band k lands on that fine code and a skip down to band k on 31 minus it. On those tables a skip moves the line by -1.0 to 1.1 LSB at tt, -2.9 to 3.1 at ss and -1.3 to 2.4 at ff, against up to 15 before.
     - The model's band_drift case at every corner, which also fails a band change that moves the line by more than 4 LSB. Built with the fixed landing, it read a 9.51 LSB move and LOST at tt (0.75 and 3.80 LSB at ss and ff, on the model tables of the CI of d2cba4d). In the CI of 2db77bf it passes at tt and ff (0.41 and 0.80 LSB) and misses at ss with no LOST: the skip there crosses bands 0/1, whose fine span the model's one-stage table puts 113 ps under the line (6.21 LSB on the model against 2.4 to 2.9 LSB on the line), a listed miss (model-cases). The logic bench's band_drift case, and the SystemVerilog bench's dr3 cases, now from 3 LSB below the upper band's start to 3 LSB above the lower band's top on a line model with the measured coarse cells.

Departures from the architecture
--------------------------------

A step across a band lands on a fine code that depends on the band pair (``sizing/landing.py``), not on
fine 4 and fine 27. The measured overlaps run from 5 to 20 codes, and the fixed skip left a phase step
of up to 15 LSB on a locked output (S1).

``cgate`` has two enables (``clk en0 en1 gclk``) and gates on their AND. The architecture gives the gate
one enable, which leaves no input for the logic's ``pd_en``. The sample window drives ``en0`` and
``pd_en`` drives ``en1``. ``dgate`` ties both high.

The samplers compare each input with ``vmid``, a mid-supply node made by a high-resistance poly divider
in ``core``. The architecture leaves the second input of the StrongARM latch open.

``mux16`` is two levels of decoded 4:1 pass gates, with restoring inverters between them, in place of
four binary levels. The four levels made the minimum-code stage 415 ps at tt against about 170 ps. A
Gray step of the coarse code still flips one select bit, and the mux output is the inverted tap.

The fine capacitors hang on the output of the stage driver, and that node is the stage output, so
there is no buffer after the fine load. The stage register is clocked from an inverted copy of the mux
output, so the switch time S leaves out the fine span.

The measured ss/ff delay ratio of a cell is 1.78 (1.72 for the mean cell in the line), not the 3.0 to
3.33 that the budget assumed. The cell was therefore set near 80 ps at tt, which puts it at 109 ps at ss,
under the budget's 150 to 190 ps.
