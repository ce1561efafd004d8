.subckt vref vmid vdd vss
* 0.6 vdd, about 3 ua through 590 kohm (2 kohm/sq poly)
xtop vdd vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=32
xbottom vmid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=48
* 1.8 pf each way, so the kick of four sampler inputs at an evaluate edge stays at a few mv
xcup vdd vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdown vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
