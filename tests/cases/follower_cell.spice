* conveyor cell as a high-gain follower whose offset steps at a known common mode
.param gain = 1e6
.param vos_low = 0
.param vos_high = 0
.param vos_at = 0.9

.subckt ddcc Y1 Y2 Y3 X XF Z IB VDD VSS
rib VDD IB 100k
bvos vos VSS v = {vos_low} + ({vos_high} - {vos_low}) * (0.5 + 0.5 * tanh((v(Y1) + v(Y2) - 2 * {vos_at}) / 0.1))
bx X VSS v = v(Y3) + {gain} * (v(Y1, Y2) - v(XF, Y3) + v(vos))
rz Z VSS 1meg
.ends ddcc

.subckt bias IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS
rin IBIAS VSS 100k
.ends bias
