Stage sweeps
============

The line is measured whole, from inbuf to the phase buffers, with codecap, div8 and the samplers'
inputs as its loads, in one code train (``decks.line_train``). Codecap's 13 code pins and its enable
are driven through the kit's ``sky130_fd_sc_hd__buf_2``, as the logic drives them in the core and as
bench lock drives them, and not from ideal sources. A rising edge of the train loads the next code into
codecap, and each stage register takes it right after that edge has passed its own stage, so the edge
after it crosses the whole line at the new code. The operating point holds the first code in codecap
and in every stage register, and a preload pulse loads it once more before the train. Train edge n
from the third on reads step n - 2, and the first three read step 0.

A train edge is read only where the code it loads has the same fine code and vernier as the code it
reads, so a read edge loads a coarse step or nothing, and no stage switches its fine section under the
edge that is read (an edge that loaded code 32 read code 31 70 to 87 ps short at ss, doc/failures.rst).
The points are read in this order: code 0 and the vernier unit, the fine bits alone in band 1, fine 0
of every band upwards and fine 31 of every band downwards, so most reads are followed by a coarse step
alone; where the next point has another fine code, the read edge loads its own code again and an
unread edge loads the next. Bench model's 38 points take 47 steps.

Every low time of the train outlasts the estimated stage delay at the code in flight, plus the shrink
of a high pulse along the line (2.2 ps a cell, measured at code 480 at tt) and 200 ps, all from the
stage estimates of ``decks.ESTIMATES``. A stage register is then shut, its stage's tap low, before the
stage ahead of it takes the next code, so no stage switches ahead of its own edge (code 448 read 119 ps
short at ss after a low time of 0.833 ns). Every high time is at least 700 ps, plus the shrink, plus
1.25 times the estimated shortening of the line where the next code is shorter. The train with a
period of 1.2 ns plus a quarter of the line that bench stage used before (DR72) was shorter than two
stage delays from code 319 on at ss, so the edge that read fine 0 of a long band met stages that had
already taken fine 31.

Two reads check the train. Step 0 is read by edges 1 and 2, and code 448 (fine 0 of band 14) is read
twice, first on an edge that loads it again and then on the edge that loads code 480, so a stage that
switched ahead of its own edge would read the two apart. Each pair must agree within 7 ps. The train
steps at most 6 ps and keeps only ph0 and ph360.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Bench
     - Runs, one after another
     - Figures
   * - model (CI)
     - The line at fine 0 and fine 31 of every band, at each fine bit alone in band 1 and with the
       vernier unit at code 0, in one train beside the detector's bisection. The tap duty of the line
       at the table's 600 MHz lock code over six cycles.
     - ``line_min_ns``, ``line_max_ns``, ``overlap_codes`` (least of all 15 pairs) and
       ``overlap_band``, ``coarse_cell_ps``, ``cell_ps``, ``lsb_ps``, ``vernier_step_ps``, the model's
       parameter file, then its rows
   * - stage (CI)
     - The line at fine 0 of bands 0 to 3 and fine 31 of bands 0 to 2, which hold the walk at 600 MHz
       and the first band top at 600 MHz or longer at every corner. The select margins on one stage
       in stage 1's place at 40 and 60 % duty, over the walk steps taken at 600 MHz and the band
       crossing at the shortest band-top period. The line at fine 31 with the vernier unit, 600 MHz
       and 40 % duty. Stages ``xs0`` to ``xs2`` switched from fine 0 to fine 31 after 200 ns off.
     - the gate and down margins, ``fine_edge_ps``, ``edges_lost``, ``fine_node_min_v``
   * - downstep (CI)
     - One stage at fine 31 of the bands around the first estimated band top at 600 MHz, which gives
       the band-top period. The line at that period and 40 % duty, from the landing code of that
       crossing through the band crossing down, a step up to fine 0 of the band above and the walk
       step down.
     - ``runts`` and ``lost_edges`` over ph0 to ph360, ``down_margin_ps``
   * - ``make stage-table-full``
     - The line at every code of ``STAGE_BANDS`` (default 0-15), one train a band, and one stage at
       the model's former points, side by side.
     - ``line_table.csv``, the residual of four stages against the line, and of the model's table
       against the line
   * - ``make stage-margins``
     - Every walk step and every band crossing on the line at 40 and 60 % duty, in all four stages.
     - every margin, and the worst of each kind

The model's table spreads each band's own span over the fine bits by the shares that band 1's bits
take of its span, with the share that the bits leave spread by weight. On the whole-line tables of
sizing/tables the shares of each bit differ by at most 0.003 of the span from band to band, and the
table taken this way lies within 15.1, 22.7 and 13.7 ps of every code at tt, ss and ff, against 15.9,
23.5 and 14.4 ps for shares interpolated between bands 2 and 12 (one LSB is 14 to 22 ps).

