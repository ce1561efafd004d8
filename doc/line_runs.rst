Line bench runs
===============

Bench line (``bench/line.py``) holds the quadrature row. It reads the spacing of the phase outputs
on the line on its own, at the code whose 0-to-360 delay is nearest one period at 600 MHz, once
for each mismatch sample that signoff draws. Every figure on this page is from the schematic (no
layout is drawn), simulated in ngspice.

Deck
----

The deck is the line-alone deck of bench lock. It holds the core's own netlist without its logic
(``decks.open_core``), with codecap loading the code at every reference edge, and every logic pin
driven through the kit buffer that the logic drives it with (``decks.driven_core``). Inbuf, lgate,
the four stages and the phase buffers therefore carry the loads that they carry in
``spice/core.spice``, with pd_en high. The code pins change in the low half two edges before the
edge that is read, so codecap loads each code one edge ahead and the read edge crosses the whole
line at that code.

The line is held at the operating point, so every stage register is open and takes codecap's code.
An ``.ic`` puts lgate's sample latch at the released level and its gate latch closed, and line_en
rises 0.5 ns into the run. The reference edge at 1 ns then opens the gate in its high half, and
reference edge 1 is the first edge to cross the line. Without the ``.ic``, lgate takes two more
edges and the read comes one period later.

Session
-------

Every sample is one ngspice session. The bench loads libngspice in its own process (ctypes), sources
the deck once and runs each transient of the sample on that circuit, so the netlist is parsed, the
kit's device subcircuits are expanded and the mismatch is drawn once a sample. Between runs the pwl
of each of the 13 code sources is altered (``alter @vdN[pwl]``). Each pwl holds a point pair at
every change of the three-code search train, even where its bit keeps its level, so a later train of
three codes or fewer alters the same points. The session holds one slot of the ngspice pool for the
whole sample.

The operating point of each run is solved again with the deck's nodesets, which put codecap at the
first code of the first search run. A later code is on the pins from time zero and codecap loads it
at reference edge 0, so edge 1 still crosses the line at that code. At tt with no mismatch the
measurement at code 49 read D as 1657.48 ps in the session and 1657.51 ps in the batch run of a deck
solved at code 49, and no spacing differed by more than 0.03 ps.

The deck sets ``.option noopiter``. Its operating point never converges by the direct Newton solve,
which spent about 100 of 272 iterations before dynamic gmin stepping took over, and gmin stepping
alone reaches the same solution in 171 iterations.

A command fails the run when ngspice prints an error, a failed measure (other than a recovered gmin
step) or a time step too small, when it returns non-zero or calls its exit, and when the wave file of
a run is missing or garbled. ``tests/test_line.py`` checks these with a stand-in for the library.
The session's commands and ngspice's output go to ``session/line.log`` in the bench's folder.

Search and measurement
----------------------

Each sample finds its own lock code in two steps. Nothing is cached, and no table or figure of
another bench is read.

1. The search reads the line at a 20 ps maximum step at fine 31, at a guessed fine code and at fine
   0 of one band, one code a cycle in that order. The first band and guess come from the stage
   bench's per-corner estimates, scaled by 0.87 as bench lock scales them (band 1 fine 21 at tt,
   band 0 fine 17 at ss, band 3 fine 13 at ff). If one period lies below fine 0 or above fine 31
   of the band, the next band down or up is read, up to three search runs. The code is then
   interpolated on straight lines between the codes read, and the slope there is taken as the code
   step (``code_step_ps``).
2. The measurement reads the line at that code at a 7 ps maximum step, the step of bench lock's
   closed loop. From the 0-to-360 delay D and the code step, ``lock_code_offset`` is the distance
   in codes from the code read to the code whose delay would be one period. When it is 1.5 codes or
   more, the code is moved by the rounded offset and read once more. A code inside 1.5 codes is
   within one code of the lock code.

The loop itself locks in the highest band whose fine 0 is shorter than one period, so where two
bands hold one period the loop may lock in the upper one. The bench takes the band that the search
reaches first.

Figures
-------

The read edge gives five rising-edge times at mid-supply, t0 on ph0 and t1 to t4 on ph90, ph180,
ph270 and ph360, each the first edge of its phase after the one before. D is t4 less t0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``quad_error_ps``
     - the largest of abs(t_k - t_(k-1) - D/4) for k = 1 to 4 (row quadrature, 3 sigma at most 40 ps
       at tt, ss and ff)
   * - ``spacing_90_ps`` to ``spacing_360_ps``
     - t1 - t0, t2 - t1, t3 - t2 and t4 - t3
   * - ``spacing_error_90_ps`` to ``spacing_error_360_ps``
     - each spacing less D/4, signed
   * - ``line_delay_ps``, ``line_error_ps``
     - D, and D less one period (1666.7 ps)
   * - ``line_code``, ``search_code``
     - the code read at the fine step, and the code that the search gave
   * - ``code_step_ps``, ``lock_code_offset``
     - the code step from the search, and (one period less D) divided by it
   * - ``search_N_ps``
     - D at each code N of the search, at the coarse step

