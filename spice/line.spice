.subckt line in ph0 ph90 ph180 ph270 ph360 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 vdd vss

* stage k uses vernier bit k-1, so each stage passes the vernier bits on rotated by one
xs1 in o1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 vdd vss stage
xs2 o1 o2 k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_10 k1_11 k1_12 k1_9 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k2_6 k2_7 k2_8 k2_9 k2_10 k2_11 k2_12 vdd vss stage
xs3 o2 o3 k2_0 k2_1 k2_2 k2_3 k2_4 k2_5 k2_6 k2_7 k2_8 k2_10 k2_11 k2_12 k2_9 k3_0 k3_1 k3_2 k3_3 k3_4 k3_5 k3_6 k3_7 k3_8 k3_9 k3_10 k3_11 k3_12 vdd vss stage
xs4 o3 o4 k3_0 k3_1 k3_2 k3_3 k3_4 k3_5 k3_6 k3_7 k3_8 k3_10 k3_11 k3_12 k3_9 k4_0 k4_1 k4_2 k4_3 k4_4 k4_5 k4_6 k4_7 k4_8 k4_9 k4_10 k4_11 k4_12 vdd vss stage

* phase buffers
xpb0 in ph0 vdd vss pbuf
xpb90 o1 ph90 vdd vss pbuf
xpb180 o2 ph180 vdd vss pbuf
xpb270 o3 ph270 vdd vss pbuf
xpb360 o4 ph360 vdd vss pbuf

* wire estimates, 30 um between stages for the clock and each code bit
cwo1 o1 vss 3f
cwo2 o2 vss 3f
cwo3 o3 vss 3f
cwo4 o4 vss 3f
cwk1_0 k1_0 vss 3f
cwk1_1 k1_1 vss 3f
cwk1_2 k1_2 vss 3f
cwk1_3 k1_3 vss 3f
cwk1_4 k1_4 vss 3f
cwk1_5 k1_5 vss 3f
cwk1_6 k1_6 vss 3f
cwk1_7 k1_7 vss 3f
cwk1_8 k1_8 vss 3f
cwk1_9 k1_9 vss 3f
cwk1_10 k1_10 vss 3f
cwk1_11 k1_11 vss 3f
cwk1_12 k1_12 vss 3f
cwk2_0 k2_0 vss 3f
cwk2_1 k2_1 vss 3f
cwk2_2 k2_2 vss 3f
cwk2_3 k2_3 vss 3f
cwk2_4 k2_4 vss 3f
cwk2_5 k2_5 vss 3f
cwk2_6 k2_6 vss 3f
cwk2_7 k2_7 vss 3f
cwk2_8 k2_8 vss 3f
cwk2_9 k2_9 vss 3f
cwk2_10 k2_10 vss 3f
cwk2_11 k2_11 vss 3f
cwk2_12 k2_12 vss 3f
cwk3_0 k3_0 vss 3f
cwk3_1 k3_1 vss 3f
cwk3_2 k3_2 vss 3f
cwk3_3 k3_3 vss 3f
cwk3_4 k3_4 vss 3f
cwk3_5 k3_5 vss 3f
cwk3_6 k3_6 vss 3f
cwk3_7 k3_7 vss 3f
cwk3_8 k3_8 vss 3f
cwk3_9 k3_9 vss 3f
cwk3_10 k3_10 vss 3f
cwk3_11 k3_11 vss 3f
cwk3_12 k3_12 vss 3f
.ends