The train of bench model's 38 points, as the sign-off run of d15d6e8 ran it inside bench model
(schematic, one ngspice thread, on eight cores before CI; the same decks as the CI named in the README):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - simulated time, time points
     - 116.0 ns, 20,259
     - 133.7 ns, 23,154
     - 100.6 ns, 17,651
   * - wall time of the train (one thread)
     - 822 s
     - 828 s
     - 605 s
   * - line at codes 0 and 511
     - 0.9320, 6.2893 ns
     - 1.2567, 8.7484 ns
     - 0.7195, 4.9281 ns
   * - least band overlap (bands)
     - 7.29 codes (7/8)
     - 4.43 codes (7/8)
     - 8.79 codes (7/8)
   * - next least overlaps
     - 7.33 (11/12), 7.35 (3/4), 9.26 (8/9)
     - 4.58 (11/12), 4.60 (3/4), 6.77 (8/9)
     - 8.79 (11/12), 8.80 (3/4), 10.63 (8/9)
   * - largest coarse cell, mean cell
     - 101.9, 80.4 ps
     - 143.9, 113.7 ps
     - 80.4, 62.7 ps
   * - line LSB, vernier step
     - 17.43, 5.55 ps
     - 21.89, 7.05 ps
     - 14.62, 4.48 ps
   * - code 480
     - 5.7571 ns
     - 8.0778 ns
     - 4.4811 ns

Every low time now outlasts a stage delay and the pulse's shrink at its code, so the train is longer
than the 50a165a schedule at ss and ff (129 and 93 ns then) and takes about 6.0 to 7.1 s of wall time a
simulated ns with eight runs at once on eight cores. In the clean-clone CI of 1086f92 on two cores the
same train read the same figures to the last printed digit in 515, 485 and 375 s at tt, ss and ff,
about 3.6 to 4.4 s a simulated ns. At ss the racing train had read bands 3/4 at 4.30 codes, where the race-free train reads
4.60.

Both sweeps take ``CORNER`` and write under ``build/stage``. ``make stage-table-full`` empties its
folder first and runs every band again, and ``bench/stage.py --table-full`` refuses a folder that is
not empty, so a table never mixes runs. Its band runs and the one-stage run share the ngspice pool,
one ngspice thread a run, so ``NGSPICE_SLOTS`` of them run at once (one a core by default). The table
is written once every run has passed.

CPU of bench stage
------------------

Bench stage took 12.7 CPU-minutes at ss and 11.2 at ff on this machine before three changes, each
compared with the bench before it at the same corner. The line's ends and the overlap pair are read
in one train in place of two runs. Every deck keeps only the vectors that it reads, which took the
one-stage train at ss from 295 to 255 s of CPU with the same table to the last printed digit. The
fine switch holds its step under 5 ps with source corners every 8 ps instead of 5 ps, and the bench
reads the largest step after the switch (4.2 ps at ss) and fails above 5 ps.

Bench stage then took 759, 792 and 679 s at tt, ss and ff in the clean-clone CI of 030785b, against
9 CPU-minutes (540 s) a corner. Its decks were stepped at most 5 ps, and nearly every time point of
the trains was set by that limit, so a larger maximum step cuts the points in proportion. Raising it
moves the delays by a bias that grows with the coarse code, about 0.18 ps a cell on one stage at ss
from 5 to 10 ps, and the band overlaps move with it. Bench stage steps its own runs as below. The deck
builders keep 5 ps by default, so benches downstep, lock and model run the same decks as before.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Run
     - Maximum step
     - Effect at ss against 5 ps
   * - one stage
     - 6 ps
     - 18,438 time points against 21,778. The one-stage overlap moved by 0.042 codes at 6 ps, 0.060
       at 7 ps, 0.068 at 8 ps and 0.075 at 10 ps.
   * - line train
     - 6 ps
     - 9,244 time points against 11,031. The line overlap moved by 0.019 codes at 6 ps and 0.045 at
       7 ps.
   * - select margins
     - 10 ps
     - About half the time points. No margin moved by more than 1.4 ps at any corner, against 2.9 ps
       at 20 ps.
   * - fine edges
     - 5 ps
     - At 6 ps ``fine_partial_swings`` read 4 against 5, and at 10 ps ``fine_edge_ps`` read 16 ps
       short.
   * - fine switch, idle
     - 1 ns
     - The 200 ns off time takes about 200 points in place of 1,000, and ``fine_node_min_v`` is the
       same within 0.01 mV. The tick source still sets the step over the last edge.

