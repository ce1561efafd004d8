.subckt dcell in out vdd vss
* minimum length because l=0.3 doubles the pair delay (delay.csv pair 0.3/0.42/1.26 +3f: 187 ps tt)
* the tap carries the next cell, one leaf gate and wire, about delay.csv pair 0.15/0.42/1.26 +6f:
* 101 ps tt, 140 ss, 79 ff; p/n 3 keeps the loaded taps fast, since p/n 2.25 put the largest cell up
* from 147 to 170 ps at ss and the band overlap down from 5.3 to 2.8 codes
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
.ends
