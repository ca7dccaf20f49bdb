Design notes
============

Each note records a failure met while designing the channel, its cause and
its fix. Every figure is from the schematic, at the corner the note names,
and from the cell version the note describes. It was made either by one
bench run with ``signoff sim signoff/channel.toml BENCH --corner CORNER``
(the bench named in the note) or by a scratch copy of such a run's deck
with more nodes probed, where the note speaks of a probe, a sweep or a
transient. These runs are not repeated by CI, whose figures are in the
README.

Conveyor cell
-------------

Top cascodes in triode
   The first output pfet was wide enough for 50 uA but left only 0.4 V
   below VDD for the folded cascode's top devices, which went into triode.
   Moderate output devices, long (L = 4 um) top current sources for a low
   Vdsat and wider cascodes fixed it.

Class-AB loop collapsed at ss_cold
   The two output gate-source drops of the floating class-AB pair took
   1.47 V of the 1.62 V supply at ss, -40 C. The output devices were sized
   for about 0.55 V gate-source at tt instead.

k moved 6 to 12 % over common mode
   The P tails' output resistance and the steering mirror's input cascode,
   which sat in triode, let the pair currents move with common mode.
   Cascoded wide P tails and a low-voltage cascode mirror for the steered
   current brought k_spread below 1 %.

k drifted 4 % on the P side
   The gm/Id of an L = 0.5 um pfet_01v8_lvt rises 5.5 % with Vsd. The input
   pfets went to L = 0.75 um, where it is flat.

gm stepped 1.4 times between the N and P regions
   The nfet has the higher gm per microampere in weak inversion. The N tails
   take 0.8 of the steered current.

P inputs in triode at ff_hot and 0.1 V common mode
   The pfet gate-source drop is only 0.16 V there. A wide bottom mirror
   lowered the folding nodes. That mirror is now the largest offset and
   noise contributor.

Z/X ratio 1.35 % low
   The X output resistance was only 2.8 Mohm. Long output cascodes brought
   the ratio error to 0.31 to 0.42 %.

Width-set current ratios off by up to 25 %
   Narrow-width effects of the kit's devices move ratios set by width. Only
   matched copies matter for the cell, so the ratios were left.

Dominant-pole compensation at the class-AB gates
   With the load on X setting the second pole, one capacitance cannot serve
   output-stage gains from about 1 (2 kohm) to 20 (37.5 kohm) and the
   buffer's 2 pF together; 2 pF || 20 kohm forced a unity-gain frequency
   below 0.4 MHz. The first cut used cascode (Ahuja) capacitors from X to
   the folding nodes instead, so Z copied about 0.7 pF of compensation
   current.

Ringing of the first cut at 30 to 50 MHz
   The folding nodes' impedance (1/gm of a 2 uA cascode, about 30 kohm)
   acted as a large nulling resistor, so the local loop from X through the
   cascode capacitors, the folding node and the output gate back to X had a
   pole below its own crossover. The cascode capacitors were replaced by
   Miller capacitors from X through a res_high_po resistor to each output
   gate (0.8 pF and about 20 kohm in the end). Z still copies their
   current, which sets the Z/X magnitude and phase rows. This is open.

Buffer margin collapsed at +/- 0.6 V
   The output-cascode bias held the output device at about 0.09 V, so it
   went into triode at full swing. Output devices of L = 1 um, cascodes of
   L = 2 um with twice the width, and a lower output-cascode bias fixed it.
   Near cut-off of one output device its Miller path drops out and the
   crossing doubles, which the zero resistor (about 20 kohm) keeps in
   margin: 79 deg at -60 mV at ss_cold.

Input stage widened without its tail cascodes
   The tails were widened three times but their cascodes were not, so the
   tails sat in triode and pair one's current moved with common mode
   (k_spread 5.3 %, gm_spread 16.5 %). The whole input stage was scaled by
   2.5, and the N tails were trimmed to 3/4 of the steered current.

Z output resistance and gain
   Output devices of L = 0.5 um with L = 1 um cascodes left about 3 Mohm
   at Z, so the lp follower's Z lost 0.6 % of the filter's DC gain across
   R2, the Z/X ratio was 1.3 % off and the function row read 9.79 at tt.
   L = 1 um output devices under 2 um cascodes raised it to about 12 Mohm,
   and the function row to 9.93 at tt. The 50 Mohm of the cell's
   requirement table needs regulated cascodes and is open.

