Peripheral sweeps
=================

The harmonic samplers, the divider with the reference stopped, and the line gate are checked in the
sign-off by one short case each, at every corner. The sweeps that chose those cases, and the long runs
that the sign-off no longer carries, run as make targets and are recorded here. Every figure on this
page is from the schematic netlists under ``spice/`` with the corner models of ``bench/common.py``,
one ngspice run on one thread at a time. CPU time is the user plus system time of the bench and its
ngspice runs, read with ``/usr/bin/time -v``.

Short cases in the sign-off
---------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Step
   * - ``sampler``
     - The four phase buffers, the detector and hcheck, fed from sources as by a line at true lock
       (600 MHz, 40 % duty), at 2T (600 MHz, 60 %) and at T/2 (400 MHz, 60 %).
     - 5 ps
   * - ``stopped`` (``bench/stopped.py --only stop``)
     - The whole core from S5 at code 0. The reference stops for 20 us high in S3 and for 20 us low
       in S6 of the first update, and the run ends as the second update starts. It counts clk_loop,
       window, line and phase edges during each stop, the clk cycles across both stops, one load and
       one sample window around their edges, and reads the mean supply power over each stop.
     - truncation error alone, at most 1 us
   * - ``hold`` (``bench/stopped.py --only line``)
     - inbuf, lgate, the line, div8 and codecap from power-up with the selects of every stage empty,
       released in the first update and held again after six cycles, then held and released at 0.55,
       0.56 and 0.57 of the period after a source rising edge. It counts runts and missing phase edges.
     - at most 40 ps

The stop and line runs count edges and check the windows against a 200 ps margin, so
neither reads a timing to a few picoseconds. The stop run has no step limit while switching, and
1 us steps hold the cost of both 20 us stops to about 200 time points, most of them in the first
20 ns of each stop. A shorter stop would save little, since the steps in the middle of a stop are few.

The sampler cases are the cases of least margin of their kind in the sweep below. At true lock
ph270 falls (duty - 0.25) T after the 0° edge, so 40 % duty at 600 MHz leaves the samplers their least
margin at every corner. At T/2 ph270 falls (duty - 0.625) T after it, so 60 % duty at 400 MHz is the
worst. At 2T the divided check has least margin at 600 MHz, with 60 % duty worst at ss by 30 ps and
within 1 ps of 50 % at tt and ff. The 3T and 4T cases stay in the sweep only.

.. list-table:: CPU seconds of each bench (one bench at one corner at a time)
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - ``sampler`` (3 cases)
     - 18.9
     - 18.6
     - 21.1
   * - ``stopped`` and ``hold`` (stop run and line run)
     - 126.7
     - 110.1
     - 161.9
   * - Both
     - 145.6
     - 128.7
     - 183.0

The stop run took 53, 43 and 55 s of wall time at tt, ss and ff, and the line run 73, 67 and 107 s.
The commands were ``CORNER=X python3 bench/sampler.py`` and ``CORNER=X python3 bench/stopped.py``.

.. list-table:: Figures of the short cases
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wrong_patterns
     - 0
     - 0
     - 0
   * - margin_lock_ps
     - 136.5
     - 148.7
     - 100.9
   * - margin_2t_ps
     - 799.1
     - 798.1
     - 803.3
   * - margin_half_ps
     - 118.3
     - 163.9
     - 90.7
   * - stopped_edges
     - 0
     - 0
     - 0
   * - stopped_uw (high / low stop)
     - 5.66 / 5.67
     - 5.99 / 6.04
     - 9.77 / 10.18
   * - hold_runts
     - 0
     - 0
     - 0
   * - powerup_missing_edges
     - 0
     - 0
     - 0

The T/2 case at ff keeps 90.7 ps between the ph270 sampler's clock and the falling ph270 edge, less
than the 100 ps that DR18 asks of every harmonic sampling instant. The true-lock margin at ff, 100.9 ps,
is set by the result latch of hcheck and is the same at every frequency and duty.

The stopped power is read from the stop run. The operating point of the whole core with the
reference held high gave 5.663 uW at tt, as the stop run does, but with the reference held low it
settled with samplers and hcheck latches balanced between their states (260 uW) unless every latch
was steered, and the two points cost 35 to 55 s of CPU.

Planted divider fault
---------------------

``tests/cases/fault_div8_dynamic_slave.patch`` leaves out the keeper of div8's slave latch. Applied to
a copy of the tree without ``build/``, the stop run (``CORNER=X python3 bench/stopped.py --only stop`` in
the copy) gave the figures below. The slave node leaks far enough to flip only at ss, where the
planted fault is caught.

.. list-table::
   :header-rows: 1

   * - Corner
     - stopped_edges
     - stopped_uw (high / low stop)
     - CPU, s
   * - tt
     - 0
     - 5.66 / 5.67
     - 53.4
   * - ss
     - 1
     - 14.22 / 6.06
     - 42.1
   * - ff
     - 0
     - 13.25 / 10.21
     - 58.7

Sampler sweep
-------------

``make sampler-sweep`` runs ``bench/sampler.py --sweep`` at each corner of ``SWEEP_CORNERS`` (tt ss ff):
true lock from 300 to 600 MHz in 50 MHz steps, 2T from 450 to 600 MHz, T/2 from 300 to 400 MHz,
and 3T and 4T where the longest line reaches them, each at 40, 50 and 60 % duty with 15 ps of pulse
widening a stage. No case failed to run and no pattern was wrong.

