Channel architecture
====================

Bhinna-conveyor is the analog front end of a bridge-sensor readout chip in
SKY130. A differential difference current conveyor (DDCC) instrumentation
stage amplifies the bridge signal by 10 V/V, a three-conveyor biquad
low-pass filters it at 100 kHz with Q = 0.707, and a conveyor buffer drives
the ADC input. All five conveyors are copies of one cell. The bias current
(IBIAS, 10 uA) and the mid-rail reference (VREF) come from outside, and no
clock is used. The channel has no logic.

::

   bridge  INP -+  +----------+  vf  +----------------------+  LP  +--------+ OUT
   (VDD/2) INN -+->| inst_amp |----->| biquad               |----->| buffer |----> ADC
                   | DDCC     |      | bp, sum, lp followers|  BP  | DDCC   |  2 pF || 20 kohm
                   | R_X, R_Z |      | C1 C2 R1 R1 R2       |--->  +--------+  to VREF
                   +----^-----+      +----------^-----------+          ^
   IBIAS 10 uA -> bias -+------- IB, 5 uA each -+----------------------+
   VREF (VDD/2) -> every Y3, R_X, R_Z, the damping R1, R2, C1, C2 and the ADC load

This page is the channel's plan as built. It follows the plan reviewed
before design work in every point but the biquad, whose summing conveyor
was replaced by two unity followers (see `Biquad`_). That change is
reviewed in the project's design review table.

Blocks
------

========  ======================  ===============================================
block     file                    ports
========  ======================  ===============================================
ddcc      netlist/ddcc.spice      Y1 Y2 Y3 X XF Z IB VDD VSS
bias      netlist/bias.spice      IBIAS IB_INST IB_SUM IB_BP IB_LP IB_BUF VDD VSS
inst_amp  netlist/inst_amp.spice  INP INN VREF OUT X XF IB VDD VSS
biquad    netlist/biquad.spice    IN VREF LP BP X_BP FB_BP X_SUM FB_SUM X_LP
                                  FB_LP IB_BP IB_SUM IB_LP VDD VSS
buffer    netlist/buffer.spice    IN OUT FB VREF IB VDD VSS
channel   netlist/channel.spice   INP INN VREF IBIAS OUT LP BP VDD VSS
========  ======================  ===============================================

Each conveyor's X pin and its feedback pin (XF in the instrumentation
stage, Y2 in a follower) are ports of its block, and only the channel ties
them. The stability bench opens each loop there with a probe without
copying a block. Only ddcc and bias are leaf cells of the sign-off
configuration.

Conveyor cell
-------------

The cell holds V_X = V_Y1 - V_Y2 + V_Y3 and I_Z = I_X. The Y1/Y2 pair and
the Y3/XF pair share folded-cascode loads, and a class-AB stage drives X.
The loop sets X - Y3 = k (Y1 - Y2), where k is the ratio of the two pairs'
transconductance. Z is a cascoded class-AB copy of the X output current.

Each pair is a complementary nfet_01v8_lvt/pfet_01v8_lvt pair (PMOS L of at
least 0.35 um). Constant gm comes from tail-conserving steering: as the
common mode rises, the P tail current is diverted into the N tail, so the
sum of the two currents is constant, and in weak inversion so is total gm.
The second pair's tails are steered by the first pair's control, so both
pairs carry the same N and P currents at every input common mode and k
stays 1 while the first pair crosses its transition region. Every half pair
has its body tied to its own common source (pfet halves in an n-well of
their own, nfet halves in a p-well over deep n-well), so that the slope
factor does not move with common mode.

The X and Z bottom devices are held at the same Vds by regulated cascodes,
because two stacked saturated devices do not fit in the 0.21 V left above
Z at 1.62 V. The compensation current must
not flow through the output devices that Z copies, and the capacitance on
X must stay small, because Z copies every current that X delivers. All
bias voltages are made inside the cell from its IB current, and nothing is
self-biased.