Cascodes of L = 3 um or 4 um
   Their source pole gave the followers with R1 or R2 on X a second unity
   crossing near 30 MHz. The output cascodes stay at L = 2 um.

Bottom mirror near triode at ff_hot
   At ff_hot the bottom mirror had 0.13 V across it against a Vdsat of
   0.12 V, which lowered the gate-node gain (gm_spread 16.2 %, k_mid near
   its limit). A longer bias diode (xncn, l = 2 um) gave it 0.16 V. With
   l = 3 um the P pair went into triode at 0.1 V common mode.

Z swing at 1.62 V
   In the thd bench at 1.62 V and tt the instrumentation stage's Z (vf)
   reached only 1.36 V against the 1.41 V needed, and vf alone carried
   -30.8 dB of THD while its X was clean (-79 dB). The output pfet and its
   cascode need more than the 0.2 V left below VDD at 30 uA. This is open.

Channel
-------

VREF movement reached the filter
   C1 and C2 returned to VSS while the resistors and loads returned to
   VREF, which the bench feeds through 100 ohm and which moves by 2 % of
   the output. Q read at the -90 deg point was 0.749 at ff_hot, above the
   limit. Returning both capacitors to VREF took it to 0.735 (ff_hot) and
   0.725 (tt), run ``signoff sim signoff/channel.toml filter``.

bp and sum followers oscillate at ss_cold
   In a start-up transient at ss_cold the X pins of bp and sum, joined by
   R1, swung 680 mVpp at about 22 MHz, and OUT carried 24 mVpp. Each
   follower's X impedance rises above its bandwidth, so the two loops
   couple through R1. The stability bench showed a second rise of the sum
   and lp loop gains above 1 near 30 MHz. The Miller compensation through
   a resistor into the output gates removed it: every loop has one unity
   crossing at tt, ss_cold and ff_hot, and start-up at ss_cold settles in
   4 us.

Gain compressed at 1 Vpp
   An early cell gave 9.76 in the function bench (100 mVpp, 1 kHz) against
   9.81 in the AC gain bench, because the instrumentation stage compressed
   at full swing. The first cut's last cell gave 9.94 at tt, the second
   pass 9.79 (see Z output resistance and gain above).

Benches
-------

Comparisons inside ``let``
   In ngspice's control language, ``>`` inside ``let`` is a redirection and
   writes a file named after the right-hand side. Comparisons sit inside
   ``if`` or use ``gt`` and ``lt``.

Vectors lost between analyses
   Each analysis opens a new plot, so values kept in vectors vanished.
   They are kept in the const plot or passed through shell variables.

Case-blind vector names
   A vector named ``out`` hid ``v(OUT)``. It was renamed.

Failed integration windows
   ``meas integ`` over a window outside the run printed 0 with no failure.
   The channel bench checks the measured source amplitude instead.

Loop gain at the feedback pin
   A probe at a follower's feedback pin also sees the filter's own loop,
   and a probe at the instrumentation XF sees the path back through VREF's
   100 ohm. The loop gain then has two unity crossings. The stability bench
   takes the highest-frequency crossing, which must be falling, and fails
   if another crossing lies within a decade below it.

``alter`` on a source named by a variable
   ``alter @vp_$loop[acmag]`` is read as list indexing and does nothing.
   ``alter vp_$loop acmag = 1`` works.

Bias block
----------

Reference above the supply at ss_cold
   The first mirror (w = 2 um, l = 4 um, strong inversion) put IBIAS at
   1.635 V at ss_cold and needed 0.9 V of output compliance. Wide devices
   near weak inversion (8/2 and 8/1) brought IBIAS to 1.26 V and the 1 %
   compliance to 0.52 V.

Sign-off configuration
----------------------

Fault patch out of date
   Comments added beside the output devices changed the context lines of
   the planted fault's patch, so it no longer applied and the faults check
   failed with an error. The patch was made again from the commented
   netlist. Any edit near xpozc must remake it.

Stretch rows on the pending list
   The sign-off tool refuses a pending row under which nothing fails, and a
   missed stretch row only prints a note. The unmet stretch figures (noise
   and THD against amplitude) stand on the list under keys with no colon.
