.subckt dcell in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum length, since l=0.3 doubles the pair delay (delay.csv pair 0.3/0.42/1.26: 187 ps tt)
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the first, so a selected tap drives its leaf gate and group node nearly as fast as the stage input does (largest cell 187 to 140 ps at ss)
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
.ends
