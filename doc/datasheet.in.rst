Bhinna-conveyor channel
=======================

The bhinna-conveyor channel is the analog front end of a bridge-sensor
readout chip in SKY130. It amplifies the differential output of a
resistive bridge by 10 V/V, filters it with a second-order low-pass at
100 kHz and Q = 0.707, and drives the chip's ADC, whose input is 2 pF in
parallel with 20 kohm to the mid-rail reference. The input and the output
are rail to rail. The channel runs from 1.62 to 1.98 V over -40 to 85 C,
uses no clock, and takes its bias current and its mid-rail reference from
outside. Offset is not trimmed.

All five amplifiers are copies of one differential difference current
conveyor (DDCC), which holds V_X = V_Y1 - V_Y2 + V_Y3 and copies the X
current to Z. Each conveyor has complementary, constant-gm input pairs and
class-AB X and Z stages, and Z is held at the drain voltage of its X copy by
regulated cascodes.

Block diagram
-------------

::

   bridge  INP -+  +----------+  vf  +----------------------+  LP  +--------+ OUT
   (VDD/2) INN -+->| inst_amp |----->| biquad               |----->| buffer |----> ADC
                   | DDCC     |      | bp, sum, lp followers|  BP  | DDCC   |  2 pF || 20 kohm
                   | R_X, R_Z |      | C1 C2 R1 R1 R2       |--->  +--------+  to VREF
                   +----^-----+      +----------^-----------+          ^
   IBIAS 10 uA -> bias -+------- IB, 5 uA each -+----------------------+
   VREF (VDD/2) -> every Y3, R_X, R_Z, the damping R1, R2, C1, C2 and the ADC load

The instrumentation conveyor sets the bridge voltage across R_X (3 kohm)
and copies its current into R_Z (30 kohm), so that vf - VREF is 10 times
the bridge voltage. The biquad is built from three unity followers, two
integrating capacitors (C1 at BP, C2 at LP, 60 pF each) and res_high_po
resistors, with omega0 = 1/sqrt(C1 C2 R1 R2) and Q = sqrt(C1 R1 / C2 R2).
The buffer is a unity follower that drives OUT.

Pins
----

======  =========  ==========================================================
pin     direction  range
======  =========  ==========================================================
INP     input      common mode 0.1 V to VDD - 0.1 V, differential
                   +/- 60 mV for the full output swing of 1.2 Vpp at 1.62 V
INN     input      as INP
VREF    input      VDD/2 from a source of 0 to 100 ohm, which must also take
                   the signal currents that return to it
IBIAS   input      10 uA into the pin from a source that stays in compliance
                   with the pin at the voltage given below
OUT     output     VREF +/- 0.6 V at 1.62 V, into 2 pF in parallel with
                   20 kohm to VREF
LP      output     low-pass node of the biquad, for test only
BP      output     band-pass node of the biquad, for test only
VDD     supply     1.62 to 1.98 V
VSS     supply     ground
======  =========  ==========================================================

With 2 pF and a lighter or no resistive load, the buffer's phase margin
falls below 45 degrees.

The ADC must convert OUT against the channel's own VREF pin. The signal
currents of R_X, R_Z, the damping resistor, the ADC load and two Z outputs
return into VREF, so with a 100 ohm source the pin moves by about 2 % of
OUT (schematic, an earlier cell; see the channel section of the design
notes). A converter that uses a mid-rail of its own sees a gain about 2 %
high, and then needs a VREF source below 5 ohm, which scales that error
to about 0.1 % (estimate, not simulated).

LP and BP are the nodes of the integrating capacitors. A load there adds to
C1 or C2 (60 pF each) and to the damping, so 1 pF of probe capacitance moves
f0 by about 0.8 % (from omega0 = 1/sqrt(C1 C2 R1 R2)). No resistive load is
allowed on either pin. These loads were not simulated.

Operating conditions
--------------------

======================  =====================  ===================================
condition               range                  note
======================  =====================  ===================================
supply VDD              1.62 to 1.98 V         THD is specified at 1.62 V
temperature             -40 to 85 C
IBIAS                   10 uA                  sourced from VDD into the pin
VREF                    VDD/2                  source resistance 0 to 100 ohm
ADC load on OUT         2 pF || 20 kohm        to VREF
input common mode       0.1 V to VDD - 0.1 V   mid-rail unless stated
======================  =====================  ===================================

Corners
-------

Every figure below is simulated at three corners. Rows that the
specification states at 1.62 V are run at that supply at every corner.

=======  =======  ======  ========  ===============
corner   process  VDD     temp      resistors, caps
=======  =======  ======  ========  ===============
tt       tt       1.8 V   27 C      typical
ss_cold  ss       1.62 V  -40 C     high
ff_hot   ff       1.98 V  85 C      low
=======  =======  ======  ========  ===============

Electrical characteristics
--------------------------

.. characteristics

Curves
------

.. figure:: gain_response.png

   Gain from the bridge to OUT at the three corners, extracted conveyor.

.. figure:: thd_amplitude.png

   THD of OUT at 10 kHz against its swing, from the real-number model at tt
   with its coefficients fitted at 1.62 V.

.. figure:: gm_common_mode.png

   Transconductance of one conveyor's first input pair against common mode,
   extracted conveyor, at the three corners.

.. figure:: offset_histogram.png

   Input-referred offset of the channel over 30 fixed-seed mismatch samples
   at tt, at each of three input common modes, extracted conveyor.

.. figure:: ddcc_layout.png

   The conveyor's layout, drawn by layout/ddcc.tcl in Magic.
