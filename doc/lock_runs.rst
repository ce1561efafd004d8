Recorded closed-loop runs
=========================

These runs stay outside CI, because each takes longer than the sign-off budget allows. Every figure is
from the schematic (no layout is drawn), simulated in ngspice with the logic in d_cosim where the logic
acts.

Model against the closed loop
-----------------------------

Bench lock compares the loop model with its transistor closed loop update by update. The model is
built only from block figures that the same bench measures at the corner, and the closed loop's
readings are compared with it and never fitted (DR40).

.. list-table::
   :header-rows: 1

   * - Block figure
     - How the bench measures it
     - What the model takes from it
   * - one stage at fine 0 and fine 31 of the bands near a quarter period, and the vernier unit
     - one stage in the line with its register, codecap and the next stage as load (``decks.stage_sweep``)
     - the band of the lock, a first lock code, and every code of the band not read on the line alone
   * - the line alone near lock
     - the core's own netlist with no logic, open loop, codecap loading the code at every reference
       edge, at the bench frequency and the closed loop's 7 ps step
     - the lock code, the start code, and the line at every code read
   * - the detector's offset and gate delay
     - ``detector.measure_detector``
     - the detector
   * - the tap duties
     - the ten open-loop cycles at the frozen code
     - each tap's duty and pulse widening

The line alone is read first, at the seven codes from four below to two above the one-stage table's
lock code, in ascending order and two reference cycles each. A code reaches codecap's pins in a low
half, codecap loads it at the next edge, and the edge after that load is read. The loading edge itself
is never read, because the stages behind it switch while it is still in the line: in the first run at
ss it read 10.4 ps short on the step from code 15 to code 16, where all five fine bits change. The lock
code is the longest code of the band whose line fits in one period, kept two codes inside its band,
and the start code is two codes below it. A code within two of the lock code that has not been read
is read in a further run, up to three runs in all. A code that did not load reads as the code before
it, so every step within a band must reach a quarter of the mean step.

The model's table holds the line-alone reads where they exist, four times the one-stage table moved by
the mean residual of the line-alone reads against it (``line_residual_ps``) at the other codes of the
band, and the settling core's linear fit elsewhere. The settling core (``fit_core``) is fitted to the
same table, exact at the lock code and the code above it. The model runs its ``track`` case from the
start code, which begins where the transistor closed loop does (LOAD, then TRACK at the start code
with the line held, as ``bench/cosim/drover_cosim.v`` presets it).

The two figures are computed by ``lockmeas.model_agreement`` over the N updates that both runs have,
counted from each run's first reading at the start code. For each update, c is the binary code in the
line at the sampled edge and e is the signed 0-to-360 error at that edge in ps, positive when the
360-degree edge is late. On transistors e is read at the 0-degree edge one period before each loop
clock (``lockmeas.update_errors_ps``), and in the model it is the trajectory's ``error_ps`` column.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - ``trajectory_pct``
     - 100 times the RMS over the N updates of the model's code less the transistor code, divided by
       the phase step in codes, the larger of 1 and the distance from the start code to the lock code
       (2 in bench lock)
     - at most 20 % (row model_trajectory)
   * - ``edge_pct``
     - 100 times the RMS over the N updates of the model's error less the transistor error, divided by
       the RMS of the transistor errors
     - at most 20 % (row model_edge)

The comparison fails with fewer than three common updates, with an update that has no error, or with
a transistor run whose errors are all zero. ``compare.csv`` in the bench's model folder holds both
trajectories.

A wrong table shows in both figures. In the unit test ``tests/test_lock.py`` (ModelTableMoved) the
model on ``tests/cases/model_params_linear.txt`` from TRACK at code 47 and 600 MHz stands in for the
transistor run. The same parameter file reads 0 % and 0 %, and the file with every code given the
delay of the code above it reads 59.3 % and 106 %.

Time step at ff
---------------

The lock bench runs its closed loop at a 7 ps maximum step and its ten open-loop cycles at 5 ps. A step
longer than 5 ps is used only where a run at ff reads within 2 ps of the 5 ps figure. The open-loop
check at ff, 600 MHz, code 105 with no vernier unit (``CORNER=ff python3 bench/lock.py --open-code 105
--step-ps 5``, then ``--step-ps 7``):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - 0-to-360 error
     - CPU
   * - 5 ps
     - 19.66 ps
     - 345 s
   * - 7 ps
     - 18.23 ps
     - 254 s

The two read 1.43 ps apart. The earlier record at ff, code 107, read 9.00, 7.90 and 7.62 ps at 5, 2.5
and 1.25 ps, so halving the step below 5 ps moves the frozen error by about 1.1 ps and then 0.3 ps.

Solver options
--------------

Every deck takes ``.option method=trap bypass=1 klu`` from ``[spice]`` of ``signoff/drover.toml``
(signoff writes it into its header, and ``bench/common.py`` reads it from there for runs outside
signoff). The same open-loop deck as above (ff, 600 MHz, code 105, no vernier unit, 5 ps step, 17
cycles) was run by hand with each pair of options, ngspice alone on a core, two or three runs at once
on an otherwise idle machine:

