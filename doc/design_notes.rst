Design notes
============

Each note records a failure met while designing the channel, its cause and
its fix. Figures are from the schematic unless a note says otherwise.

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
   below 0.4 MHz. The first cut uses cascode (Ahuja) capacitors from X to
   the folding nodes instead, so Z copies about 0.7 pF of compensation
   current. This is open.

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
   couple through R1. The stability bench shows a second rise of the sum
   and lp loop gains above 1 near 30 MHz.

Gain compressed at 1 Vpp
   An early cell gave 9.76 in the function bench (100 mVpp, 1 kHz) against
   9.81 in the AC gain bench, because the instrumentation stage compressed
   at full swing. The cell at the end of the first cut gives 9.94 at tt.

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