A missing or extra edge, a spacing over half a period, a D more than half a period from one period,
a missing or garbled wave file and a failed ngspice run all end the run with a non-zero exit.
``tests/test_line.py`` checks the measure on synthetic edges, with a known answer, the largest error
in either order and of either sign, and with lost edges and garbled files.

Bench lock reads the same spacings on its ten open-loop cycles at the frozen code, each against a
quarter of their mean 0-to-360 delay, and prints them as ``quad_spacing_90_ps`` to
``quad_spacing_360_ps``, ``quad_error_90_ps`` to ``quad_error_360_ps`` and the largest error
magnitude as ``quad_nominal_ps``. Only its open-loop check has been run with these figures, at tt
and code 49 with no vernier unit (``CORNER=tt python3 bench/lock.py --open-code 49``, 5 ps step,
227 s of CPU): spacings of 420.27, 413.07, 413.11 and 410.92 ps against a D of 1657.38 ps, so
``quad_nominal_ps`` is 5.93 ps, with the same 9.29 ps open-loop error as the lock runs of
doc/lock_runs.rst. In the clean-clone CI of c6a2d0e bench lock printed ``quad_nominal_ps`` of 5.93,
9.19 and 5.12 ps at tt, ss and ff, at the frozen codes 49, 15 and 106.

Runs at tt, ss and ff
---------------------

The row's runs are those of the session bench on commit 31e7f07, whose line has mux16's empty-select
defaults as single pulls gated by static select gates (DR49) and the memoryless sampler, with
``signoff sim signoff/drover.toml line -D benches=line --corner X`` as ``make line-signoff`` runs it
(schematic, 600 MHz, 30 samples at each corner, each corner with its own ngspice pool: tt three
samples at a time, ss four and ff five, other runs sharing the machine). The figures are from the
samples' own logs. Mean and sigma are over the 30 samples, sigma with n - 1, and the 3-sigma figure
is the mean plus three sigma, as signoff takes it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``quad_error_ps``: 3 sigma (row quadrature, at most 40 ps)
     - 39.94 (met)
     - 45.96 (missed)
     - 25.07 (met)
   * - ``quad_error_ps``: mean, sigma
     - 16.63, 7.77
     - 19.77, 8.73
     - 11.32, 4.58
   * - ``quad_error_ps``: least, largest sample
     - 2.81, 31.45
     - 5.94, 49.19
     - 3.66, 21.59
   * - signed spacing errors, sigma, 90, 180, 270 and 360
     - 10.4, 10.6, 14.0, 12.1
     - 11.0, 13.2, 17.3, 12.9
     - 7.2, 7.8, 9.0, 7.2
   * - signed spacing errors, mean, 90, 180, 270 and 360
     - 5.7, -0.8, -3.3, -1.6
     - -2.5, 8.3, 1.9, -7.7
     - 5.2, 1.0, -2.1, -4.1
   * - codes read
     - 48 (2), 49 (9), 50 (4), 51 (9), 52 (6)
     - 14 (3), 15 (15), 16 (12)
     - 104 (1), 105 (4), 106 (8), 107 (10), 108 (6), 109 (1)
   * - ``line_error_ps``, least and largest
     - -14.0, 3.1
     - -14.8, 16.8
     - -21.4, 6.8
   * - ``lock_code_offset``, least and largest
     - -0.18, 0.81
     - -0.65, 0.55
     - -0.46, 1.46
   * - runs: search, measurement
     - 1, 1 in every sample
     - 1, 1 in every sample
     - 1 search, 2 measurements in 3 samples
   * - CPU a sample (``cpu_s``), least to largest, mean
     - 49.2 to 60.3 s, 55.1 s
     - 50.5 to 62.6 s, 56.0 s
     - 55.4 to 92.7 s, 65.4 s
   * - CPU of the corner (sum of ``cpu_s``)
     - 1,654 s
     - 1,680 s
     - 1,963 s

About half of each sample's CPU is the search (``cpu_search_s`` 24 to 34 s at tt). The first tt run
of this tree, with its samples waiting on a pool that other runs shared, lost 8 samples to signoff's
4-minute time-out and was run again whole. The row is met at tt, with 0.06 ps to spare, and at ff,
and missed at ss, as on the tree before (below).

Runs of e2f1dbe
---------------

