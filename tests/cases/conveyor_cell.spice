* conveyor cell with a known gain ratio k, input gm and Z copy, and a resistive bias block
.param k0 = 1
.param k_slope = 0
.param k_curve = 0
.param gm0 = 100u
.param gm_slope = 0
.param gm_curve = 0
.param z_gain = 1
.param z_leak = 0
.param z_pole = 1g
.param z_error = 0
.param z_cap = 0
.param x_offset = 0
.param x_rout = 1m
.param x_source = 1
.param x_sink = 1
.param cell_iq = 0

.subckt ddcc Y1 Y2 Y3 X XF Z IB VDD VSS
bcm cm Y3 v = (v(Y1) + v(Y2)) / 2 - v(Y3)
rib VDD IB 100k

* x from an ideal source with an offset, through a resistance that saturates at the source and sink
* limits, then the ammeter that z copies
bx xi VSS v = v(Y3) + {k0} * (1 + {k_slope} * v(cm, Y3) + {k_curve} * v(cm, Y3)^2) * v(Y1, Y2) + {x_offset}
bdrive xi xs i = (v(xi, xs) > 0 ? {x_source} : {x_sink})
+ * tanh(v(xi, xs) / ({x_rout} * (v(xi, xs) > 0 ? {x_source} : {x_sink})))
vsense xs X 0
iq VDD VSS {cell_iq}

* half of the pair's short-circuit current into each class-ab gate
bgp VSS gate_p i = {gm0} / 2 * (1 + {gm_slope} * v(cm, Y3) + {gm_curve} * v(cm, Y3)^2) * v(Y1, Y2)
bgn VSS gate_n i = {gm0} / 2 * (1 + {gm_slope} * v(cm, Y3) + {gm_curve} * v(cm, Y3)^2) * v(Y1, Y2)
rgp gate_p VSS 1meg
rgn gate_n VSS 1meg

* z copy through a pole, 1 V per A, plus a leak in proportion to v(X), the current of a capacitance on X
* and a fixed error current
ecap xc VSS X Y3 1
vcap xc xcap 0
ccap xcap VSS {max(z_cap, 1e-24)}
bcopy zc VSS v = {z_gain} * i(vsense) + {z_leak} * v(X, Y3) + i(vcap)
rpole zc zp 1
cpole zp VSS {1 / (6.283185307179586 * z_pole)}
gz VSS Z zp VSS 1
iz VSS Z {z_error}
.ends ddcc

.subckt bias IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS
rin IBIAS VSS 100k
.ends bias