.. list-table::
   :header-rows: 1

   * - Solver, bypass
     - 0-to-360 error
     - CPU
   * - default (sparse), off
     - 19.661 ps
     - 455 s
   * - default (sparse), on
     - 19.775 ps
     - 343 and 381 s (two runs)
   * - KLU, off
     - 19.676 ps
     - 244 s
   * - KLU, on
     - 19.794 ps
     - 206 and 214 s (two runs)

KLU with bypass reads 0.13 ps from the default solver without it, for under half the CPU. The
closed loop at tt from TRACK at code 47 (7 ps step, ``CORNER=tt python3 bench/lock.py --start-code
47``) read the same codes and 0-to-360 errors within 0.1 ps with and without the two options (47, 48,
49, 50, then 49 and 50 in turn; -50.7, -25.4, -8.8 and 7.7 ps), and took 688 CPU-seconds with them,
against 1,068 s in the earlier run without. One stage's delays at seven codes read within 0.2 ps
with bypass and without it, both with KLU, and the model bench's one-stage run at 29 codes (tt) took
224 CPU-seconds with bypass against 269 without, the two run side by side. A ``.noise`` deck, which
KLU breaks, must set ``.option sparse`` for itself.

Lock bench from block figures
-----------------------------

The lock bench with its model built from block figures was run outside CI with ``signoff sim
signoff/drover.toml lock --corner X`` (600 MHz, schematic, on three cores with one bench at a time and
NGSPICE_SLOTS=3), in the form that the bench now has, one corner after another. A first ss run, which held the line alone for
three cycles and read it from the second edge through lgate, read every code within 0.5 ps of the run
below, the same lock and start codes and the same closed loop, with ``edge_pct`` at 1.14 %, for 1,107 s
of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock code of the one-stage table (``table_lock_code``)
     - 50
     - 17
     - 106
   * - codes read on the line alone, in one run
     - 46 to 52
     - 13 to 19
     - 102 to 108
   * - lock code and start code from the line alone
     - 49; 47
     - 15; 13
     - 106; 104
   * - line alone less four stages, mean over the codes read (``line_residual_ps``)
     - 6.8 ps
     - 59.3 ps
     - 1.8 ps
   * - closed loop: update of the declared lock, held updates, reversals
     - 7, 2, 5
     - 7, 2, 5
     - 7, 2, 5
   * - ``locked``
     - 1
     - 1
     - 1
   * - frozen code and vernier bits of the settling run
     - 49, 0000
     - 15, 0000
     - 106, 0000
   * - ``frozen_error_ps`` (ten open-loop cycles, 5 ps step)
     - 9.29
     - 8.18
     - 5.43
   * - ``trajectory_pct`` / ``edge_pct`` (9 updates compared)
     - 0 % / 1.03 %
     - 0 % / 1.02 %
     - 0 % / 1.13 %
   * - detector offset and gate delay
     - 1.94 ps, 105.6 ps
     - 2.61 ps, 138.6 ps
     - 2.33 ps, 84.8 ps
   * - CPU: table, line alone, settling, closed loop, open loop, model
     - 97, 157, 57, 620, 192, 0.1 s
     - 98, 155, 46, 572, 174, 0.1 s
     - 118, 148, 45, 572, 181, 0.1 s
   * - CPU of the bench (``/usr/bin/time``, user and system)
     - 1,126 s
     - 1,048 s
     - 1,067 s

The line alone at each code read, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes and 0-to-360 delays
   * - tt
     - 46 1598.8, 47 1615.7, 48 1641.0, 49 1657.6, 50 1674.2, 51 1690.7, 52 1707.4
   * - ss
     - 13 1609.1, 14 1634.0, 15 1658.8, 16 1686.9, 17 1711.5, 18 1735.6, 19 1759.8
   * - ff
     - 102 1602.7, 103 1617.4, 104 1633.7, 105 1648.3, 106 1662.5, 107 1676.7, 108 1691.2

Every closed loop visited the start code, the two codes above it and the code above the lock code
(47 to 50 at tt, 13 to 16 at ss, 104 to 107 at ff), all read on the line alone, and the model followed
them code for code. The model's error lay within 0.5 ps of the transistor error at every update at
every corner, so
``edge_pct`` is about 1 %. The step from fine 15 to fine 16 is 25 ps at tt and 28 ps at ss, against
about 17 and 24 ps for the other steps, which the one-stage table, linear within a band, does not show.
The residual therefore moves by about 8 ps across that step at tt, so a code read on the line alone
is worth more than the table moved by a mean residual.

In runs beside other simulations no corner met the 16 CPU-minutes a corner that the budget gives bench
lock. In the clean-clone CI of 7e03caa, with nothing else on the machine, it took 929, 898 and 867 s
at tt, ss and ff, within it. The closed loop from
two codes below the line's own lock code declares lock at update 7 at every corner. The earlier
form started at ss on the line's lock code itself (the one-stage table put it two codes too high) and
at tt one code above where it starts now, so its closed loops declared lock at updates 5 and 6. The
closed loop, the open-loop check, the settling run and the table with the detector beside it take
about 890 to 970 s besides the line alone.

