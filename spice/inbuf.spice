.subckt inbuf in out vdd vss
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ small first gate, 4 ff on the 50 ohm source
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ p/n 2.5 keeps the duty at 50 %
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ fanout 2
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 as=0.928 ad=0.928 ps=6.98 pd=6.98
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ fanout 2
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 as=1.856 ad=1.856 ps=13.38 pd=13.38
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 60 ps edges into about 45 ff
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends
