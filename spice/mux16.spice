.subckt mux16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ea0 ea1 ea2 ea3 fa0 fa1 fa2 fa3 eb0 eb1 eb2 eb3 fb0 fb1 fb2 fb3 out vdd vss

* leaf 4:1 gates, position p = 4j + m holds tap gray2bin(p). A leaf opens only in the selected
* group: its gate lines e_p and f_p are decoded from the leaf lines (ea_m, fa_m) and the group lines
* (eb_j, fb_j) after the stage register's latches, so at every code one tap carries a group node and
* a restoring inverter, and each coarse cell one load (DR55). e_p takes the f lines and f_p the e
* lines, so each is one gate after the latch's line, as the e line itself was.
* group 0
xnl0 t0 e0 g0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 0.84/1.68 so a selected tap charges its group node and 2.5 fF of floor-plan wire quickly
xpl0 t0 f0 g0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe0a ne0 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ e = nor(fa_m, fb_j), high only in the selected leaf of the selected group; one 0.65 nfet gate
xpe0b e0 fa0 ne0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ fa nearest the output, since a step inside the group moves fa alone; two 1.26 in series rise e as a 0.42 nfet falls it
xne0a e0 fa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne0b e0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf0a f0 ea0 nf0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ f = nand(ea_m, eb_j), the complement of e from the other pair of lines; one 1.3 pfet gate
xnf0b nf0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf0a f0 ea0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf0b f0 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl1 t1 e1 g0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl1 t1 f1 g0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe1a ne1 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe1b e1 fa1 ne1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne1a e1 fa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne1b e1 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf1a f1 ea1 nf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf1b nf1 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf1a f1 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf1b f1 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl2 t3 e2 g0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl2 t3 f2 g0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe2a ne2 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe2b e2 fa2 ne2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne2a e2 fa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne2b e2 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf2a f2 ea2 nf2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf2b nf2 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf2a f2 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf2b f2 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl3 t2 e3 g0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl3 t2 f3 g0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe3a ne3 fb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe3b e3 fa3 ne3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne3a e3 fa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne3b e3 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf3a f3 ea3 nf3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf3b nf3 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf3a f3 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf3b f3 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* group 1
xnl4 t7 e4 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl4 t7 f4 g1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe4a ne4 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe4b e4 fa0 ne4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne4a e4 fa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne4b e4 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf4a f4 ea0 nf4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf4b nf4 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf4a f4 ea0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf4b f4 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl5 t6 e5 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl5 t6 f5 g1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe5a ne5 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe5b e5 fa1 ne5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne5a e5 fa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne5b e5 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf5a f5 ea1 nf5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf5b nf5 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf5a f5 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf5b f5 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl6 t4 e6 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl6 t4 f6 g1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe6a ne6 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe6b e6 fa2 ne6 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne6a e6 fa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne6b e6 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf6a f6 ea2 nf6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf6b nf6 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf6a f6 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf6b f6 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl7 t5 e7 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl7 t5 f7 g1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe7a ne7 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe7b e7 fa3 ne7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne7a e7 fa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne7b e7 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf7a f7 ea3 nf7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf7b nf7 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf7a f7 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf7b f7 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* group 2
xnl8 t15 e8 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl8 t15 f8 g2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe8a ne8 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe8b e8 fa0 ne8 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne8a e8 fa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne8b e8 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf8a f8 ea0 nf8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf8b nf8 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf8a f8 ea0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf8b f8 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl9 t14 e9 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl9 t14 f9 g2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe9a ne9 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe9b e9 fa1 ne9 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne9a e9 fa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne9b e9 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf9a f9 ea1 nf9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf9b nf9 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf9a f9 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf9b f9 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl10 t12 e10 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl10 t12 f10 g2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe10a ne10 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe10b e10 fa2 ne10 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne10a e10 fa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne10b e10 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf10a f10 ea2 nf10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf10b nf10 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf10a f10 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf10b f10 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl11 t13 e11 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl11 t13 f11 g2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe11a ne11 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe11b e11 fa3 ne11 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne11a e11 fa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne11b e11 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf11a f11 ea3 nf11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf11b nf11 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf11a f11 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf11b f11 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* group 3
xnl12 t8 e12 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl12 t8 f12 g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe12a ne12 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe12b e12 fa0 ne12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne12a e12 fa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne12b e12 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf12a f12 ea0 nf12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf12b nf12 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf12a f12 ea0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf12b f12 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl13 t9 e13 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl13 t9 f13 g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe13a ne13 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe13b e13 fa1 ne13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne13a e13 fa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne13b e13 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf13a f13 ea1 nf13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf13b nf13 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf13a f13 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf13b f13 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl14 t11 e14 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl14 t11 f14 g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe14a ne14 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe14b e14 fa2 ne14 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne14a e14 fa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne14b e14 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf14a f14 ea2 nf14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf14b nf14 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf14a f14 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf14b f14 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnl15 t10 e15 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpl15 t10 f15 g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpe15a ne15 fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpe15b e15 fa3 ne15 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xne15a e15 fa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xne15b e15 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnf15a f15 ea3 nf15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf15b nf15 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf15a f15 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf15b f15 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* unselected group nodes held high: with its leaves shut a group node would float under its
* restoring inverter, so a minimum pfet on eb_j holds it at the level of a held line (taps high)
xph0 g0 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one minimum drain on g0, off while group 0 is selected
xph1 g1 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xph2 g2 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xph3 g3 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* restoring inverters, so out is the inverted tap
xnr0 r0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48 $ 1.95/5.85 for the root gate, 2.5 fF of wire to it and, through it, the fine driver; with the wider leaves it brings the ss minimum line under 1.30 ns
xpr0 r0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 as=1.6965 ad=1.6965 ps=12.28 pd=12.28
xnr1 r1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48
xpr1 r1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 as=1.6965 ad=1.6965 ps=12.28 pd=12.28
xnr2 r2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48
xpr2 r2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 as=1.6965 ad=1.6965 ps=12.28 pd=12.28
xnr3 r3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48
xpr3 r3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.85 l=0.15 as=1.6965 ad=1.6965 ps=12.28 pd=12.28

