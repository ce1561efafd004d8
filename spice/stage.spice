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
xmux in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 cout5 cout6 cout7 cout8 mout vdd vss mux16
xfine mout out cout0 cout1 cout2 cout3 cout4 cout9 vdd vss fine
* register clock from the selected tap ahead of the fine load, so the switch time S leaves out the
* fine span (up to 200 ps at ss) that the output edge carries
xnck clk mout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpck clk mout vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xreg clk cin0 cin1 cin2 cin3 cin4 cin5 cin6 cin7 cin8 cin9 cin10 cin11 cin12 cout0 cout1 cout2 cout3 cout4 cout5 cout6 cout7 cout8 cout9 cout10 cout11 cout12 vdd vss stagereg

* wire estimates, taps 15 um each to the mux, selects 30 um across it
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
cws5 cout5 vss 3f
cws6 cout6 vss 3f
cws7 cout7 vss 3f
cws8 cout8 vss 3f
cwf0 cout0 vss 1f
cwf1 cout1 vss 1f
cwf2 cout2 vss 1f
cwf3 cout3 vss 1f
cwf4 cout4 vss 1f
cwf9 cout9 vss 1f
.ends
