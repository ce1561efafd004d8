Crossings of the ranges
=======================

``make -k -j4 crossings`` (``mk/crossings.mk``) runs each block's shortest bench once, outside CI, at
the crossings of the ranges that the sign-off corners leave out: ss at 25 C (``ss_25c``), ff at 110 C
and 1.71 V (``ff_110c_1.71v``), and the passives against the transistors, ss with res and cap low
(``ss_rclow``) and ff with them high (``ff_rchigh``). ``bench/common.py`` moves a corner by the
variables TEMP, VDD and RC and names it after what moved. The benches are ``stage`` (the stage, mux,
fine load, register and codecap), ``sampler`` (cgate, saff, hcheck and vref), ``stopped --only stop``
(div8 and the core with the reference stopped) and ``stopped --only line`` (lgate and the line at
power-up and at holds), in the same short forms as in CI. Every figure is from the schematic. The runs
were made on commit f232ea6 (mux16's gated empty-select defaults, the memoryless sampler and bench
stage's 6 ps trains), four at a time on six cores, with ``make -k -j4 crossings`` and
``NGSPICE_SLOTS=6``, except bench stage at ss and 25 C, which is from ``CORNER=ss TEMP=25
bench/stage.py`` of b51b870 (its line train's longer preload, below; one core, other runs sharing the
machine).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_25c
     - ff_110c_1.71v
     - ss_rclow
     - ff_rchigh
   * - ``line_min_ns`` (at most 1.50)
     - 1.243
     - 0.878
     - 1.256
     - 0.719
   * - ``line_max_ns`` (at least 3.67)
     - 8.493
     - 5.878
     - 8.749
     - 4.929
   * - ``overlap_codes`` (at least 4)
     - 4.46
     - 8.04
     - 4.39
     - 7.75
   * - ``coarse_cell_ps`` (at most 200)
     - 139.1
     - 95.3
     - 143.5
     - 80.5
   * - old / new select gate margin, ps (positive)
     - 136 / 507
     - 256 / 375
     - 109 / 503
     - 318 / 281
   * - ``edges_lost`` at fine 31 (0)
     - 0
     - 0
     - 0
     - 0
   * - fine node edge, ps (DR15, under 200); partial swings
     - 448; 18
     - 356; 0
     - 543; 6
     - 280; 0
   * - down-step margin at 40 % duty, ps (DR9, no row)
     - -37
     - 186
     - -32
     - 256
   * - ``wrong_patterns`` (0)
     - 0
     - 0
     - 0
     - 0
   * - sampler margins at lock, 2T, T/2, ps
     - 161, 832, 152
     - 131, 797, 116
     - 149, 798, 164
     - 101, 803, 91
   * - ``stopped_edges`` (0); clk cycles between clk_loop rises
     - 0; 8
     - 0; 8
     - 0; 8
     - 0; 8
   * - ``stopped_uw`` (stretch row, at most 20)
     - 4.33
     - 75.3
     - 7.62
     - 8.39
   * - ``hold_runts`` (0); ``powerup_missing_edges`` (0)
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - CPU of stage / sampler / stop / hold, s
     - 863 / 17 / 48 / 82
     - 791 / 15 / 46 / 89
     - 751 / 19 / 45 / 79
     - 805 / 16 / 57 / 92

The hold at ss and 25 C stopped on the tree before (commit d2cba4d) with 'line run: start level 1.169
V is neither low nor high': two periods before the power-up release, where its judge starts, ph180
was still swinging (1.42 V at 1 ns, 0.31 V at 2 ns, 1.71 V at 3 ns) as the forced empty-select state of
the stages relaxed by leakage, which is lower at 25 C than at 110 C (DR49). With the gated defaults it
reads no runt and no missing edge. Whether ph180 swings during the hold at a real power-up, whose
supply ramp is far slower, is not simulated.

At ss and 25 C bench stage first stopped in the train that reads the line's ends and the
least-overlap pair (codes 224, 255, 256 and 287) with '10 edges on ph0 and 13 on ph360 for 10 input
edges', on f232ea6 and alike on f61fb63 (before the gated defaults and the sampler change) at 5 and 6
ps. With the phases and codecap's outputs saved, codecap kept the operating point's code 0 through
the train's 0.4 ns preload pulse and took the first code only at the first train edge, so every stage
stepped up while its input was high and the line made extra edges. A 0.9 ns preload loaded the code
at the preload and the train read 10 edges on both phases. Fix: the line train's preload low is half a
600 MHz period, no shorter than the reference's own low time. At tt, ss and ff the bench then read
its line figures within 0.001 codes and 0.001 ns of the CI of 483bc02.

What holds: every stage row, the switch margins, the edge count at fine 31, the harmonic patterns and
the stopped-reference edges hold at every crossing. The passives barely move anything: their wire
loads in the netlists are fixed capacitors, and only the MIM dummy on ph360 and vref's poly divider
and MIM capacitors follow the res and cap corner.

What fails or is short, and stays listed in ``signoff/pending``:

- The fine node edge is over DR15's 200 ps at every crossing that measured it, the miss listed as
  fine-edge; ph360 keeps all its edges.
- The down-step margin at ss_25c (-37 ps) and ss_rclow (-32 ps) was the DR45 miss of row switch_down, then listed under
  drover:spec:switch_down; after the mux change it reads -1.2 and +6.8 ps (the section below).
- The sampler's T/2 margin at ff_rchigh (90.7 ps) is the same as at ff, listed as sampler-half-ff.
- The stopped power at ff, 110 C and 1.71 V (75.3 uW) is over the stretch row's 20 uW, as at 1.89 V
  (stopped-power-hot).

Bench stage and the hold after the mux change
---------------------------------------------

After mux16's leaves were decoded by group (DR55), bench stage and the hold ran again at the four
crossings, ``make -k -j8`` of the eight targets ``crossing-stage-NAME`` and ``crossing-hold-NAME``,
schematic, on the working tree that became the commit giving mux16 its decode by group. They shared
one pool of eight ngspice slots with three ``make stage-table-full`` runs, so their CPU times are
long. The sampler and the stopped reference were not run again: neither deck's figures depend on
which leaves of the mux are open beyond the line's delay. Bench stage no longer prints the line
rows, which bench model reads, and bench model was not run at the crossings, so the line figures of
the first table are from the earlier stage.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_25c
     - ff_110c_1.71v
     - ss_rclow
     - ff_rchigh
   * - old / new select gate margin, ps (positive)
     - 130 / 518
     - 247 / 384
     - 102 / 516
     - 319 / 310
   * - ``edges_lost`` at fine 31 (0)
     - 0
     - 0
     - 0
     - 0
   * - fine node edge, ps (DR15, under 200); partial swings
     - 482; 12
     - 356; 0
     - 542; 0
     - 280; 0
   * - down-step margin at 40 % duty, ps (row switch_down at the sign-off corners)
     - -1.2
     - 182.9
     - 6.8
     - 253.0
   * - ``hold_runts`` (0); ``powerup_missing_edges`` (0); ``hold_missing_edges``
     - 0; 0; 0
     - 0; 0; 0
     - 0; 0; 0
     - 0; 0; 0
   * - CPU of stage / hold, s
     - 417 / 87
     - 460 / 94
     - 404 / 81
     - 409 / 86

The power-up hold and the holds read no runt and no missing edge at any crossing, with the unselected
group nodes now held by their pfets. The band-crossing down step moved from -37 to -1.2 ps at ss and
25 C and from -32 to +6.8 ps at ss_rclow; which part of the change moved it (the decode's gate in the
select path, or the three taps that no longer carry an open leaf) was not run apart. The -1.2 ps at ss and 25 C is listed in ``signoff/pending`` (switch-down-rest) with the walk
step down of DR59. The fine node edge is still over 200 ps at every crossing (fine-edge).

Floor-plan schematic at ss and 25 C and at ss_rclow
---------------------------------------------------

After the floor-plan wire estimates and the sizes that carry them (doc/floorplan.rst, commit 149dbfd),
bench stage ran again at the two crossings where it had been closest, each alone on one core with other
benches sharing the machine (``CORNER=ss TEMP=25 bench/stage.py`` and ``CORNER=ss RC=low
bench/stage.py``), and the hold at ss and 25 C (``CORNER=ss TEMP=25 bench/stopped.py --only line``).
Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_25c
     - ss_rclow
   * - ``old_gate_margin_ps`` (at least 0)
     - 100.0
     - 74.67
   * - ``new_gate_margin_ps`` (at least 0)
     - 535.6
     - 539.5
   * - down-step margin at 40 % duty, ps (row switch_down at the sign-off corners)
     - 23.94
     - 10.58
   * - fine node edge, ps (DR15, under 200); partial swings
     - 415.3; 0
     - 470.6; 0
   * - ph360 edges lost at fine 31, 600 MHz, 40 % duty
     - 0
     - 0
   * - fine node minimum after fine 0 to 31, V
     - 1.541
     - 1.541
   * - ``hold_runts``; ``powerup_missing_edges``; ``hold_missing_edges``
     - 0; 0; 0
     - not run
   * - CPU of stage / hold, s
     - 367 / 99
     - 341 / not run

The band-crossing down step at ss and 25 C moved from -1.2 to 23.94 ps, and the fine node no longer
turns back short of 90 % there (12 partial swings before). ff_110c_1.71v and ff_rchigh were not run
again on this schematic.