* root 4:1 gates
xno0 r0 eb0 out vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.1885 ad=0.377 ps=1.59 pd=3.18 $ drawn in pairs sharing the out diffusion (half as and ps): xno0 with xno1, xno2 with xno3, and the pfets alike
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

* floor-plan wire estimates (doc/floorplan.rst), met1 at 0.17 fF/um
* group nodes, about 14 um along four leaves to the restoring inverter
cwg0 g0 vss 2.5f
cwg1 g1 vss 2.5f
cwg2 g2 vss 2.5f
cwg3 g3 vss 2.5f
* restoring outputs, about 14 um each to the root, routed to equal length
cwr0 r0 vss 2.5f
cwr1 r1 vss 2.5f
cwr2 r2 vss 2.5f
cwr3 r3 vss 2.5f
* decoded leaf gate lines, about 3 um inside each leaf
cwe0 e0 vss 0.5f
cwf0 f0 vss 0.5f
cwe1 e1 vss 0.5f
cwf1 f1 vss 0.5f
cwe2 e2 vss 0.5f
cwf2 f2 vss 0.5f
cwe3 e3 vss 0.5f
cwf3 f3 vss 0.5f
cwe4 e4 vss 0.5f
cwf4 f4 vss 0.5f
cwe5 e5 vss 0.5f
cwf5 f5 vss 0.5f
cwe6 e6 vss 0.5f
cwf6 f6 vss 0.5f
cwe7 e7 vss 0.5f
cwf7 f7 vss 0.5f
cwe8 e8 vss 0.5f
cwf8 f8 vss 0.5f
cwe9 e9 vss 0.5f
cwf9 f9 vss 0.5f
cwe10 e10 vss 0.5f
cwf10 f10 vss 0.5f
cwe11 e11 vss 0.5f
cwf11 f11 vss 0.5f
cwe12 e12 vss 0.5f
cwf12 f12 vss 0.5f
cwe13 e13 vss 0.5f
cwf13 f13 vss 0.5f
cwe14 e14 vss 0.5f
cwf14 f14 vss 0.5f
cwe15 e15 vss 0.5f
cwf15 f15 vss 0.5f
* root to the output pin, about 5 um
cwout out vss 1f
.ends