In the cell as built the input pairs run in weak inversion (pfet
150/0.75 um, nfet 50/1 um, about 6 uA of tail current per pair), the
folded cascode carries about 4 uA per branch, and the X and Z output
devices rest at about 15 uA. The loop is compensated by a 0.8 pF Miller
capacitor from X through about 20 kohm of res_high_po into each output
gate. That current leaves through X, so Z copies it, which is the one
requirement below that the cell does not keep by construction.

Each X cascode gate is driven by a local amplifier that holds its bottom
device at a fixed Vds (about 0.16 V at tt, rising with temperature). The
amplifier compares the cascode source with the gate-source difference of
two devices at unequal current densities. Each Z cascode gate is driven
by a common-gate pair that holds the Z bottom device's drain at the
voltage of its X copy. Near a rail the Z cascode leaves saturation and
its amplifier pulls its gate towards the far rail, so it acts as a pass
device. The regulators draw equal currents from the X and Z source
nodes, so these currents do not reach the Z/X ratio.

========================  ============================================  =====================================
figure                    cell requirement                              reason
========================  ============================================  =====================================
Y range                   0.1 V to VDD - 0.1 V, total gm within         rail-to-rail input with no dead zone
                          15 % of its mid-rail value
k at mid-rail             1 +/- 0.5 %                                   channel gain
k over Y common mode      within 2 % from 0.1 V to VDD - 0.1 V          gain flatness
X output resistance       at most 5 ohm to 1 kHz                        0.25 % of R_X
X drive                   +/- 50 uA class-AB                            R_X at full swing, buffer load
Z/X current ratio         1 +/- 0.5 % at every corner, Z output         channel gain, filter DC gain
                          resistance at least 50 Mohm
Z error current           sigma at most 0.35 uA                         offset, charged at R_Z, R1 and R2
Z/X transfer              within 0.3 % and 0.5 deg to 300 kHz with      filter Q
                          R1 or R2 on X
X loop                    phase margin at least 55 deg with every       45 deg rows
                          load of the channel, every corner
follower bandwidth        unity-gain frequency at least 10 MHz with     filter Q at ff_hot
                          R1 or R2 on X, every corner
offset over common mode   change of at most 0.3 mV three-sigma for Y    THD of the followers
                          common mode from 0.2 V to VDD - 0.2 V
supply current            at most 90 uA at tt, own bias included        power
offset                    sigma at most 1.3 mV input-referred           offset row
========================  ============================================  =====================================

Instrumentation stage
---------------------

Y1 = INP, Y2 = INN, Y3 = VREF and XF = X. R_X = 2 kohm from X to VREF and
R_Z = 20 kohm from Z (OUT of the block, vf in the channel) to VREF are
eleven equal res_high_po units in one common-centroid array, so the gain
R_Z/R_X = 10 holds at every corner. At 1.2 Vpp output the differential
input is +/- 60 mV and I_X is +/- 30 uA.

Biquad
------

The biquad is built from three unity followers. In a follower Y3 and XF
are tied to VREF, so the second pair carries no signal, and X is fed back
to Y2. The first pair then sees only the loop error, so no pair of the
filter is driven beyond its linear range whatever the signal frequency,
and the gain of a follower is set by loop gain instead of k.

* bp follows vf. R1 joins its X to the X of sum, which follows LP, so the
  current (vf - LP)/R1 leaves bp's X and enters sum's X.
* bp's Z copies that current into node BP, which carries C1 to VREF in
  parallel with a second R1 (the damping resistor) to VREF.
* lp follows BP, drives R2 from X to VREF, and charges C2 at node LP from
  Z.
* sum's Z returns to VREF.

The transfer functions are those of the specification: LP = 1/D and
BP = sC2R2/D with D = s^2 C1C2R1R2 + sC2R2 + 1, so
omega0 = 1/sqrt(C1C2R1R2) and Q = sqrt(C1R1/C2R2). C1 = C2 = 60 pF
(cap_mim_m3_1, ten units each, bottom plates to VREF), R1 = 18.76 kohm and
R2 = 37.5 kohm (two R1 units), so f0 = 100 kHz and Q = 0.707. At DC the lp
integrator forces BP to VREF, so LP = vf and the DC gain of LP is exactly
1, set by neither k nor the Z/X ratio. The Z error currents of bp and lp
reach LP as their products with R1 and R2.