These runs were ``make line-signoff`` with the session bench of commit e2f1dbe
(``signoff sim signoff/drover.toml line -D benches=line --corner X``, schematic, 600 MHz, 30 samples
at each corner, four samples at a time on four cores with ``NGSPICE_SLOTS=4``, ss and ff with
``-j 4``). Other runs shared the machine. That tree had mux16's empty-select stacks at 0.84 um, since
taken out again (DR49), which puts about 0.5 fF more on a group node. The ff figures below are from the samples' own logs, the tt
and ss figures from signoff's summary lines, so the mean of tt and ss is the 3-sigma figure less
three sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``quad_error_ps``: 3 sigma (row quadrature, at most 40 ps)
     - 38.45 (met)
     - 45.90 (missed)
     - 25.83 (met)
   * - ``quad_error_ps``: mean, sigma
     - 16.04, 7.47
     - 20.61, 8.43
     - 11.11, 4.91
   * - ``quad_error_ps``: least, largest sample
     - 4.09, 31.25
     - 8.06, 38.28
     - 3.97, 25.03
   * - signed spacing errors, sigma, 90, 180, 270 and 360
     - 9.0, 11.1, 12.6, 10.2
     - 11.9, 14.2, 14.6, 12.2
     - 6.7, 7.1, 8.3, 6.8
   * - signed spacing errors, mean, 90, 180, 270 and 360 (ff only)
     -
     -
     - 5.0, 2.1, -1.2, -5.9
   * - codes read
     - 46 to 51
     - 14 to 17
     - 102 (2), 103 (7), 104 (12), 105 (6), 106 (2), 107 (1)
   * - ``line_error_ps``, least and largest
     - -22.6, 4.6
     -
     - -22.3, 9.0
   * - ``lock_code_offset``, least and largest
     - -0.26, 1.26
     -
     - -0.61, 1.47
   * - runs: search, measurement
     - 1, 1 in every sample
     -
     - 1 search, 2 measurements in 6 samples
   * - CPU a sample (``cpu_s``), least to largest
     - 51.6 to 76.4 s
     - 46.9 to 68.5 s
     - 56.6 to 106.1 s, mean 69.8 s
   * - CPU of the corner
     -
     - 1,641 s (``/usr/bin/time``, user and system), 441 s of wall time
     - 2,094 s (sum of ``cpu_s``), about 10 minutes of wall time

The session bench reads the same figures as the bench of d0d9d91 within the spread of the samples.
The row is met at tt and ff and missed at ss, where band 0 holds the lock code: each stage is then
mux16 and fine alone, and the slow edge of fine's output node (DR15) turns the threshold mismatch of
the gates that it drives into time. The 360-degree spacing is short at every corner, because o4 drives
only pbuf360 while o1 to o3 also drive the next stage's input. The attempts at ss are in
doc/failures.rst.

Runs of the two-run bench
-------------------------

Each corner was run with the bench of commit d0d9d91, which made two batch ngspice runs a sample,
with ``signoff sim signoff/drover.toml line --corner X`` and the row's 30 samples (schematic,
600 MHz, two samples at a time on two cores, NGSPICE_SLOTS=2), one corner after another. Mean and sigma are over the 30 samples, sigma with n - 1 as signoff takes it, and the
3-sigma figure is the mean plus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``quad_error_ps``: 3 sigma (row quadrature, at most 40 ps)
     - 39.28 (met)
     - 46.76 (missed)
     - 25.95 (met)
   * - ``quad_error_ps``: mean, sigma
     - 16.67, 7.54
     - 20.88, 8.63
     - 11.34, 4.87
   * - ``quad_error_ps``: least, largest sample
     - 4.33, 31.59
     - 7.97, 38.10
     - 3.95, 25.36
   * - signed spacing errors, mean (sigma), 90, 180, 270 and 360
     - 7.1 (9.3), 1.1 (11.5), -3.1 (13.1), -5.1 (10.4)
     - -1.1 (12.1), 6.0 (14.3), 7.0 (14.9), -11.9 (13.1)
     - 5.4 (6.7), 2.0 (7.0), -1.4 (8.5), -6.0 (6.9)
   * - codes read (samples)
     - 47 (1), 48 (4), 49 (8), 50 (11), 51 (4), 52 (2)
     - 14 (1), 15 (16), 16 (11), 17 (2)
     - 104 (6), 105 (9), 106 (11), 107 (3), 108 (1)
   * - ``line_error_ps``, least and largest
     - -25.6, 7.2
     - -13.0, 17.3
     - -21.8, 6.9
   * - ``lock_code_offset``, least and largest
     - -0.41, 1.34
     - -0.67, 0.49
     - -0.47, 1.42
   * - runs: search, measurement
     - 1, 1 in every sample
     - 1, 1 in every sample
     - 1 search, 2 measurements in 3 samples
   * - CPU a sample, mean (least to largest)
     - 76 s (57 to 112)
     - 77 s (60 to 88)
     - 97 s (78 to 153)
   * - CPU of the corner (``/usr/bin/time``, user and system)
     - 2,290 s
     - 2,312 s
     - 2,925 s