Looser Newton tolerances (``reltol=2e-3 vntol=1e-4``) saved about 8 % at a 5 ps step but moved the
one-stage overlap by 0.026 codes and ``cell_ps`` by 0.15 %. At 6 ps, ``vntol=1e-4`` alone moved the
one-stage overlap by 0.067 codes, the line overlap by 0.063 and ``lsb_ps`` by 0.29 %. A tighter charge
tolerance with a larger step (``chgtol=1e-16``, 20 ps) let the step follow the edges, but still read
the one-stage overlap 0.14 codes short. None of these is used.

With these steps bench stage took 655 s at ss on its own (stage 301 s, line 223 s, margins 16 and
18 s, edges 73 s, fine switch 24 s), with runs of other benches on the other cores. Beside two other
bench stage runs it took 709 s at tt and 646 s at ff. Scaled by time points from the CI of 030785b,
that is about 630, 663 and 556 s at tt, ss and ff, still over the 540 s budget. Against that CI, the
overlaps moved by 0.042 codes at most, ``line_min_ns``, ``line_max_ns``, ``coarse_cell_ps``,
``cell_ps`` and ``lsb_ps`` by 0.1 % at most, and the margins by 1.4 ps at most. The fine edge
figures and ``fine_node_min_v`` did not move.

The fine edges cannot share the line train's run to save its preload wait. Loaded after the fine
edges, code 511 moves each stage from tap 0 up to tap 15, which still carries the pulses of the
600 MHz clock, so the stage replays them, and ph360 gave 11 edges for 10 input edges at ss. The wait
must still cover the line at code 511, which leaves only one deck's setup (about 8 s) to save.

A train that took its preload as the lead edge, without the wait for it to leave the line, read ss
correctly but failed at tt and ff, so the wait stays. At tt the line ran near code 0 from the
operating point until the preload reached each stage, and ph360 toggled five times before the train.
At ff the 0.4 ns preload did not reach ph360.

The time points of a run do not depend on the machine's load, while its CPU time does. The same
one-stage train took 255, 295, 322 and 336 s at ss as other benches came and went on the other cores,
so the CPU figures below compare only roughly. The line train takes about 3.7 s of CPU a simulated
nanosecond at ss with one other run on the machine, and one stage about 2.4 s.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run at ss
     - Old, time points
     - Old, simulated ns
     - New, time points
     - New, simulated ns
   * - one stage
     - 21,778
     - 105.8
     - 21,778
     - 105.8
   * - line ends and overlap pair
     - 7,971 and 6,350
     - 39.5 and 31.3
     - 11,031
     - 54.4
   * - margins at 40 and 60 %
     - 2,650 and 2,570
     - 12.6 and 12.3
     - 2,650 and 2,570
     - 12.6 and 12.3
   * - fine edges
     - 3,052
     - 14.7
     - 3,052
     - 14.7
   * - fine switch
     - 3,990
     - 204.4
     - 2,925
     - 204.4

The figures of the old bench and of the bench with the single line train at ss, both on the
schematic with ideal code sources:

.. list-table::
   :header-rows: 1

   * - Figure
     - Old
     - New
   * - ``line_min_ns``
     - 1.255
     - 1.256
   * - ``line_max_ns``
     - 8.773
     - 8.773
   * - ``overlap_codes`` (line, bands 7 and 8)
     - 4.238
     - 4.235
   * - ``stage_overlap_codes``
     - 3.786
     - 3.786
   * - ``coarse_cell_ps``, ``cell_ps``
     - 145.4, 113.9
     - 145.4, 113.9
   * - ``lsb_ps``, ``stage_lsb_ps``, ``vernier_step_ps``
     - 21.91, 5.477, 7.077
     - 21.91, 5.477, 7.077
   * - ``one_stage_residual_min_ps``, ``one_stage_residual_max_ps``
     - 26.33, 6.437
     - 25.99, 6.61
   * - old and new gate, down margin
     - 105.9, 499.2, -33.55 ps
     - 105.9, 499.2, -33.55 ps
   * - ``fine_edge_ps``, ``fine_partial_swings``
     - 542.4, 6
     - 542.4, 6
   * - ``edges_full``, ``edges_expected``, ``edges_lost``
     - 5, 5, 0
     - 5, 5, 0
   * - ``fine_node_min_v``
     - 1.540
     - 1.539
   * - CPU (user and system)
     - 760 s
     - 743 s

Every margin of every stage and step agreed to the printed picosecond. The old run was
``CORNER=ss python3 bench/stage.py --folder build/old/ss`` on the tree before these changes, and the
new one the same command on a tree whose line train took the preload as its lead edge, which at ss
read the same codes as the final train. The final train, run alone at ss with ideal code sources,
read code 0 at 1.25552 ns, 511 at 8.77301 ns and the overlap of bands 7 and 8 at 4.236 codes, in
203 s of CPU, and the line row of the time-point table is that run.

