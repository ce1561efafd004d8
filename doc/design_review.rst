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
       above a code. Model cases *later*.
   * - DR3
     - Counting up from fine 31 to fine 0 of the next band shortens the line by the overlap, so a slow
       drift across a band edge gives 8 to 12 updates in one direction, LOST fires and an average
       that straddles the edge lands 4 LSB off.
     - serious
     - A step across a band skips the 4-code overlap, the one-direction count restarts there, and
       AVERAGE restarts when the coarse code changes.
     - Logic-bench case ramping the period across a band edge in closed loop. Model case at the corner
       with the largest overlap *later*.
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
     - Logic-bench cases stepping 300 to 600 MHz and back in closed loop. Model cases *later*.
   * - DR7
     - ACTIVATE and PRELOAD_EN on separate synchronisers can arrive one loop cycle apart and start a
       cold walk in place of a relock. A short ACTIVATE pulse is missed at low reference rates.
     - serious
     - Activation is a command on a toggle handshake. CTRL and PRELOAD are sampled on one edge, STATUS
       shows the acknowledgement, and LOCK and FROZEN clear on the command.
     - Register bench with writes at random phases against clk_loop. Bring-up against the model
       *later*.
   * - DR8
     - The closed loop holds about 1700 devices and needs 400 to 600 points a cycle, so a corner takes
       15 to 35 minutes.
     - moderate
     - The lock run is timed at one corner first. Faults aim at the stage and sampler benches.
     - The CPU time printed by the lock bench at each corner (``cpu_s``). The whole transistor deck
       (``make lock-full``) reached 265 ns of about 510 ns in 73 minutes of CPU at tt, at about
       1,900 devices and 120 ms a time point, so the specification's two-run form stands in for it
       in CI.
   * - DR9
     - The fine capacitors load mostly one side, so at ss near 435 MHz with 40 % input duty the taps
       of stage 4 stay high for 450 to 520 ps against a switch time near 514 ps.
     - moderate
     - The stage bench reports both switch margins at 40 % duty and the top fine codes.
     - Stage bench figures ``up_margin_ps`` and ``down_margin_ps`` at every corner.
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
     - Logic-bench case with an ss-like table. Model case at ss *later*.
   * - DR12
     - The power budget used a gate capacitance five times too high.
     - moderate
     - The budget uses about 2 fF per um of gate width, and the delay tables settle it.
     - Rows power_closed and power_open on the lock bench.

Departures from the architecture
--------------------------------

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
