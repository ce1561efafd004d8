.subckt codecap_bit ck ckb d q vdd vss
* master, open while ck is low
xnma d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ transmission gates and keepers at minimum width
xpma d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnmi mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the slave's storage node through the pass gate
xpmi mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnmka m mb mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnmkb mkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmka m mb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmkb mkp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* slave, open while ck is high
xnsa mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ slave pass gate, twice minimum for the clock-to-q
xpsa mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnso q s vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ drives one stage-register input and its wire
xpso q s vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 as=0.928 ad=0.928 ps=6.98 pd=6.98
xnska s q skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnskb skn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpska s q skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpskb skp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt codecap clk en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd vss
* enable latch, open while clk is low
xneni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpeni enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnck clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpck clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnpass enb clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppass enb clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnhold enl m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xphold enl m vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xnkeepa m enl keepn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnkeepb keepn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpkeepa m enl keepp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpkeepb keepp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gated clock, one pulse an update, buffered for 13 bits
xngata ckb clk gx vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ clk pin of the pull-down, kept small for inbuf
xngatb gx enl vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 $ enable side of the stack, wider so the clk device sets the fall
xpgata ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ drives 52 gates and the ck inverter, its rise is off the clock-to-q path
xpgatb ckb enl vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xnckt ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives 26 slave and 26 master gates on ck
xpckt ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

xb0 ck ckb d0 q0 vdd vss codecap_bit
xb1 ck ckb d1 q1 vdd vss codecap_bit
xb2 ck ckb d2 q2 vdd vss codecap_bit
xb3 ck ckb d3 q3 vdd vss codecap_bit
xb4 ck ckb d4 q4 vdd vss codecap_bit
xb5 ck ckb d5 q5 vdd vss codecap_bit
xb6 ck ckb d6 q6 vdd vss codecap_bit
xb7 ck ckb d7 q7 vdd vss codecap_bit
xb8 ck ckb d8 q8 vdd vss codecap_bit
xb9 ck ckb d9 q9 vdd vss codecap_bit
xb10 ck ckb d10 q10 vdd vss codecap_bit
xb11 ck ckb d11 q11 vdd vss codecap_bit
xb12 ck ckb d12 q12 vdd vss codecap_bit
.ends