.. list-table:: Least margin of each kind, ps, and its case
   :header-rows: 1

   * - Kind
     - tt
     - ss
     - ff
   * - true lock
     - 136.4 (every case, hcheck result latch); samplers 194.3 at 600 MHz, 40 %
     - 148.7 at 600 MHz, 40 %
     - 100.9 (every case, hcheck result latch); samplers 221.9 at 600 MHz, 40 %
   * - 2T
     - 798.4 at 600 MHz, 50 %
     - 798.1 at 600 MHz, 60 %
     - 802.7 at 600 MHz, 50 %
   * - T/2
     - 118.3 at 400 MHz, 60 %
     - 163.9 at 400 MHz, 60 %
     - 90.7 at 400 MHz, 60 %
   * - 3T
     - 164.2 at 600 MHz, 40 %
     - 118.7 at 600 MHz, 40 %
     - 191.8 at 600 MHz, 40 %
   * - 4T
     - not reached
     - 140.4 at 500 MHz, every duty
     - not reached

.. list-table:: Runs
   :header-rows: 1

   * - Corner
     - Cases
     - CPU, s
     - Command
   * - tt
     - 51
     - 358.4
     - ``make sampler-sweep SWEEP_CORNERS=tt``
   * - ss
     - 69
     - 491.1
     - ``CORNER=ss python3 bench/sampler.py --sweep``
   * - ff
     - 45
     - 327.8
     - ``CORNER=ff python3 bench/sampler.py --sweep``

Stopped reference at 110 °C
---------------------------

``make stopped`` runs ``bench/stopped.py --all-phases`` at ss and at ff, both at 110 °C: the stop run
and the line run with holds and releases at six phases (0, 0.25, 0.55, 0.56, 0.57 and 0.75 of the
period). Both corners pass every count. The stopped power at ff and 110 °C is above the 20 uW of the
stretch row stopped_power, which the sign-off reads at ff and 25 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 110 °C
     - ff, 110 °C
   * - stopped_edges
     - 0
     - 0
   * - clk cycles between clk_loop rises
     - 8
     - 8
   * - gated sampler edges per update
     - 1
     - 1
   * - stopped power, high / low stop, uW
     - 5.99 / 6.04
     - 97.8 / 112.5
   * - hold_runts
     - 0
     - 0
   * - powerup_missing_edges / missing edges after the holds
     - 0 / 0
     - 0 / 0
   * - release, cycles from line_en to the first lclk fall
     - 2.04
     - 2.04
   * - CPU, s
     - 179.6
     - 188.9

Held jump
---------

``make jump`` runs ``bench/jump.py`` at each corner of ``JUMP_CORNERS`` (tt ss ff): the jump from code 0
to 480 and back with the line held, at 300, 450 and 600 MHz and 40 and 60 % duty. Each case is an
edge-count run of seven updates at a 40 ps maximum step and a separate lgate timing run at a 5 ps
step. A case at 600 MHz took 149 to 171 s for its count run and 50 s for its timing run at tt, more
than the whole budget of the short benches, so the jump has no case in the sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - runts, cut pulses and extra edges
     - 0
     - 16 (2 runts, 14 cut pulses)
     - 0
   * - missing edges
     - 0
     - 42
     - 0
   * - stage-4 coarse bits wrong after a release
     - 0
     - 0
     - 0
   * - lgate change after the clk rise, least, ps
     - 156.1
     - 224.2
     - 120.9
   * - lgate change before the clk fall, least, ps (600 MHz, 40 %)
     - 464.7
     - 374.1
     - 518.5
   * - line_en setup to the falling edge that took it, least, ps
     - 42.6
     - 78.7
     - 127.9
   * - line_en hold after the falling edge before it, least, ps
     - -46.8
     - 137.1
     - -20.8
   * - lgate delay, ps
     - 28.3
     - 38.1
     - 20.6
   * - release, most cycles
     - 2.03
     - 1.94
     - 2.02
   * - CPU, s
     - 1456.7
     - 1257.3
     - 1440.5

The runs were ``make jump JUMP_CORNERS=X`` at each corner. The ss run fails.

With mux16's empty-select defaults at 0.84 um (DR49, since taken out again), ss was run again (``make jump
JUMP_CORNERS=ss`` of 6025fec, schematic, one core, other runs sharing the machine). It counts 17 runts
and cut pulses (2 runts, 15 cut pulses), no extra edge, 40 missing edges and no wrong coarse bit, for
1,270 s of user and 26 s of system CPU. Its lgate figures are those of the table to within 0.5 ps
(224.6 ps after the rise, 373.9 ps before the fall, 78.7 ps of setup, 137.1 ps of hold, 38.2 ps of
delay, 1.94 cycles of release). With the defaults back at 0.42 um, ``make jump JUMP_CORNERS=ss`` of bb26041 (schematic, one core,
other runs sharing the machine) read the table's ss column again: 2 runts, 14 cut pulses, 42 missing
edges and no wrong coarse bit, with the same lgate figures to 0.05 ps, for 1,131 s of user and 14 s
of system CPU. With mux16's empty-select defaults as single pulls gated by static select gates and
the memoryless sampler (``make jump JUMP_CORNERS=ss`` of 31e7f07, schematic, one core, other runs
sharing the machine) it reads no runt, 14 cut pulses, 42 missing edges and no wrong coarse bit, with
the same lgate figures to 0.1 ps, for 1,248 s of user and 23 s of system CPU. Its misses are those of
the open failure in doc/failures.rst: at code 480 a 40 % duty pulse shrinks along the line at 450
and 600 MHz, and the gate itself makes no runt.

At 450 MHz and 40 % duty line_en changes about when the falling edge reaches lgate. At tt and ff one
change came 46.8 and 20.8 ps ahead of a falling edge and was taken by the next one, so its hold figure
is negative, and the gate still changed inside a high half.
