* conveyor cell whose four regulation loops have a known return ratio and whose Z has a known output resistance
* T = sign a (1 + slope (v(Z) - v(Y3))) / ((1 + s/p1) (1 + s/p2) (1 + s/p3)), from the amplifier input to its output
.param a_zp = 100 p1_zp = 30k p2_zp = 10meg p3_zp = 100g slope_zp = 0 sign_zp = 1
.param a_zn = 100 p1_zn = 30k p2_zn = 10meg p3_zn = 100g slope_zn = 0 sign_zn = 1
.param a_xp = 100 p1_xp = 30k p2_xp = 10meg p3_xp = 100g slope_xp = 0 sign_xp = 1
.param a_xn = 100 p1_xn = 30k p2_xn = 10meg p3_xn = 100g slope_xn = 0 sign_xn = 1
.param z_g0 = 5n z_g1 = 0 z_cap = 0

* amplifier from the input node to the gate node, each node 1 Mohm with its pole capacitance, and the return
* from the gate node through a unity buffer with the third pole
.subckt regulator SENSE GATE LEVEL a=100 p1=30k p2=10meg p3=100g slope=0 sign=1
bamp GATE 0 i = {sign * 1u * sqrt(a)} * (1 + {slope} * v(LEVEL)) * v(SENSE)
rgate GATE 0 1meg
cgate GATE 0 {1 / (6.283185307179586 * 1meg * p1)}
ebuffer third_in 0 GATE 0 1
rthird third_in third 1k
cthird third 0 {1 / (6.283185307179586 * 1k * p3)}
greturn 0 SENSE third 0 {1u * sqrt(a)}
rsense SENSE 0 1meg
csense SENSE 0 {1 / (6.283185307179586 * 1meg * p2)}
.ends regulator

.subckt ddcc Y1 Y2 Y3 X XF Z IB VDD VSS
rib VDD IB 100k
ex X VSS Y3 VSS 1
elevel level VSS Z Y3 1
xzp reg_p zgate_p level regulator a={a_zp} p1={p1_zp} p2={p2_zp} p3={p3_zp} slope={slope_zp} sign={sign_zp}
xzn reg_n zgate_n level regulator a={a_zn} p1={p1_zn} p2={p2_zn} p3={p3_zn} slope={slope_zn} sign={sign_zn}
xxp regx_p xgate_p level regulator a={a_xp} p1={p1_xp} p2={p2_xp} p3={p3_xp} slope={slope_xp} sign={sign_xp}
xxn regx_n xgate_n level regulator a={a_xn} p1={p1_xn} p2={p2_xn} p3={p3_xn} slope={slope_xn} sign={sign_xn}

* z output conductance z_g0 + 2 z_g1 (v(Z) - v(Y3)), with a capacitance
bz Z VSS i = {z_g0} * v(Z, Y3) + {z_g1} * v(Z, Y3) * v(Z, Y3)
cz Z VSS {max(z_cap, 1e-24)}
.ends ddcc

.subckt bias IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS
rin IBIAS VSS 100k
.ends bias