The final bench, with the single line train and the kit buffers, ran at every corner on the schematic
(``CORNER=<corner> python3 bench/stage.py --folder build/fin/<corner>``). At ss the run was the one
whose train took the preload as the lead edge, which reads ss as the final train does. The tt and ff
runs shared their cores with the down-step runs and with ``signoff sim``, so their CPU times are far
above what the same decks took alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff, old bench
   * - ``line_min_ns``, ``line_max_ns``
     - 0.9329, 6.305
     - 1.256, 8.773
     - 0.7189, 4.939
     - 0.7189, 4.939
   * - ``overlap_codes`` (bands 7 and 8), ``stage_overlap_codes``
     - 6.638, 6.176
     - 4.235, 3.787
     - 7.43, 7.17
     - 7.431, 7.17
   * - ``coarse_cell_ps``, ``lsb_ps``, ``vernier_step_ps``
     - 103.8, 17.21, 5.554
     - 145.4, 21.91, 7.077
     - 81.7, 14.15, 4.53
     - 81.7, 14.15, 4.533
   * - old and new gate, down margin (ps)
     - 234.1, 384.3, 201.9
     - 107.5, 499.2, -33.55
     - 321.4, 287.7, 262.6
     - 321.4, 287.7, 262.6
   * - ``fine_edge_ps``, ``fine_partial_swings``
     - 334.1, 0
     - 560.3, 5
     - 280.1, 0
     - 280.1, 0
   * - ``edges_full`` of ``edges_expected``, ``edges_lost``
     - 5 of 5, 0
     - 5 of 5, 0
     - 5 of 5, 0
     - 5 of 5, 0
   * - ``fine_node_min_v``
     - 1.621
     - 1.539
     - 1.705
     - 1.702
   * - time points, all runs
     - not counted
     - 44,006 (ideal sources)
     - 36,558
     - 39,230
   * - CPU (user and system)
     - 1061 s
     - 796 s
     - 893 s
     - 670 s

``signoff sim signoff/drover.toml stage --corner ss`` on one core, beside the ff run and a down-step
run on the same core, did not finish within the bench's 24 minutes of wall time then set, so it
measured no row. Run again on two cores with 26 minutes and nothing else of this bench's on them, it
took 998 s of CPU and 16.6 minutes, read the final train at ss (``overlap_codes`` 4.236, the other
figures as in the ss column above), met every row of bench stage but ``switch_down`` (-33.55 ps)
and printed that miss.

The time points at ss are 9 % fewer than the old bench's 48,361, and with the saved vectors the
bench should take about 600 s of CPU at ss on a lightly loaded machine against the old 760 s. That is
about 10 CPU-minutes, above the 9 of the plan, and no run here met 9 minutes. The one-stage train
(105.8 ns at ss) is now the largest part of the bench, and the line train the next.

Code pins through kit buffers
-----------------------------

With codecap's pins driven through kit buffers, one stage at ss read every code of its table within
0.03 ps of the run with ideal sources, and the line, the overlap and the down margin did not move.
The old-gate margin rose from 105.9 to 107.5 ps (``xs1``, 0 to 32 at 40 %). At fine 31 with the
vernier unit and 600 MHz, stage 3's fine node hardly swings from rail to rail at ss, so whether one
swing reaches both 10 and 90 % decides the figure: with the buffers one more swing did (partial swings
6 to 5), and it took 560 ps, so ``fine_edge_ps`` reads 560.3 ps where the ideal sources gave 542.4 ps.
Bench model's one-stage train and its tap-duty run use the same decks, and bench model was not run
again with them.

Down steps
----------

Bench downstep steps the whole line down at the band-top period with 40 % input duty (DR9, DR45). It
reads the band tops on one stage as bench stage's train reads them, four times fine 31 of a band read
after fine 0 of the band (or the vernier unit at code 0) and before fine 0 of the next band, and takes
the first band top between 300 and 600 MHz as bench stage's margin plan does. The band below the
chosen one must have been read, or the run fails. The line then starts at the landing code of that
crossing and takes the band crossing down to fine 27, a step up to fine 0 of the band above and the
walk step down to fine 0, one code a cycle, with one more cycle and a tail for the last edges to reach
ph360. Each input rising edge must give one full edge on each of ph0 to ph360, and a swing that turns
back before the far level is a runt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Period
     - Codes
     - Crossing down, worst stage
     - Walk step down, worst stage
     - Runts, lost edges
     - CPU
   * - tt
     - 1.8874 ns
     - 68, 59, 64, 32
     - 202 ps (stage 1)
     - -35 ps (stage 4)
     - 0, 0
     - 187 s
   * - ss
     - 1.9485 ns
     - 36, 27, 32, 0
     - -33 ps (stage 2)
     - -109 ps (stage 2)
     - 0, 0
     - 160 s
   * - ff
     - 1.7254 ns
     - 100, 91, 96, 64
     - 263 ps (stage 1)
     - 96 ps (stage 4)
     - 0, 0
     - 167 s