Capacitance that Z copies from X matters only in lp, where it adds Cx/C2
to the damping term, and in bp, where it adds a feed-forward zero that
leaves the poles alone. The largest X current in the filter is
(vf - LP)/R1, about 23 uA at 1.2 Vpp and 50 kHz.

Summing conveyor in the reviewed plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan reviewed before design work formed VREF + (vf - LP) in a summing
conveyor whose first pair took vf and LP directly. Its differential input
is |1 - H_LP| times vf, which reaches 0.44 V at 50 kHz and 1.2 Vpp against
a linear range of about +/- 0.1 V. Both of its pairs were then fully
steered and tail mismatch rather than k set X, within the filter's
passband. Its X was also unloaded (only the bp gates), which left two
high-impedance nodes in its loop. The follower biquad removes both
faults.

Buffer
------

The buffer is a unity follower that drives 2 pF || 20 kohm to VREF (+/- 30 uA
at 1.2 Vpp). Its Z returns to VREF, so the buffer's Z adds a copy of the
load current to the reference's.

Bias
----

IBIAS (a 10 uA bench source with 10 Mohm in parallel) is mirrored into
five 5 uA currents, one per conveyor, each sunk from an IB pin. Currents
rather than voltages are distributed.

Interface
---------

The ADC converts OUT against the VREF pin of the channel, not against
ground or its own mid-rail. The signal currents of R_X, R_Z, the damping
R1, R2, the ADC load and the Z outputs of sum and buffer all return to
VREF, so with the bench's 100 ohm VREF source the pin moves by about 2 %
of the output swing. C1 and C2 return to VREF as well, so that this
movement does not reach the filter's response, and their bottom plates
(about 0.7 pF each to the substrate) load VREF rather than the signal.

Budgets
-------

===========================  ===========  ==================================================
figure                       limit        allocation
===========================  ===========  ==================================================
gain at 1 kHz                10 +/- 2 %   R ratio 0.2 %, k 0.5 %, Z/X ratio 0.5 %, X
                                          resistance 0.25 %, Z output resistance 0.15 %,
                                          loop gain 0.1 %, followers 0.1 %
gain flatness                4 %          k over common mode 2 %, Z ratio drift 0.5 %
offset sigma                 3 mV         pairs and loads 1.3 mV, instrumentation Z at R_Z
                                          0.7 mV, filter Z at R1 and R2 1.5 mV, filter and
                                          buffer pairs 0.35 mV, RSS 2.1 mV
CMRR, worst of 30 samples    60 dB        three sigma of the mismatch common-mode gain
                                          at most -60 dB (75 dB median)
THD at 1.62 V, 1.2 Vpp       -60 dB       instrumentation -70 dB, each follower -80 dB,
                                          added in amplitude
filter Q                     0.707 +/- 5  C and R ratios 0.5 %, Z/X magnitude of bp and lp
                             %            0.5 %, excess phase of the followers 3 % at
                                          10 MHz, copied X capacitance at lp as credit
power at tt                  1.0 mW       five conveyors at 90 uA, bias 20 uA, at 1.8 V
                                          0.85 mW
noise at 10 kHz (stretch)    40 nV/rtHz   pairs 25, R_X 6, instrumentation Z 5, filter Z at
                                          R1 and R2 10, R_Z 2
phase margin                 45 deg       design for 55 deg
===========================  ===========  ==================================================

Verification
------------

Sign-off runs ``signoff run`` on signoff/channel.toml, a configuration of
kind models whose locked limits are signoff/channel.limits.toml. Corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot
(1.98 V, 85 C, low R and C). Every bench drives the inputs from a bridge
model (two 500 ohm legs at VDD/2), VREF from VDD/2 through 100 ohm and
IBIAS from a 10 uA source with 10 Mohm in parallel, and loads OUT with
2 pF || 20 kohm to VREF. The benches, their analyses and figures are those
of the reviewed plan, with the summing conveyor's loop now the sum
follower's, and one more run of the thd bench that drives a 1.2 Vpp 50 kHz
signal through the filter's passband.
