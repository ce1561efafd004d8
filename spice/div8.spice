.subckt div8_ff ck ckb d r rb vdd vss
* master, open while ck is low
xnma d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pass gates and keepers at minimum width, the clock load sets the power
xpma d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnmi mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmi mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the slave pass gate and the keeper
xnmka m mb mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnmkb mkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmka m mb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmkb mkp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* slave, open while ck is high, r = not d
xnsa mb ck r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpsa mb ckb r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnso rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpso rb r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ p/n 2.4 for equal edges
xnska r rb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnskb skn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpska r rb skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpskb skp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt div8 clk clk_loop load sample vdd vss
* local clock pair, shared by all six flip-flops
xnckb ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ 24 clock gates on each phase
xpckb ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xnck ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpck ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78

* johnson counter, r0 to r3 are the state bits
xff0 ck ckb q3 r0 qb0 vdd vss div8_ff
xff1 ck ckb y1 r1 qb1 vdd vss div8_ff
xff2 ck ckb qb1 r2 qb2 vdd vss div8_ff
xff3 ck ckb qb2 r3 qb3 vdd vss div8_ff
xnq0 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpq0 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnq2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpq2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnq3 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpq3 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* self-correction, d1 = q0 and (q2 or not q3), so every state joins the cycle within 5 edges
xnya y1 q0 yx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnyb yx q2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnyc yx qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpya y1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpyb y1 q2 yp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpyc yp qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* window decodes one state early, s3 for load and s6 for sample
xnlda ldn q0 ldx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnldb ldx q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xplda ldn q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpldb ldn q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnsma smn qb2 smx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnsmb smx q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpsma smn qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpsmb smn q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* retiming on the falling clk edge, clock phases swapped
xffl ckb ck ldn rl loadb vdd vss div8_ff
xffs ckb ck smn rs sampleb vdd vss div8_ff

* outputs
xnld load loadb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ drives the codecap gate and about 50 um of wire
xpld load loadb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xnsm sample sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ drives the sampler gate and about 50 um of wire
xpsm sample sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xncl clk_loop qb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic clock pin and wire
xpcl clk_loop qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
.ends