Every corner ran on the schematic with ``CORNER=<corner> python3 bench/downstep.py --folder
build/ds/<corner>``. Every run shared its core with a bench stage run, which raised its CPU time. With a
core of their own, earlier versions took 121 s at tt (two band-top points, each read as the first
code of the train) and 119 s at ss (six points, code 0 ahead of the vernier unit), and the ss run read
the same period and margins as the one above.

The walk step down reads negative margins at tt and ss, and the crossing down at ss. Every margin at
ff is positive. No phase output lost an edge or showed a runt at any corner, because a late select
change only cuts the tail of one high pulse. ``switch_down`` reads bench stage's down margin, which
covers the crossing alone, so it fails at ss (-33.55 ps) and passes at tt and ff, while
``downstep_runts`` and ``downstep_lost_edges`` pass. The bench's own ``down_margin_ps`` has no row.
The bench misses its budget of 1.5 CPU-minutes a corner on this machine.

The band-top period depends on how fine 31 of band 0 is read. Read as the first code of a two-code
train at ss, one stage gave 517.5 ps, against 487.1 ps after the vernier unit at code 0 in bench
stage's train, so four stages put the band-0 top at 2.070 or 1.949 ns where the line table holds
2.037 ns. The bench follows bench stage's reading.

Stage and line
--------------

Four stages were compared with the line at tt. The first one-stage deck fed ``xs1`` from a ``fine``
block at the same code, driven by an inverter. It read the line within 6 ps at codes 0, 31 and 511,
but its fine span was 475 ps in band 7 against 535 ps on the line, so it put the least band overlap
at 3.85 codes where the line has 6.91. The deck with ``xs0`` as the driver reads the line within
20 ps in bands 7, 8 and 15 and at code 0, and the overlap of bands 7 and 8 at 6.20 codes. In band 0,
where tap 0 passes the slow input edge straight to the fine driver, it reads fine 31 67 ps short.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Code
     - Line, ns
     - Four stages, fine block ahead
     - Four stages, ``xs0`` ahead
     - Line run
   * - 0
     - 0.9317
     - 0.9571
     - 0.9510
     - line ends
   * - 31
     - 1.5665
     - 1.5724
     - 1.4994
     - band 0 train, by hand
   * - 224
     - 3.1637
     - 3.1836
     - 3.1827
     - band 7
   * - 255
     - 3.6989
     - 3.6585
     - 3.7030
     - band 7
   * - 256
     - 3.5779
     - 3.5984
     - 3.5976
     - band 8
   * - 287
     - 4.1207
     - 4.0824
     - 4.1241
     - band 8
   * - 511
     - 6.3012
     - 6.3031
     - 6.3062
     - line ends

The fine-block deck is no longer used. Code 31 was read on the line in a two-code train at a 2.4 ns
period, the other codes in the runs listed below.

Runs
----

Every run below is schematic, on this machine, with its CPU time from ``/usr/bin/time`` (user and
system of the bench and its ngspice runs). Other benches shared the machine, which lengthened CPU
time.

.. list-table::
   :header-rows: 1
   :widths: 30 6 10 54

   * - Command
     - Corner
     - CPU
     - Result
   * - ``make stage-table-full CORNER=tt STAGE_BANDS=7-8``
     - tt
     - 1241 s
     - Bands 7 and 8 of the line (508 and 549 s), then the one-stage sweep of the fine-block deck.
       Band 7 spans 535 ps and band 8 543 ps, and the overlap of bands 7 and 8 is 6.91 codes. The
       fine steps lie between 15.4 and 23.6 ps, the largest at fine 15 to 16. Four stages of the
       fine-block deck were 25.1 ps short at code 287.

The CI benches were timed in the same way. Their figures at each corner are in the table that follows.

