* first cut, to be sized from the delay tables
.subckt inbuf in out vdd vss
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
.ends
