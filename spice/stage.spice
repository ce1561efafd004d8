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
xnck clk mout vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives 21 nfet pass gates, 21 feedback gates, the ckb inverter and 8 fF of drawn clk wire;
* at 1.3/3.9 a down step's select change at ss ended 6.8 ps after the new tap's fall even with ckb's
* inverter at 2.25/4.5, at 1.95/5.85 38.4 ps before it but with mout's load the ss minimum line
* went to 1.328 ns; 1.5/4.5 gives 10.8 ps and 1.297 ns (doc/failures.rst)
xpck clk mout vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xreg clk cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cout0 cout1 cout2 cout3 cout4 cout5 cout6 cout7 cout8 cout9 cout10 cout11 cout12 ea0 ea1 ea2 ea3 fa0 fa1 fa2 fa3 eb0 eb1 eb2 eb3 fb0 fb1 fb2 fb3 vdd vss stagereg

* floor-plan wire estimates (doc/floorplan.rst), met1 at 0.17 fF/um
* stage input, about 12 um down to leaf 0 and 1 um to cell 1
cwin in vss 2f
* taps, about 12 um each from the cell down to its leaf and on to the next cell
cw1 t1 vss 2f
cw2 t2 vss 2f
cw3 t3 vss 2f
cw4 t4 vss 2f
cw5 t5 vss 2f
cw6 t6 vss 2f
cw7 t7 vss 2f
cw8 t8 vss 2f
cw9 t9 vss 2f
cw10 t10 vss 2f
cw11 t11 vss 2f
cw12 t12 vss 2f
cw13 t13 vss 2f
cw14 t14 vss 2f
cw15 t15 vss 2f
* mux output, about 8 um to the fine driver and 12 um on to the register clock inverter
cwmout mout vss 3.4f
* fine bits, about 10 um from the register to the fine row
cwf0 cout0 vss 1.7f
cwf1 cout1 vss 1.7f
cwf2 cout2 vss 1.7f
cwf3 cout3 vss 1.7f
cwf4 cout4 vss 1.7f
cwf9 cout9 vss 1.7f
* select lines, about 40 um from the register across the four groups
cwea0 ea0 vss 6.5f
cwea1 ea1 vss 6.5f
cwea2 ea2 vss 6.5f
cwea3 ea3 vss 6.5f
cwfa0 fa0 vss 6.5f
cwfa1 fa1 vss 6.5f
cwfa2 fa2 vss 6.5f
cwfa3 fa3 vss 6.5f
cweb0 eb0 vss 6.5f
cweb1 eb1 vss 6.5f
cweb2 eb2 vss 6.5f
cweb3 eb3 vss 6.5f
cwfb0 fb0 vss 6.5f
cwfb1 fb1 vss 6.5f
cwfb2 fb2 vss 6.5f
cwfb3 fb3 vss 6.5f
* register clock, about 45 um along both latch rows
cwclk clk vss 8f
.ends