.. list-table::
   :header-rows: 1
   :widths: 30 6 10 54

   * - Command
     - Corner
     - CPU
     - Result
   * - ``CORNER=tt python3 bench/stage.py --folder build/h1/stage_tt2``
     - tt
     - 708 s
     - One stage 325 s, line ends 142 s, margins 75 s, fine edge 106 s, fine switch 60 s.
       ``overlap_codes`` 6.20, ``coarse_cell_ps`` 103.7, line 0.9317 and 6.301 ns, residual
       19.3 ps at code 0 and 5.1 ps at 511, old and new gate 234 and 384 ps, down step 202 ps,
       fine edge 334 ps with 5 of 5 edges, fine node minimum 1.621 V.
   * - ``CORNER=ss python3 bench/stage.py --folder build/h1/stage_ss``
     - ss
     - 671 s
     - One stage 324 s, line ends 148 s, margins 54 s, fine edge 82 s, fine switch 63 s.
       ``overlap_codes`` 3.77 on one stage (bands 7 and 8), ``coarse_cell_ps`` 145.5, line 1.255 and
       8.772 ns, residual 26.4 ps at code 0 and 8.1 ps at 511, old and new gate 106 and 499 ps, down
       step -34 ps (``xs2``, band 1 down to fine 27 of band 0), fine edge 544 ps with 5 of 5 full
       edges on ph360 and 6 partial swings on the fine nodes, fine node minimum 1.54 V.
   * - ``CORNER=ss python3 bench/stage.py --folder build/me/stagess``
     - ss
     - 810 s
     - The bench as CI runs it, with the line read at the four codes of the pair with the least
       one-stage overlap (154 s). ``overlap_codes`` 4.24 on the line at bands 7 and 8, where one stage
       reads 3.77. The other figures as in the run above.
   * - ``CORNER=ff python3 bench/stage.py --folder build/h1/stage_ff``
     - ff
     - 369 s, failed
     - One stage 265 s. The line-ends run stopped the bench: the first two edges at code 511 took
       4.9391 and 4.9243 ns, 15 ps apart against the 7 ps that the first-code check allows. The
       second of them loads code 0.
   * - ``CORNER=ff python3 bench/stage.py --folder build/me/stageff``
     - ff
     - 596 s
     - With 511 read on the edge before the loading one, before the overlap pair was read on the
       line. One stage 246 s, line ends 126 s, margins 83 s, fine edge 94 s, fine switch 55 s.
       ``overlap_codes`` 7.19 on one stage, ``coarse_cell_ps`` 81.7, line 0.719 and 4.939 ns, residual
       15.3 ps at code 0, old and new gate 321 and 288 ps, down step 262 ps, fine edge 280 ps with
       5 of 5 edges, fine node minimum 1.702 V.
   * - ``CORNER=tt python3 bench/model.py --dir build/h1/model_tt2``
     - tt
     - 440 s
     - One stage 290 s, detector 75 s, duty 68 s. Lock 184 cycles, relock 144, fail flag 1,
       bring-up failures 0, band_drift and fast_drift missed.
   * - ``CORNER=ss python3 bench/model.py --dir build/h1/model_ss2``
     - ss
     - 415 s
     - One stage 278 s, detector 74 s, duty 54 s. Lock 160 cycles, relock 88, fail flag 1,
       bring-up failures 0, no case missed.
   * - ``CORNER=ff python3 bench/model.py --dir build/h1/model_ff2``
     - ff
     - 383 s
     - One stage 242 s, detector 74 s, duty 59 s. Lock 208 cycles, relock 144, fail flag 1,
       bring-up failures 0, no case missed.

One stage for the loop model
----------------------------

Bench model builds the line's table from one stage at 43 points: fine 0 and fine 31 of every band,
each fine bit alone in bands 2 and 12, and the vernier unit at code 0 (DR42). A fine bit's share of its
band's span is taken from bands 2 and 12, linear in the band number, and each band scales the shares
by its own span. The points are read as one train beside the detector's bisection, with the low times
of bench stage. The high time at coarse 0 is 400 ps at tt and ff, and bench stage's 700 ps at ss and
at every corner moved off its definition. The train keeps only the vectors it reads. It steps at most
5 ps throughout, about 200 time points a simulated nanosecond at about 3.3 Newton iterations each, and
each code takes one cycle whose low time outlasts the stage delay, so the 43 points take 99 ns of
simulated time at tt and most of the bench's CPU.

The train was compared at tt with bench stage's settings at the same 43 points, read in two trains
split at band 12. Every code read inside a train in both runs agreed within 0.68 ps a stage, and the
vernier unit within 0.28 ps. Code 383 read 3.04 ps longer in the model's train than as the last point
of the first comparison train. A code on the last edge of a train reads about 3 ps shorter than inside
one (351 read 2.5 ps short as the last point of a first attempt with two trains), and the model's
train ends at code 511, as the comparison did.