Every sample read a code within one code of its lock code. Mismatch moves the lock code by up to
three codes from the nominal one, so a fixed code would not serve. At ss the row is missed: the
per-spacing sigma is 12 to 15 ps, against about 4 ps per stage in the architecture's estimate, and
the mean error of the 360-degree spacing is -11.9 ps. At ff the 20 ps search reads the line long,
so the code read lies on average 0.9 codes short of lock (offsets up to 1.42), and three samples
needed a second measurement.

Without mismatch (``CORNER=X python3 bench/line.py``, outside signoff) the bench read code 49 at tt
(D 1657.5 ps, spacings 420.1, 413.2, 413.2 and 411.0 ps, ``quad_error_ps`` 5.72) and code 105 at ff
(D 1648.1 ps, ``quad_error_ps`` 5.00), for 64 and 71 s of CPU.

Settling
--------

The read edge is the first to cross the line after the release. Three successive edges at one code
(``python3 bench/line.py --settling 3 --code N``, no mismatch, bench of d0d9d91) agree within
0.2 ps:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - D, edges 1, 2 and 3
     - ``quad_error_ps``, edges 1, 2 and 3
     - CPU
   * - tt, 49
     - 1657.48, 1657.62, 1657.63 ps
     - 5.72, 5.80, 5.80 ps
     - 65 s
   * - ff, 106
     - 1662.39, 1662.56, 1662.56 ps
     - 5.06, 5.09, 5.09 ps
     - 58 s

The read at code 49 and tt matches bench lock's line alone at that code (1657.6 ps in
doc/lock_runs.rst).

In the bench of d0d9d91 the search and the measurement of a sample were two ngspice runs of the
same netlist with the same seed, so they saw the same mismatch. The measured D less the search's straight-line D at the same
code has a sigma of 3.8, 4.4 and 2.2 ps at tt, ss and ff, well under the 6 to 9 ps sigma of D
itself, which it would exceed if the two runs drew apart. Its mean (-5.0, 2.1 and -16.3 ps) is the
search's step error. In the session the mismatch is drawn once a sample.

Cost
----

The row's budget of 15 s of CPU a sample is not met, and neither is its limit of 30 s. The session
brings a sample at tt from 76 s to 72 s on average, and in runs made close together from 105 s to
71 s, with the same figures.

The CPU of one sample moves with the load on the machine, which is shared: the bench of d0d9d91 took
64 s at tt with no mismatch for the record above and 105 s for the comparison below. Each attempt was
therefore run with no mismatch (``CORNER=X python3 bench/line.py`` on one core), within a few minutes
of the others.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Bench
     - CPU a sample
     - Figures read
   * - two batch runs (d0d9d91)
     - 105.2 s at tt
     - code 49, D 1657.51 ps, ``quad_error_ps`` 5.715
   * - one session
     - 94.5 s at tt
     - code 49, D 1657.48 ps, ``quad_error_ps`` 5.722
   * - one session, ``noopiter``
     - 71.0 s at tt, 71.9 s at ff
     - as above at tt, code 105, D 1648.18 ps, ``quad_error_ps`` 4.992 at ff

A profile of the session at tt (ngspice ``rusage``, no mismatch, first code 63) shows where the rest
goes. Sourcing the deck took 10.3 s (parsing 2.8 s, expansion of the kit's devices 7.5 s). The
operating point took 272 iterations and about 7 s before ``noopiter`` and 171 iterations and about
3 s after it. The search transient (8.7 ns at 20 ps, 520 time points, 2,419 iterations) took 25.9 s
and the measurement transient (5.0 ns at 7 ps) about 30 s. Device evaluation is 80 % of the analysis
time, so the transients cost in proportion to the transistors simulated and to the simulated time
at the fine step.

The deck holds 2,603 transistors of the core's schematics, of which the line has 1,740 and div8 and
codecap 352. A deck without div8 and codecap, with the code driven into the line's pins, would
therefore save at most about 13 % of the device evaluation, about 8 s a sample. It was not built, so
no comparison of its 0-to-360 delay or spacings with this deck was made. A cheaper search (fewer
codes, shorter cycles) and a measurement that starts from the settled operating point at its code
were not tried either. The second needs codecap at the measured code when the operating point is
solved, which the session's nodesets cannot give, because they are fixed when the deck is sourced.
No change within these four ideas reaches 30 s a sample, because the measurement transient alone
costs about 30 s at the fine step.

The bench's ``minutes`` is 4, about twice the largest sample of the ff run above (106 s, one that
needed a second measurement).
