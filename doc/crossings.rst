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
were made on 2026-12-23 on commit d2cba4d with the corner variables added, four at a time.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_25c
     - ff_110c_1.71v
     - ss_rclow
     - ff_rchigh
   * - ``line_min_ns`` (at most 1.50)
     - 1.242
     - 0.877
     - 1.255
     - 0.719
   * - ``line_max_ns`` (at least 3.67)
     - 8.515
     - 5.892
     - 8.772
     - 4.939
   * - ``overlap_codes`` (at least 4)
     - 4.09
     - 7.77
     - 4.24
     - 7.42
   * - ``coarse_cell_ps`` (at most 200)
     - 141.7
     - 96.7
     - 145.4
     - 81.8
   * - old / new select gate margin, ps (positive)
     - 135 / 504
     - 247 / 377
     - 106 / 499
     - 321 / 288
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
     - -38
     - 188
     - -34
     - 262
   * - ``wrong_patterns`` (0)
     - 0
     - 0
     - 0
     - 0
   * - sampler margins at lock, 2T, T/2, ps
     - 161, 832, 152
     - 130, 810, 116
     - 149, 798, 164
     - 110, 811, 91
   * - ``stopped_edges`` (0); clk cycles between clk_loop rises
     - 0; 8
     - 0; 8
     - 0; 8
     - 0; 8
   * - ``stopped_uw`` (stretch row, at most 20)
     - 4.33
     - 73.6
     - 7.56
     - 8.31
   * - ``hold_runts`` (0); ``powerup_missing_edges`` (0)
     - 0; 0 (see below)
     - 0; 0
     - 0; 0
     - 0; 0
   * - CPU of stage / sampler / stop / hold, s
     - 737 / 14 / 45 / 60
     - 729 / 12 / 53 / 62
     - 722 / 12 / 56 / 55
     - 781 / 14 / 53 / 64

The hold at ss and 25 C first stopped with 'line run: start level 1.169 V is neither low nor high':
two periods before the power-up release, where its judge starts, ph180 was still swinging (1.42 V at
1 ns, 0.31 V at 2 ns, 1.71 V at 3 ns) as the forced empty-select state of the stages relaxed by leakage,
which is lower at 25 C than at 110 C (DR49). With mux16's empty-select defaults as single pulls gated
by static gates of the select lines (doc/failures.rst), ``make crossing-hold-ss_25c`` reads no runt and
no missing edge (71 s of CPU, on the schematic of the merge of those defaults with the memoryless
sampler); the other crossings were not run again on that schematic. Whether ph180 swings during the
hold at a real power-up, whose supply ramp is far slower, is not simulated.

What holds: every stage row, the switch margins, the edge count at fine 31, the harmonic patterns and
the stopped-reference edges hold at every crossing. The passives barely move anything: their wire
loads in the netlists are fixed capacitors, and only the MIM dummy on ph360 and vref's poly divider
and MIM capacitors follow the res and cap corner.

What fails or is short, and stays listed in ``signoff/pending``:

- The fine node edge is over DR15's 200 ps at every crossing (448 ps with 18 partial swings at
  ss_25c), the miss listed as fine-edge; ph360 keeps all its edges.
- The down-step margin at ss_25c (-38 ps) and ss_rclow (-34 ps) is the DR45 miss of row switch_down,
  listed under drover:spec:switch_down.
- The sampler's T/2 margin at ff_rchigh (90.7 ps) is the same as at ff, listed as sampler-half-ff.
- The stopped power at ff, 110 C and 1.71 V (73.6 uW) is over the stretch row's 20 uW, as at 1.89 V
  (stopped-power-hot).