With fine 31 of every band, band 0 of one stage spans 137.5 ps at tt, against 129.8 to 135.9 ps in
bands 1 to 15, and 166.7 ps at ss, the same as band 1. Four such stages put band 0 at 667 ps at ss
where the line measures 782 ps, the difference between four stages and the line that DR53 records.
The model's band_drift and fast_drift cases therefore still miss at ss, with a skip of 6.26
LSB across bands 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 30 6 10 54

   * - Command
     - Corner
     - CPU
     - Result
   * - ``decks.stage_sweep`` at the 43 points, bench stage's settings, trains of 30 and 13 points
     - tt
     - 438 s
     - The comparison table. Band 0 spans 137.1 ps.
   * - ``signoff sim signoff/drover.toml model --corner tt``, two trains of 28 and 15 points, 400 ps
     - tt
     - 429 s
     - One stage 144 and 165 s, detector 48 s, duty 67 s. Lock 184 cycles, relock 88, fail flag 1,
       bring-up failures 0, fast_drift missed.
   * - The same, one train, 400 ps
     - tt
     - 349 s
     - One stage 242 s, detector 43 s, duty 58 s. Lock 184 cycles, relock 88, fail flag 1, bring-up
       failures 0, fast_drift missed.
   * - The same, one train, 700 ps, with another bench model run beside it
     - tt
     - 441 s
     - The same rows as with 400 ps.
   * - The same, one train, 400 ps
     - ss
     - 372 s, failed
     - The third edge, at code 0 with the vernier unit just before the step to fine 31, was lost in
       ``xs0``: 43 edges on ``p0`` for 44 input edges.
   * - The same, one train, 700 ps
     - ss
     - 407 s
     - One stage 298 s, detector 45 s, duty 59 s. Lock 160 cycles, relock 88, fail flag 1, bring-up
       failures 0, band_drift and fast_drift missed.
   * - The same, one train, 400 ps
     - ff
     - 367 s
     - One stage 307 s and detector 112 s of wall time, both on one core, duty 57 s. Lock 208 cycles,
       relock 88, fail flag 1, bring-up failures 0, ripple missed (9.1 ps from the clean run).

Every run was on the schematic, and other benches shared the machine, which lengthened CPU time. The
bench's budget is 5 CPU-minutes a corner (DR54), and no run above meets it.

Switch margins over every step
------------------------------

``make stage-margins`` runs every walk step and every band crossing on the whole line at 40 and 60 %
duty, in all four stages (schematic, one run after another, other benches on the machine).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - least old-gate margin
     - 209.8 ps
     - 107.4 ps
     - 259.1 ps
   * - least new-gate margin
     - 364.5 ps
     - 482.7 ps
     - 284.0 ps
   * - least down-step margin (DR9)
     - 202 ps
     - -33.6 ps
     - 262.5 ps
   * - CPU
     - 1075 s
     - 787 s
     - 1260 s

Every gate margin is positive at every corner. The CI bench, which runs the steps at the shortest
period on one stage, read the old gate 234, 106 and 321 ps and the new gate 384, 499 and 288 ps at tt,
ss and ff, so on the whole line the least old-gate margin lies up to 62 ps lower than the CI figure,
at other steps or stages than the CI bench runs.

Whole line table at tt
----------------------

The line at every code at tt ran as four runs side by side, one for each quarter of the bands
(``CORNER=tt python3 bench/stage.py --folder build/stage/table-full/tt-A-B --table-full A-B``, the
command of ``make stage-table-full`` with ``STAGE_BANDS=A-B``), 2716, 2751, 2867 and 3208 s of CPU,
11,542 s in all, 500 to 800 s a band. Every band is monotonic. The line runs from 0.933 ns at code 0
to 6.306 ns at 511, the largest coarse cell is 105.1 ps, and the fine steps lie between 5.5 and
34.1 ps. The band overlaps, in fine codes of the upper band:

.. list-table::
   :header-rows: 1

   * - Bands
     - 0/1
     - 1/2
     - 2/3
     - 3/4
     - 4/5
     - 5/6
     - 6/7
     - 7/8
     - 8/9
     - 9/10
     - 10/11
     - 11/12
     - 12/13
     - 13/14
     - 14/15
   * - Overlap
     - 12.33
     - 13.51
     - 13.79
     - 6.97
     - 13.87
     - 14.13
     - 19.28
     - 6.91
     - 8.93
     - 14.01
     - 14.06
     - 8.08
     - 14.11
     - 14.26
     - 19.30

The least is at bands 7 and 8, the pair that the CI bench reads on the line (6.66 codes there, from a
four-code train), and the largest, 19.3 codes, at bands 6/7 and 14/15.
Four stages of the one-stage deck read the line 19 to 20 ps long at the band starts of bands 7, 8 and
15, and 87 ps short at code 31.

Whole line table at ss and ff
-----------------------------

The line at every code at ss and at ff ran as six runs side by side, of two or three bands each
(``CORNER=ss python3 bench/stage.py --folder build/stage/table-full/ss-A-B --table-full A-B``), on the
schematic of the stage that the tt table measured. The runs took 9,611 s of CPU at ss (395 to 580 s a
band) and 7,823 s at ff, each with its trailing one-stage sweep. Every band is monotonic at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line, codes 0 and 511
     - Largest coarse cell
     - Fine steps
     - Least overlap
     - Four stages of one, worst
   * - ss
     - 1.256 and 8.773 ns
     - 146.0 ps
     - 8.0 to 40.4 ps
     - 4.27 codes (bands 3/4)
     - 86.8 ps short at code 31
   * - ff
     - 0.719 and 4.939 ns
     - 82.5 ps
     - 4.9 to 27.2 ps
     - 8.42 codes (bands 7/8)
     - 64.7 ps short at code 31

