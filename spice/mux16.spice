.subckt mux16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ea0 ea1 ea2 ea3 fa0 fa1 fa2 fa3 eb0 eb1 eb2 eb3 fb0 fb1 fb2 fb3 out vdd vss

* leaf 4:1 gates, position p = 4j + m holds tap gray2bin(p) and opens on ea_m
xnl0 t0 ea0 g0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ 0.65/1.3 so a selected tap charges its group node quickly, each tap carries about 1.5 fF
xpl0 t0 fa0 g0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl1 t1 ea1 g0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl1 t1 fa1 g0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl2 t3 ea2 g0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl2 t3 fa2 g0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl3 t2 ea3 g0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl3 t2 fa3 g0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl4 t7 ea0 g1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl4 t7 fa0 g1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl5 t6 ea1 g1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl5 t6 fa1 g1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl6 t4 ea2 g1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl6 t4 fa2 g1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl7 t5 ea3 g1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl7 t5 fa3 g1 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl8 t15 ea0 g2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl8 t15 fa0 g2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl9 t14 ea1 g2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl9 t14 fa1 g2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl10 t12 ea2 g2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl10 t12 fa2 g2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl11 t13 ea3 g2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl11 t13 fa3 g2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl12 t8 ea0 g3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl12 t8 fa0 g3 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl13 t9 ea1 g3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl13 t9 fa1 g3 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl14 t11 ea2 g3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl14 t11 fa2 g3 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xnl15 t10 ea3 g3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpl15 t10 fa3 g3 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* restoring inverters, so out is the inverted tap
xnr0 r0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ drives a root gate and, through it, the fine driver
xpr0 r0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38
xnr1 r1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xpr1 r1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38
xnr2 r2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xpr2 r2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38
xnr3 r3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xpr3 r3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38

* root 4:1 gates
xno0 r0 eb0 out vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.1885 ad=0.377 ps=1.59 pd=3.18 $ two gates share each output diffusion (half as and ps)
xpo0 r0 fb0 out vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.377 ad=0.754 ps=2.89 pd=5.78
xno1 r1 eb1 out vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.1885 ad=0.377 ps=1.59 pd=3.18
xpo1 r1 fb1 out vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.377 ad=0.754 ps=2.89 pd=5.78
xno2 r2 eb2 out vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.1885 ad=0.377 ps=1.59 pd=3.18
xpo2 r2 fb2 out vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.377 ad=0.754 ps=2.89 pd=5.78
xno3 r3 eb3 out vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.1885 ad=0.377 ps=1.59 pd=3.18
xpo3 r3 fb3 out vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.377 ad=0.754 ps=2.89 pd=5.78

* empty-select defaults: a select latch can come up with no line set, and the stage register is
* clocked from this mux's own output, so a stage with no tap would never clock again. With no leaf
* line set, a pfet pulls each group node high; with no root line set, an nfet pulls out low. Both are
* the levels of a held line (taps high), so the register clock stays high, the latches open and the
* first load selects a tap. Each pull is gated by a static gate of the select lines, so a switching
* node carries one minimum drain and no stack. Stacked pulls on the nodes themselves were too weak
* to lift a group node by 2 ns at ss and 25 C at 0.42 um, and at 0.84 um they loaded the group nodes
* enough to cost the ss band overlap (DR49).
xdna1 lnone fa0 dna1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nand of fa, low when no leaf line is set
xdna2 dna1 fa1 dna2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdna3 dna2 fa2 dna3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdna4 dna3 fa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpa1 lnone fa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpa2 lnone fa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpa3 lnone fa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpa4 lnone fa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd0 g0 lnone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ group 0 default, one minimum drain on g0
xpd1 g1 lnone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ group 1 default
xpd2 g2 lnone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ group 2 default
xpd3 g3 lnone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ group 3 default
xdpb1 rnone eb0 dpb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nor of eb, high when no root line is set
xdpb2 dpb1 eb1 dpb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpb3 dpb2 eb2 dpb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdpb4 dpb3 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb1 rnone eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb2 rnone eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb3 rnone eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb4 rnone eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd0 out rnone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ root default, one minimum drain on out

* wire estimates: group and restoring nodes 10 um, out 15 um
cwg0 g0 vss 1f
cwr0 r0 vss 1f
cwg1 g1 vss 1f
cwr1 r1 vss 1f
cwg2 g2 vss 1f
cwr2 r2 vss 1f
cwg3 g3 vss 1f
cwr3 r3 vss 1f
cwout out vss 1.5f
.ends
