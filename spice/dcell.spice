.subckt dcell in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ minimum length, since l=0.3 doubles the pair delay (delay.csv pair 0.3/0.42/1.26: 187 ps tt)
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 as=0.5655 ad=0.5655 ps=4.48 pd=4.48
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 1.5 times the second cut, so a tap drives its open leaf and group node through the floor-plan wire nearly as fast as the stage input does, which keeps the 0 to 32 step near the other cells (ss 151 to 119 ps, least overlap 5.5 to 9.3 codes)
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 as=1.131 ad=1.131 ps=8.38 pd=8.38
* inner node, about 2 um of li1 inside the cell
cwmid mid vss 0.3f
.ends
