.subckt saff clk d db q qb vdd vss
xntail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xninp dp d tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xninn dn db tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnlatp sp sn dp vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnlatn sn sp dn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xplatp sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xplatn sn sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpprsp sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpprsn sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpprdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpprdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnqa q sp qx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnqb qx qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpqa q sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpqb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnqba qb sn qbx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xnqbb qbx q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpqba qb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xpqbb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
.ends
.subckt vref vmid vdd vss
* about 3 ua through 2 x 295 kohm (2 kohm/sq poly)
xtop vdd vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xbottom vmid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
* split decoupling, so vmid follows vdd/2 above the divider's corner too
xcup vdd vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdown vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

