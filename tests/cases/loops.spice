* blocks whose conveyor loops have a known loop gain
* G = sign k (1 + alpha (v(CM) - 0.9)) / ((1 + s/1k) (1 + s/p2) (1 + s/200meg)), driven through ro and loaded by rin,
* with an optional lag pair H and an optional inner loop F, so that the return ratio is G H / (1 + G H F)
.param k_inst = 1000 alpha_inst = 0 p2_inst = 20meg peak_inst = 0 ro_inst = 1m rin_inst = 1t
.param k_sum = 1000 alpha_sum = 0 p2_sum = 20meg peak_sum = 0
.param k_bp = 1000 alpha_bp = 0 p2_bp = 20meg peak_bp = 0
.param k_lp = 1000 alpha_lp = 0 p2_lp = 20meg peak_lp = 0
.param k_buffer = 1000 alpha_buffer = 0 p2_buffer = 20meg peak_buffer = 0
.param sign_inst = 1 lag_inst = 0 nest_inst = 0 nestq_inst = 0.5
.param sign_sum = 1 lag_sum = 0 nest_sum = 0 nestq_sum = 0.5
.param sign_bp = 1 lag_bp = 0 nest_bp = 0 nestq_bp = 0.5
.param sign_lp = 1 lag_lp = 0 nest_lp = 0 nestq_lp = 0.5
.param sign_buffer = 1 lag_buffer = 0 nest_buffer = 0 nestq_buffer = 0.5
.param c_vref = 1f r_vref = 1m r_neg = 1t

.subckt loop VIN FB REF X CM k=1000 alpha=0 p2=20meg peak=0 ro=1m rin=1t sign=1 lag=0 nest=0 nestq=0.5
bgain a 0 v = {sign} * {k} * (1 + {alpha} * (v(CM) - 0.9)) * (v(VIN, FB) - v(inner))
r1 a b 1k
c1 b 0 {1 / (6.283185307179586 * 1k * 1k)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (6.283185307179586 * 1k * p2)}
e3 e 0 d 0 1
r3 e f 1k
c3 f 0 {1 / (6.283185307179586 * 1k * 200meg)}

* lag pair H = ((1 + s/30k) / (1 + s/100))^2, chosen by lag
e5 j 0 f 0 1
rl1 j k1 1586.2
rl2 k1 m1 5.3052
cl1 m1 0 1u
e6 j2 0 k1 0 1
rl3 j2 k2 1586.2
rl4 k2 m2 5.3052
cl2 m2 0 1u
blag u 0 v = {lag} * v(k2) + (1 - {lag}) * v(f)

* a 10 MHz resonance with Q = 21 after the third pole
e4 g 0 u 0 1
rq g h 3
lq h i 1u
cq i 0 253.3p
bpick o 0 v = {peak} * v(i) + (1 - {peak}) * v(u)

* inner loop F = 1000 nest / (1 + s/(nestq 2k) + (s/2k)^2), the place of the filter's loop in sum and lp
en n0 0 o 0 {1000 * nest}
rn n0 n1 {1 / (6.283185307179586 * 2k * 1n * nestq)}
ln n1 n2 {1 / ((6.283185307179586 * 2k)^2 * 1n)}
cn n2 0 1n
einner inner 0 n2 0 1
eout drive REF o 0 1
rout drive X {ro}
rin FB REF {rin}
.ends loop

.subckt inst_amp INP INN VREF OUT X XF IB VDD VSS
eout OUT VREF INP INN 10

* the loop returns to a stiff mid-rail of its own, because a probe current that reached VREF
* would feed back through its 100 ohm and the loop gain would no longer be the known one
vmid mid 0 {vdd / 2}
xloop mid XF mid X INP loop k={k_inst} alpha={alpha_inst} p2={p2_inst} peak={peak_inst}
+ ro={ro_inst} rin={rin_inst} sign={sign_inst} lag={lag_inst} nest={nest_inst} nestq={nestq_inst}
rx X mid 2k

* load on VREF: a capacitor with its series resistance, and a negative resistance behind a dc block
cvref VREF cv {c_vref}
rvref cv 0 {r_vref}
cneg VREF nneg 1
rneg nneg 0 {r_neg}
.ends inst_amp

.subckt biquad IN VREF LP BP X_BP FB_BP X_SUM FB_SUM X_LP FB_LP IB_BP IB_SUM IB_LP VDD VSS
elp LP VREF IN VREF 1
rbp BP VREF 1k
xbp VREF FB_BP VREF X_BP IN loop k={k_bp} alpha={alpha_bp} p2={p2_bp} peak={peak_bp}
+ sign={sign_bp} lag={lag_bp} nest={nest_bp} nestq={nestq_bp}
xsum VREF FB_SUM VREF X_SUM IN loop k={k_sum} alpha={alpha_sum} p2={p2_sum} peak={peak_sum}
+ sign={sign_sum} lag={lag_sum} nest={nest_sum} nestq={nestq_sum}
xlp VREF FB_LP VREF X_LP IN loop k={k_lp} alpha={alpha_lp} p2={p2_lp} peak={peak_lp}
+ sign={sign_lp} lag={lag_lp} nest={nest_lp} nestq={nestq_lp}
r1 X_BP X_SUM 18.76k
r2 X_LP VREF 37.5k
.ends biquad

.subckt buffer IN OUT FB VREF IB VDD VSS
xloop IN FB VREF OUT IN loop k={k_buffer} alpha={alpha_buffer} p2={p2_buffer} peak={peak_buffer}
+ sign={sign_buffer} lag={lag_buffer} nest={nest_buffer} nestq={nestq_buffer}
.ends buffer

.subckt bias IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS
rin IBIAS VSS 10k
r1 IB_INST VSS 1meg
r2 IB_SUM VSS 1meg
r3 IB_BP VSS 1meg
r4 IB_LP VSS 1meg
r5 IB_BUF VSS 1meg
.ends bias
