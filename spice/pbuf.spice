.subckt pbuf in out vdd vss
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ about 4 ff on the stage output
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xn2 out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ about 70 ps into 40 ff and a sampler
xp2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
.ends