Lock bench by corner
--------------------

The lock bench (``CORNER=X python3 bench/lock.py``, 600 MHz) was run at each corner outside the
sign-off, one corner at a time on a shared machine. These runs and the 300 MHz runs below came from the
earlier form of the bench, whose model table was built from the closed loop's own readings, so their
trajectory of 0 % holds by construction and says nothing of the model (DR40). The tt run took its lock code from an earlier form
of the one-stage table, which also measured a window of fine codes (326 s against 281 s at ss for the
band ends alone); the closed loop and what follows are the same. The sign-off run's figures are in the
README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock code of the one-stage table; start code
     - 49; 47
     - 17; 15
     - 106; 104
   * - closed loop: update of the declared lock, held updates
     - 7, 2
     - 5, 2
     - 7, 2
   * - ``locked``
     - 1
     - 1
     - 1
   * - frozen code and vernier bits of the settling run
     - 49, 0000
     - 15, 0000
     - 106, 0000
   * - ``frozen_error_ps`` (ten open-loop cycles, 5 ps step)
     - 9.10
     - 7.99
     - 5.27
   * - core power closed / open, mW
     - 5.46 / 5.44
     - 5.07 / 5.00
     - 5.83 / 5.78
   * - ``table_residual_ps`` (line on the core less four stages)
     - 5.2
     - 57.4
     - 2.8
   * - model against transistors, trajectory / edge
     - 0 % / 2.10 %
     - 0 % / 0.06 %
     - 0 % / 0.005 %
   * - CPU: table, closed loop, settling, open loop, model; total
     - 326, 1068, 52, 303, 79; 1829 s
     - 281, 787, 51, 289, 73; 1482 s
     - 241, 1041, 55, 313, 79; 1728 s

At ss the lock code lies in band 0, where one stage of stage 2's kind reads the line's fine 31 about
67 ps short (doc/stage_sweeps.rst), so the residual is large there; the closed loop reads the line on
the core itself at the codes near lock, and the settling run is fitted to those.

Lock bench at 300 MHz
---------------------

``make lock CORNER=X FREF=300M`` (``bench/lock.py`` at 300 MHz, KLU and bypass, 7 ps step in the
closed loop and 5 ps in the open-loop check), schematic, each corner on a core of its own with one
ngspice run at a time, beside other runs on the machine's other cores (a sign-off run at tt, the
crossings at ss and ff):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock code of the one-stage table; start code
     - 213; 211
     - 132; 130
     - 305; 303
   * - closed loop: update of the declared lock, held updates, reversals
     - 7, 2, 5
     - 5, 2, 5
     - 6, 2, 5
   * - ``locked``
     - 1
     - 1
     - 1
   * - frozen code and vernier bits of the settling run
     - 212, 0111
     - 130, 0000
     - 303, 0011
   * - ``frozen_error_ps`` (ten open-loop cycles)
     - 7.66
     - 4.42
     - 15.89
   * - core power closed / open, mW
     - 2.80 / 2.79
     - 2.34 / 2.34
     - 3.02 / 3.02
   * - ``table_residual_ps``
     - 9.6
     - 6.2
     - 15.2
   * - model against transistors, trajectory / edge
     - 0 % / 0.044 %
     - 0 % / 0.039 %
     - 0 % / 0.011 %
   * - CPU: table, closed loop, settling, open loop; total
     - 154, 1,091, 52, 362; 1,659 s
     - 97, 799, 48, 284; 1,228 s
     - 197, 880, 46, 294; 1,416 s

Every corner locks at 300 MHz, with frozen errors well inside the 40 ps that row frozen_error sets at
600 MHz. The CPU of the table phase includes the detector's runs, which go beside it.

Whole loop on transistors
-------------------------

``make lock-full CORNER=tt START=48`` (``bench/lock.py --full --start-code 48``) runs every block on
transistors with the logic in d_cosim from reset: the APB writes of PRELOAD (code 48) and CTRL with
PRELOAD_EN, the handshake, the held jump to code 48, TRACK, the 16-update average, the vernier search of
eight readings a bit and the freeze, to three loop clocks after the samplers stop, at a 5 ps step at
600 MHz. The start code is the lock bench's at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - ``locked`` (LOCK held from its rise to the freeze)
     - 1
   * - LOCK rise, from the reference's first edge
     - 96.6 cycles
   * - freeze (pd_en falls)
     - 416.6 cycles
   * - frozen code and vernier bits
     - 49, 0111
   * - frozen 0-to-360 error, ten open-loop cycles after the freeze
     - 2.93 ps
   * - core power, closed / open loop
     - 5.45 / 5.07 mW
   * - odd edge intervals, runt pulses
     - 0, 0
   * - CPU
     - 8,865 s (2 h 28 min wall, one ngspice run)

ss and ff were not run.
