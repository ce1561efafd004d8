* drover-phase analog core: input buffer, line, divider, code register and detector
* the mid-supply reference is no leaf cell, so the core carries it
.include vref.spice
.subckt core ref ph0 ph90 ph180 ph270 ph360 clk_loop pd_late h90 h270 t90 t270
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 pd_en line_en vdd vss

xinbuf ref clk vdd vss inbuf
* clock spine to lgate, div8 and codecap, about 60 um
cwire_clk clk vss 6f

* line gate: the line and pbuf0 start after it, the divider and code register stay on clk
xlgate clk line_en lclk vdd vss lgate
* gated clock to stage 1 and pbuf0, about 20 um
cwire_lclk lclk vss 2f

xdiv8 clk clk_loop load sample vdd vss div8
* windows to codecap's 13 bits and to the sampler gate, and clk_loop to the logic, about 100 um each
cwire_load load vss 10f
cwire_sample sample vss 10f
cwire_clk_loop clk_loop vss 10f
xcodecap clk load d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 vdd vss codecap
* code bus to stage 1, about 30 um a bit
cwire_c0 c0 vss 3f
cwire_c1 c1 vss 3f
cwire_c2 c2 vss 3f
cwire_c3 c3 vss 3f
cwire_c4 c4 vss 3f
cwire_c5 c5 vss 3f
cwire_c6 c6 vss 3f
cwire_c7 c7 vss 3f
cwire_c8 c8 vss 3f
cwire_c9 c9 vss 3f
cwire_c10 c10 vss 3f
cwire_c11 c11 vss 3f
cwire_c12 c12 vss 3f

xline lclk ph0 ph90 ph180 ph270 ph360 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 vdd vss line

* detector clock and its matched 360 path
xgate ph0 sample pd_en gclk vdd vss cgate
* the 360 path stops with the samplers when the loop is frozen
xdgate ph360 pd_en vdd d360 vdd vss cgate
* gated clock to four samplers, about 60 um
cwire_gclk gclk vss 6f
cwire_d360 d360 vss 6f
* 40 fF dummy beside dgate, so pbuf360 sees the load of the other phase buffers
xdummy360 ph360 vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* harmonic check on rising edges only; it fires on the sample window like the gated samplers
xhcheck ph0 ph90 ph180 ph270 sample t90 t270 vdd vss hcheck
* the same clock input on ph360, so that the 0 and 360 paths stay matched
xhdummy360 ph360 hdummy_b hdummy_i vdd vss hcheck_clock
cwire_t90 t90 vss 10f
cwire_t270 t270 vss 10f

xvref vmid vdd vss vref
xpd gclk d360 vmid pd_q pd_late vdd vss saff
xh90 gclk ph90 vmid h90 h90_b vdd vss saff
xh180 gclk ph180 vmid h180 h180_b vdd vss saff
xh270 gclk ph270 vmid h270 h270_b vdd vss saff
* d360 carries one sampler clock more than gclk, and gclk one sampler d pin; together they hold d360
* back by the samplers' own offset, so the loop locks within 3 ps of one period at every corner
xload1 d360 vss vmid load1_q load1_b vdd vss saff
xload2 d360 vss vmid load2_q load2_b vdd vss saff
xload3 d360 vss vmid load3_q load3_b vdd vss saff
xload4 d360 vss vmid load4_q load4_b vdd vss saff
xload5 d360 vss vmid load5_q load5_b vdd vss saff
xgclkload vss gclk vmid gclkload_q gclkload_b vdd vss saff
.ends
