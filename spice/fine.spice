.subckt fine in out f0 f1 f2 f3 f4 v vdd vss

* output driver, the fine capacitors hang on its output
xnd out in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drives 32 units, the 8.5 fF row and the next stage;
* 2/6 left the fine node at 0.894 of vdd at fine 31 at ss, 600 MHz, 40 % duty, and 2.4/7.2 brings it to
* 0.950 with the ss band 0/1 overlap at 5.69 codes (doc/failures.rst); a larger pfet alone skews the duty
xpd out in vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98

* switched capacitors: transmission-gate switch, an off plate held at vdd (the output level when
* the code changes, so no charge is shared), and an n and a p mos capacitor that are large on
* opposite halves of the swing, so both edges see about the same load
* each pair of switches shares its output diffusion (half ad and pd), which halves the fixed
* junction on the output; they are drawn so, xsn0 with xsnv, xsp0 with xspv, and the units of each
* larger bit two by two

xnb0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for 1 switch gate
xpb0 fb0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn0 out f0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 $ one minimum switch a unit, so every unit counts alike
xsp0 out fb0 x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
xh0 x0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcn0 vss x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit set by the span, the largest cell and 4 codes of overlap at ss
xcp0 vdd x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xnbv fbv v vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for 1 switch gate
xpbv fbv v vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsnv out v xv vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
xspv out fbv xv vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71
xhv xv v vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcnv vss xv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcpv vdd xv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xnb1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for 2 switch gates
xpb1 fb1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn1 out f1 x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=2
xsp1 out fb1 x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=2
xh1 x1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xcn1 vss x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2
xcp1 vdd x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2

xnb2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for 4 switch gates
xpb2 fb2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn2 out f2 x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=4
xsp2 out fb2 x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=4
xh2 x2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xcn2 vss x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4
xcp2 vdd x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4

xnb3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ complement for 8 switch gates
xpb3 fb3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xsn3 out f3 x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=8
xsp3 out fb3 x3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=8
xh3 x3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xcn3 vss x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8
xcp3 vdd x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8

xnb4 fb4 f4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ complement for 16 switch gates
xpb4 fb4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsn4 out f4 x4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=16
xsp4 out fb4 x4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0609 ps=1.42 pd=0.71 m=16
xh4 x4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xcn4 vss x4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16
xcp4 vdd x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16

* floor-plan wire estimates (doc/floorplan.rst), met1 at 0.17 fF/um
* output along the capacitor row, 33 columns at about 1.2 um with a contact stub to each
cwout out vss 8.5f
* bit lines along their own units, about 1.2 um a unit and 2 um from the complement
cwl0 f0 vss 0.6f
cwb0 fb0 vss 0.6f
cwlv v vss 0.6f
cwbv fbv vss 0.6f
cwl1 f1 vss 0.8f
cwb1 fb1 vss 0.8f
cwl2 f2 vss 1.2f
cwb2 fb2 vss 1.2f
cwl3 f3 vss 2f
cwb3 fb3 vss 2f
cwl4 f4 vss 3.6f
cwb4 fb4 vss 3.6f
.ends