The band overlaps, in fine codes of the upper band, follow the pattern of tt at every corner:

.. list-table::
   :header-rows: 1

   * - Bands
     - 0/1
     - 1/2
     - 2/3
     - 3/4
     - 4/5
     - 5/6
     - 6/7
     - 7/8
     - 8/9
     - 9/10
     - 10/11
     - 11/12
     - 12/13
     - 13/14
     - 14/15
   * - tt
     - 12.33
     - 13.51
     - 13.79
     - 6.97
     - 13.87
     - 14.13
     - 19.28
     - 6.91
     - 8.93
     - 14.01
     - 14.06
     - 8.08
     - 14.11
     - 14.26
     - 19.30
   * - ss
     - 9.03
     - 11.33
     - 11.68
     - 4.27
     - 11.85
     - 12.06
     - 17.78
     - 4.31
     - 6.59
     - 12.13
     - 12.11
     - 5.56
     - 12.23
     - 12.34
     - 17.80
   * - ff
     - 12.72
     - 14.71
     - 15.15
     - 8.45
     - 15.13
     - 15.50
     - 20.57
     - 8.42
     - 10.21
     - 15.21
     - 15.39
     - 9.44
     - 15.37
     - 15.63
     - 20.56

The three tables are kept, merged by band, in sizing/tables/line_tt.csv, line_ss.csv and line_ff.csv,
from which ``sizing/landing.py`` takes the logic's band landings (doc/design_review.rst, S1).

Whole line tables with mux16's leaves decoded by group
------------------------------------------------------

After mux16's leaves were decoded by group (DR55), the line at every code ran again at tt, ss and ff,
``make stage-table-full CORNER=c`` for the three corners at once on one pool of eight ngspice slots,
beside the crossings of doc/crossings.rst (17,115 s, 19,424 s and 14,765 s of CPU at tt, ss and ff,
each with its one-stage sweep; the machine was fully loaded, so these are long). At ss the run stopped
in band 15, and the top codes of bands 11 to 14 read fine steps that fell to 18.7, 15.0, 6.6 and
-19.9 ps at fine 31: the trains' pulses shrank to nothing over the line there (doc/failures.rst).
Bands 9 to 15 at ss were read again with 1.5 ns high times (``--train-high 1.5``; 1,468 to 1,776 s a
band side by side, 1,662 s for band 15 alone). Band 9, where the old train's steps were even, read the
same within 0.15 ps, and band 14's fine 30 moved by 40.4 ps. The ss table takes bands 0 to 8 from the
first run, read again from its saved trains, and bands 9 to 15 from the second and third. Every band
is monotonic at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line, codes 0 and 511
     - Largest coarse cell
     - Fine steps
     - Least overlap
   * - tt
     - 0.934 and 6.037 ns
     - 101.8 ps (0 to 32)
     - 16.0 to 25.5 ps
     - 13.12 codes (bands 0/1)
   * - ss
     - 1.263 and 8.407 ns
     - 141.0 ps (0 to 32)
     - 19.1 to 29.3 ps
     - 9.11 codes (bands 0/1)
   * - ff
     - 0.720 and 4.719 ns
     - 79.4 ps (0 to 32)
     - 13.5 to 20.4 ps
     - 13.64 codes (bands 0/1)

Every coarse cell now carries one loaded tap, so the overlaps are even: 13.72 to 13.82 codes at tt,
11.57 to 11.65 at ss and 15.04 to 15.16 at ff from bands 1/2 to 14/15, with the least at bands 0/1,
where t1 is the only tap of leaf 1 and the step from code 0 to 32 keeps its load (DR70). Against the
earlier mux the least overlap at ss rose from 4.27 (bands 3/4) to 9.11 codes and the maximum line fell
from 8.773 to 8.407 ns at ss and from 4.939 to 4.719 ns at ff. The band landings that
``sizing/landing.py`` takes from these tables are 12 after a skip up from band 0 and 14 after every
other (tt 13/14, ss 9/12, ff 14/15), where the earlier tables gave 7 to 19. The logic bench's
parameter sets (``bench/logic_params.py``) and the RTL bench's line (tb/line_model.sv, its stage,
mean cell, span and band starts) are taken from the same tables.

``signoff sim`` of bench model at ss on the same stage read the line rows from its own train:
line_min 1.263 ns, line_max 8.4065 ns, band overlap 8.32 codes at bands 0/1, coarse cell 141.0 ps,
lock in 160 cycles and relock in 112, with no model case missed. Bench stage at ss read old and new
gate margins of 101.8 and 516.2 ps, a down-step margin of 6.88 ps (-22.87 ps before), a fine node
edge of 542.1 ps with no partial swing (6 before) and no lost edge; bench hold at ss read no runt.
These three runs shared the machine with each other.
