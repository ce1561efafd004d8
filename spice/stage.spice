.include dcell.spice
.include mux16.spice
.include fine.spice
.include stagereg.spice

.subckt stage in out cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cout0 cout1 cout2 cout3 cout4 cout5 cout6 cout7 cout8 cout9 cout10 cout11 cout12 vdd vss

* tap chain, cell 16 is a dummy load on t15
xd1 in t1 vdd vss dcell
xd2 t1 t2 vdd vss dcell
xd3 t2 t3 vdd vss dcell
xd4 t3 t4 vdd vss dcell
xd5 t4 t5 vdd vss dcell
xd6 t5 t6 vdd vss dcell
xd7 t6 t7 vdd vss dcell
xd8 t7 t8 vdd vss dcell
xd9 t8 t9 vdd vss dcell
xd10 t9 t10 vdd vss dcell
xd11 t10 t11 vdd vss dcell
xd12 t11 t12 vdd vss dcell
xd13 t12 t13 vdd vss dcell
xd14 t13 t14 vdd vss dcell
xd15 t14 t15 vdd vss dcell
xd16 t15 t16 vdd vss dcell

* select and fine path
xmux in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ea0 ea1 ea2 ea3 fa0 fa1 fa2 fa3 eb0 eb1 eb2 eb3 fb0 fb1 fb2 fb3 mout vdd vss mux16
xfine mout out cout0 cout1 cout2 cout3 cout4 cout9 vdd vss fine

* register clock from the selected tap ahead of the fine load, so the switch time leaves out
* the fine span that the output edge carries
xnck clk mout vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ drives 21 nfet pass gates, 21 feedback gates and the ckb inverter directly
xpck clk mout vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38
xreg clk cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cout0 cout1 cout2 cout3 cout4 cout5 cout6 cout7 cout8 cout9 cout10 cout11 cout12 ea0 ea1 ea2 ea3 fa0 fa1 fa2 fa3 eb0 eb1 eb2 eb3 fb0 fb1 fb2 fb3 vdd vss stagereg

* wire estimates: taps 15 um each to the mux, fine bits 10 um, select lines 25 um across the mux
cw1 t1 vss 1.5f
cw2 t2 vss 1.5f
cw3 t3 vss 1.5f
cw4 t4 vss 1.5f
cw5 t5 vss 1.5f
cw6 t6 vss 1.5f
cw7 t7 vss 1.5f
cw8 t8 vss 1.5f
cw9 t9 vss 1.5f
cw10 t10 vss 1.5f
cw11 t11 vss 1.5f
cw12 t12 vss 1.5f
cw13 t13 vss 1.5f
cw14 t14 vss 1.5f
cw15 t15 vss 1.5f
cwf0 cout0 vss 1f
cwf1 cout1 vss 1f
cwf2 cout2 vss 1f
cwf3 cout3 vss 1f
cwf4 cout4 vss 1f
cwf9 cout9 vss 1f
cwea0 ea0 vss 2.5f
cwea1 ea1 vss 2.5f
cwea2 ea2 vss 2.5f
cwea3 ea3 vss 2.5f
cwfa0 fa0 vss 2.5f
cwfa1 fa1 vss 2.5f
cwfa2 fa2 vss 2.5f
cwfa3 fa3 vss 2.5f
cweb0 eb0 vss 2.5f
cweb1 eb1 vss 2.5f
cweb2 eb2 vss 2.5f
cweb3 eb3 vss 2.5f
cwfb0 fb0 vss 2.5f
cwfb1 fb1 vss 2.5f
cwfb2 fb2 vss 2.5f
cwfb3 fb3 vss 2.5f
cwclk clk vss 4f
.ends
