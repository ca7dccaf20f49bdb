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
   gate (0.8 pF and about 20 kohm then, 1.2 pF and 17.5 kohm now). Z still copies their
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
   and the function row to 9.93 at tt. The regulated cascodes of the
   present cell give 135 to 215 Mohm from 0.32 V to 1.13 V at 1.62 V, but
   only 2 Mohm at 1.41 V at ff_hot, where the Z cascode is a pass device.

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
   -30.8 dB of THD while its X was clean (-79 dB). The Z pfet cascode sat
   at 0.047 V against a Vdsat of 0.197 V at the peak. Two stacked
   saturated devices need more than the 0.21 V left below VDD at 30 uA, so
   the Z cascodes are now regulated: a common-gate pair holds each Z
   bottom drain at the voltage of its X copy, and near a rail the cascode
   turns into a pass device. vf then reaches 1.41 V and its own THD at
   ff_hot fell from -30.8 dB to about -54 dB.

Z could not follow X at low current
   With a fixed X cascode gate the X bottom Vsd moved by 90 mV with current
   and rested at 0.26 V, while lp's Z peaks at low current. The X cascode
   is regulated to a fixed Vsd, set by the gate-source difference of two
   devices at unequal current densities, which rises with temperature as
   the output devices' Vdsat does.

Positive feedback in the first X regulator
   The regulator's amplifier had its source on the regulated node. The
   sense diode now sits on the X bottom drain and the amplifier is
   referred to VDD.

Gain 9.78 and k_mid 1.5 % at ff_hot
   Output pfets at 7 to 10 uA and W/L 107 put gate_p 0.29 V below VDD, so
   the folded cascode's xpcb went into triode and the loop gain fell. The
   output devices now rest at 15 uA on a larger area (pfet 140/1.56, nfet
   64/2), and the Z error current stays at 0.29 uA sigma.

Regulation opens in pass mode
   A pass device in deep triode has almost no gate-to-source gain, so the
   Z regulation loop opens at the positive peak (loop gain -48 dB at
   ff_hot and 1.62 V). The Z bottom drain then ends 1 to 2 mV from its X
   copy's, near triode, and the 0.25 to 0.4 % current error on that peak
   sets the THD row (-50.9 dB at ff_hot). Wider pass devices gained 1 dB,
   a higher or lower X Vsd was worse both ways, and a lower-Vdsat output
   pfet needs about 40 mV more on xpcb at ff_hot. This is open.

Smaller Miller capacitors
   With 0.5 pF the buffer's margin fell to 22 to 29 deg, and without them
   the bp, lp and buffer loops were unstable. Any capacitor between X and
   a node outside the X network adds its current to X and not to Z, so
   the Z/X transfer rows and the follower bandwidth rows stayed open with
   0.8 pF, and stay open with 1.0 pF and the present 1.2 pF (see Z error
   current by device and Output stage for distortion at 1.62 V).

P tails at 22 mV of margin at ss_cold
   The tail cascode bias put 0.18 V on the cascodes and 0.10 V on the
   tails. A narrower, longer bias diode (xppt, 1.6/2 um) splits it evenly,
   and the instrumentation X at ss_cold went from -58.3 dB to -63.6 dB of
   THD (-73.5 dB to -67.5 dB at tt).

Load mismatch becomes second-harmonic distortion
   An offset current at a folding node is reflected to the input through
   the weak-inversion pair's 1/gm, which grows as cosh squared of the
   signal. 100 nA injected into fold_e gave -46.8 dB of HD2 at the
   instrumentation X, and the bottom mirror alone gives about 150 nA sigma.

Distortion under mismatch
   The ten samples of the thd_mismatch row (tt, 1.62 V) were split into
   three causes on scratch copies of the thd bench at commit da31640, on
   the extracted conveyor.

   * Folding imbalance. 100 nA of I(fold_a) + I(fold_e) - I(fold_b) -
     I(fold_f), injected, gave 4.3e-3 of HD2 at the instrumentation X.
     Over the samples the imbalance is about 62 nA sigma, and the bottom
     mirror is its largest term.
   * The P/N ratio of the Z output copies. The P copy sets the gain of
     the positive half-wave and the N copy that of the negative one, so
     their mismatch is HD2 of the same order. 1 % more width on xpoz alone
     gave about -57 dB of HD2 at vf.
   * The followers. The filter added up to -52.2 dB of HD2 and the buffer
     up to -54.3 dB, as the offset step across their input transition
     predicts.

   Twice the bias current into the instrumentation conveyor was worse,
   because the class-AB rest current rose from 15 to 25.6 uA and Z lost
   headroom. Folding devices of four times the area gained 1 to 2 dB. By
   estimate, -60 dB on every sample needs 36 to 150 times the folding
   devices' area and about 100 times the output devices'.

   Only about half of the mirror's term was explained by its transistors'
   thresholds, so its 4 kohm degeneration resistors were measured. On the
   schematic cell at tt and 1.62 V (operating point of a scratch deck,
   cell alone with 2 kohm on X), 1 % more body resistance in xrmire moved
   the input-referred offset by 0.71 mV, and 1 mV on xnmire's gate by
   1.42 mV. The kit's mismatch gives the resistor 0.47 % sigma (0.41 % in
   the body and 5 % of the 221 ohm head), which is 0.35 mV, against
   0.91 mV from the transistor's 0.64 mV of threshold sigma. The resistors
   carry about 13 % of the mirror's variance, so wider resistors are not a
   cheap gain, and none was made.

Degenerated input pairs lost constant gm
   17 kohm of res_high_po in series with every input source linearised
   the pairs, but in the N/P transition two degenerated halves give more
   gm than one, and gm_spread rose to 39 %. A multi-tanh doublet with
   replica steering reached -55.7 dB on the worst mismatch sample but
   raised offset to 4.9 mV and failed CMRR. Neither was kept.

Degenerated bottom mirror out of saturation at ff_hot
   About 4 kohm in each source of the bottom mirror left it 0.118 V at
   ff_hot, and the P pairs' signal current was lost into it (P gm -7.6 %,
   gm_spread 17.8 %). A longer cascode bias diode (xncn, l = 2.4 um)
   holds fold_e at 0.18 V there. At l = 3 um pair one kept only 0.07 V at
   0.1 V common mode and k_spread rose to 4.2 %. With the mirror
   degenerated the channel offset on 100 samples fell from 3.80 mV to
   3.53 mV, the cell offset on 300 samples from 2.96 mV to 2.25 mV, and
   the noise at tt from 80.6 to 65.9 nV/rtHz. Those runs used resistors
   2 um wide. The cell carries the same 4 kohm body on 1.41 um, a width
   that the kit's generator draws, and the sign-off run of the README was
   made on that cell.

Degenerated top sources
   10 kohm under each top source of the folded cascode took the 100-sample
   offset to 3.17 mV, but raised the X output resistance at ff_hot from
   6.8 to 8.4 ohm and the mismatch HD2 by 3.4 dB. It was not kept.

Offset compared on 30 samples
   A 30-sample sigma varies by about 13 %, and every added device changes
   each sample's draw, so two cells were compared on 100-sample offset and
   300-sample cell offset runs of scratch copies of the offset and cell
   benches instead.

Channel offset drawn again
   Each device added to the cell moves every later device's mismatch draw.
   The channel offset row read 2.59 to 2.76 mV on the cell with 0.8 pF
   Miller capacitors and 3.44 mV at 0.1 V common mode (2.51 and 2.78 mV at
   0.9 and 1.7 V) once the regulator capacitor was added, in the whole
   sign-off run at commit 1a98b21. One sample
   (seed 13) reads -10.0 mV there. Its instrumentation X rests 7.3 mV below
   VREF with the bridge at zero, so the instrumentation cell's own offset
   sets it, at 0.1 V and 0.9 V alike, where only the P pairs carry
   current at tt. Input pfets of twice the area (212/1.06 um) gave
   3.14 to 3.18 mV at the three common modes, seed 13 at -11.5 mV, and a
   buffer margin of 43.8 deg at ff_hot, so they were not kept. The
   device behind seed 13 was not found, and the row is open.

Transition pinned at VREF at ss_cold
   At ss_cold and 1.62 V the P pair runs out of tail headroom at about
   0.91 V and the N pair needs about 0.69 V, so the N/P transition cannot
   move more than about 0.1 V from VREF without giving up the tail
   cascodes. The mismatch CMRR there reads 29 dB on the worst of 30
   samples (the cmrr row is judged at tt). This is open.

Miller capacitors driven by source followers
   With an nfet follower driving the capacitor on gate_p and a pfet
   follower the one on gate_n, X no longer supplied the capacitors'
   current, and the Z/X magnitude read 0.08 % at tt (phase 0.83 deg at tt,
   1.44 deg at ss_cold, schematic). At +/- 60 mV one follower ran out of
   headroom and its capacitor became a grounded load on its gate: the
   buffer's margin fell to -27 deg at tt and the bp loop to -41 deg. With
   3 uA followers and 12 kohm it was worse. A split with 0.6 pF on the
   followers and 0.2 pF straight from X through 80 kohm gave 2.6 deg of
   Z/X phase and 1 deg of buffer margin at -60 mV. A mirrored replica of
   the Miller current subtracted from Z was worked on paper only: its 3 uA
   of DC would add its mismatch to the Z error current, which is at its
   limit. None was kept.

X output resistance at ff_hot
   A third more rest current in the output devices took the X output
   resistance at ff_hot from 7.38 to 5.05 ohm (schematic) and the Z error
   current to 0.43 uA sigma. With the output devices also 1.3 times longer
   and wider, the Z error current was 0.347 uA and the cell current
   87.1 uA at tt, but the resistance stayed at 5.12 ohm. Neither was kept.

   On the extracted cell the resistance read 7.56 ohm at ff_hot at rest,
   set by the gain at the class-AB gate nodes. The operating points there
   showed the top sources at 0.196 V against a Vdsat of 0.125 V (gds
   2.2 uS), the P cascodes 50 mV from triode with an intrinsic gain of 13,
   and the bottom mirror 13 mV from triode (gds 15 uS). The input pfets'
   59 uS, about 4 Mohm at the gates and the 0.58 mS of the output devices
   account for the figure. Each size below was tried on a scratch copy of
   the extracted cell, on the cell bench at ff_hot at rest.

   ============================================  ============  ==========================================
   change                                        X rout (ohm)  note
   ============================================  ============  ==========================================
   P cascodes 96/3, 128/4 or 128/2               7.1-7.3       little gain from the cascodes alone
   xpcp at w = 3 um (casc_p higher)              7.06          headroom moved to the cascodes
   top sources 108/6 and 144/8 (same W/L)        5.18          their current fell to 3.76 and 3.60 uA
                                                 4.28          and the output rest current rose 6 to 9 %
   top sources 118/6 and 164/8 (4.1 uA)          6.53          current restored against the l = 4 diode
                                                 5.95
   top sources 212/10 and 264/12                 6.46          no lower gds beyond l = 8 um
                                                 7.14
   N cascodes 18/3, alone and with tops 164/8    5.87          fold_e rose 10 mV to 0.19 V, which pair
                                                 4.31          one cannot spare at 0.1 V common mode
   tops 164/8, N cascodes 14/3 or 18/4           5.07          fold_e kept near 0.18 V
                                                 4.41
   tops 164/8, bottom mirror 36/3                4.88
   tops 164/8, mirror resistors halved           5.01          would raise the mirror's offset share
   ============================================  ============  ==========================================

   With top sources of 164/8 um and N cascodes of 18/4 um the
   extracted cell reads 4.42 ohm at ff_hot, 1.76 ohm at tt and 1.44 ohm at
   ss_cold, with 77.4 uA of cell current at tt, a gm spread of 13.2, 11.9
   and 12.0 % and a k spread of 1.83, 1.03 and 0.43 % (ff_hot, tt,
   ss_cold). The Z error current reads 0.320 uA sigma of 30 samples and
   the cell offset 2.32 mV. On 100 samples the Z error current is 0.348 uA
   against 0.358 uA for the previous cell, so both sit at the limit and
   the 30-sample figure depends on the draw. The fold nodes gain about
   140 fF of device capacitance on fold_e and fold_f and 50 fF on fold_a
   and fold_b, and 44 to 74 fF of wiring, which lowers their poles by about
   a quarter. The top sources widen the cell from 152 to 263 um. With 30 um
   fingers in their row the cell measures 58 700 um2 with 18 to 38 fF less
   wiring on the fold nodes, but the Z error current of that layout reads
   0.393 uA on the 30-sample draw. Neither layout was kept, because the
   cell already measures more than twice the area budget of the
   architecture and the X resistance costs 0.4 % of gain at ff_hot, where
   the gain row reads 9.95 V/V. The stability bench was not run on it.

Cell offset from the input pfets
   On the extracted cell the cell offset reads 2.45 mV sigma of 30 samples
   at tt. A small-signal sum of each device's share, with the kit's
   mismatch constants, gives 2.56 mV: 1.02 mV from each input pfet, 0.87
   mV from each half of the bottom mirror, 0.57 mV from each top source.
   Every contributor at four times the area and the same W/L reached an
   estimated 1.30 mV, but pfets of L = 1.5 um need 25 mV more gate drive
   and k_spread rose to 2.34 % at ss_cold. Input pfets of 450/1.5 keep
   their gate drive and met the row (1.19 mV, extracted), but their gate
   area on Y2, which is X in every follower, left the bp loop 0.6 deg and
   the buffer 10 deg at ss_cold. Neither was kept. The offset step across
   the N/P transition is set by the N and P input devices alone to about
   7.7 mV three sigma, and 0.3 mV would need about 670 times their area,
   so it needs a trim of one pair against the other.

Offset step across the input transition
   A follower's offset steps from the P pairs' offset to the N pairs' as
   its input crosses the transition, and at 1.62 V every follower crosses
   it twice in each 1.2 Vpp cycle. The transition cannot leave the swing,
   because at ss_cold the P pairs lose their tail near 0.91 V and the N
   pairs need about 0.69 V (see Transition pinned at VREF at ss_cold). The
   step is the difference of two independent sums of threshold mismatch,
   so it falls only as the root of the input devices' area. Three cells
   were run through the offset_step bench with 30 samples at tt, each from
   a scratch copy of the schematic (``signoff sim`` on a configuration in
   build/ that points at the copy):

   ===========================================  ===================
   input devices                                step, 3 sigma (mV)
   ===========================================  ===================
   nfets 50/1, pfets 150/0.75 (the cell)        6.38
   every input device at four times the area    3.56
   (nfets 100/2, pfets 300/1.5)
   pfets 450/1.5, nfets as the cell             4.68
   ===========================================  ===================

   The 0.3 mV of the cell requirement needs about 450 times the present
   650 um2 of input gate, near 0.3 mm2 in each conveyor, whose gate
   capacitance on Y2 (X of every follower) the loops cannot carry. The
   specification rules out a trim, and chopping needs a clock, which the
   channel does not use. The row is taken as out of reach for an
   untrimmed class-AB conveyor with no clock, and stays printed with its
   best figure.

Folding nodes at skewed process
   With fast pfets and slow nfets at 85 C and 1.62 V (fs_hot), pair one's
   pfets were in triode at 0.1 V common mode (fold_e 0.207 V, tail_p1
   0.241 V), and the cell's gm moved by 50.7 % and k by 14.1 % over common
   mode. The bottom cascode gate came from one nfet diode, so fold_e rose
   with slow nfets, while the room under the pfets shrinks with their
   gate-source drop, which at 3.2 uA and 85 C is about 0.11 V at fs
   against 0.17 V at ff. The gate is now the lower of two diode paths fed
   by xpcn. The replica path (xncr over xpcr, an input pfet replica with
   its gate at VSS) holds fold_e one pfet gate-source drop above VSS. xncr
   runs at the density of xnce, so the nfet drops cancel and the replica
   path does not move with the nfet corner. The long diode (xncn, l = 4 um)
   sets the level where the pfet threshold is high. fold_e reads 0.179 V
   at ff_hot, 0.180 V at ff, 85 C, 1.62 V, 0.162 V at fs_hot and 0.239 V
   at tt (extracted cell, scratch copy of the gm_cm deck). Both paths share
   the existing 1 uA unit, so the cell current stays at 77.9 uA. The drawn
   cell grew from 45 309 to 46 407 um2.

   The table gives each figure of the extracted cell before and after the
   change (before / after), from ``signoff sim`` of the gm_cm and flatness
   benches with ``--samples 0``, the skewed corners through the crossing
   configuration.

   ========  ===============  ===============  ================
   corner    gm spread (%)    k spread (%)     flatness (%)
   ========  ===============  ===============  ================
   tt        10.64 / 7.60     1.07 / 1.04      1.07 / 1.04
   ss_cold   11.23 / 10.11    0.46 / 0.33      0.46 / 0.33
   ff_hot    12.60 / 12.48    1.95 / 1.92      1.95 / 1.92
   sf_cold   13.92 / 10.92    0.69 / 0.50      0.69 / 0.50
   sf_hot    6.65 / 9.91      1.15 / 1.18      1.14 / 1.18
   fs_cold   16.11 / 13.70    2.83 / 3.25      2.83 / 3.25
   fs_hot    50.66 / 27.03    14.13 / 6.28     14.13 / 6.28
   ========  ===============  ===============  ================

   fs_hot still misses gm spread, k spread and flatness, and no folding
   node level meets them. With the gate held by an ideal source at fs_hot
   (schematic) the best gm spread was 24.1 % (fold_e 0.156 V, k spread
   5.46 %). Lower levels put the bottom mirror and its 45 mV degeneration
   drop out of saturation and cut the P pairs' gm over the whole P region
   (44 uA/V against 50), and higher ones leave pair one in triode at
   0.1 V. With half the degeneration the best was 20.6 %. Pair one needs
   more source voltage at 0.1 V common mode there, which the bias cannot
   give.

   fs_cold misses k spread. k rises towards 0.1 V common mode because
   pair one's gm per unit current grows at low Vsd there (its AC drain
   current rises from 32.1 to 32.8 uA/V between 0.81 V and 0.1 V). An
   ideal gate source from 0.70 to 0.80 V (fold_e 0.116 to 0.200 V) gave
   2.33 to 3.09 %, so the fold level does not set it.

   At tt, ss_cold and ff_hot the other rows held on the extracted cell:
   gain 9.951 to 10.012, offset 2.13 to 2.61 mV sigma of 30 samples at tt
   (2.23 to 2.44 before, with other draws), buffer margin 46.2 deg at
   ff_hot and 44.9 deg at ss, -40 C, 1.62 V with low R and C (44.6
   before), and THD at 1.62 V -55.0 dB at tt and -49.3 dB at ff_hot. The X
   output resistance at ff_hot read 7.64 ohm against 7.60 before.

   The steering threshold was kept. With the new fold level the N/P
   transition meets gm spread at every skewed corner (13.70 % at fs_cold),
   and a threshold referred to the N pairs would also move the ss_cold
   transition, which has about 0.1 V of room (Transition pinned at VREF at
   ss_cold).

   Attempts not kept, schematic unless noted, scratch copies of the
   gm_cm deck:

   - xncn alone at l = 1.8, 1.4, 1.0 and 0.8 um: gm spread at fs_hot
     34.3, 22.7, 39.5 and 50.0 %. Shorter diodes had already taken the
     bottom mirror out of saturation at ff_hot (gm spread 17.0 to 44.3 %).
   - Replica path with xncr denser than xnce (w = 0.5 to 1.5 um): the nfet
     overdrive difference grows with slow nfets, so fold_e at fs_hot fell
     only 2 to 20 mV below ff_hot.
   - Long diode at l = 2.4 or 3 um beside the replica path: the paths share
     the current at ff_hot and pulled fold_e there to 0.153 to 0.169 V,
     with no better figure at fs_hot (24.4 to 28.2 %).
   - xpcr at w = 9 um: fold_e 0.176 V at ff_hot, and the extracted cell's X
     output resistance there rose from 7.64 to 7.91 ohm (cell bench).

Margin of the n-side X regulator
   On the extracted cell the n-side X regulator kept 46.1 deg at ff_hot,
   46.5 deg at tt and 47.5 deg at ss_cold (regulators bench), worst with
   X sourcing 30 uA or with Z 0.2 V below VDD. Its sense diode (xnxd)
   runs below 1 uA, so regx_n is the loop's second pole, close to the
   16 MHz crossing. In a copy of the extraction at ff_hot, 50 fF more on
   regx_n read 38.0 deg and 50 fF on x_src_n 44.2 deg. A MIM capacitor
   of about 0.1 pF from xgate_n to VSS (xcxn) moves the crossing to
   12 MHz. The extracted cell now reads 55.1 deg at tt, 54.3 deg at
   ss_cold and 54.9 deg at ff_hot for the worst of the four loops, and
   54.9 to 56.5 deg for this one. THD at ff_hot stayed at -50.3 dB
   (-43.2 dB at 50 kHz), and at ss_cold the Z/X magnitude moved from
   2.444 to 2.454 % and the phase from 10.74 to 10.77 deg. In the copies,
   1.5 and 2 times the current of xpxb gave 43.4 and 41.6 deg, xnxa at
   2/2 um 42.0 deg and 50 fF 51.1 deg. Twice the sense current gave
   52.4 deg, but it moves the X Vds, and xpzd would have to follow.

Z error current drawn again
   The capacitor reorders the extracted netlist, so every mismatch draw
   falls on another device. With the same DC circuit the 30-sample Z
   error current moved from 0.280 to 0.390 uA sigma at tt, and from 0.262
   to 0.391 uA at ss_cold (ztransfer bench). A scratch copy of the
   bench's operating point over 120 seeds at tt reads 0.346 uA without
   the capacitor and 0.363 uA with it, and its blocks of 30 seeds range
   from 0.280 to 0.421 uA and from 0.329 to 0.391 uA. Over 200 seeds at
   ss_cold it reads 0.326 and 0.313 uA. The cell's Z error is at the
   0.35 uA limit with or without the capacitor, and the row's figure
   depends on the draw. This is open.

Z error current by device
   Each device's share of the Z error current was taken from the
   extracted cell at tt as the change of the Z current for 1 mV in series
   with its gate, times its threshold sigma from the kit's mismatch model
   (5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, over
   the root of the gate area). The sum in quadrature is 0.363 uA, against
   0.395 uA over seeds 1 to 120 of a copy of the bench's operating point
   (0.359 uA on seeds 1 to 30, as the row reads). The four output devices
   give 78 % of the variance. The input pair, the bottom mirror and the
   top sources act through the X current, which carries the cell offset
   over R1.

   ============================  =============  ================  ==========
   devices                       sigma Vt (mV)  dI_Z/dV (uA/V)    share (uA)
   ============================  =============  ================  ==========
   xpox, xpoz (140/1.56)         0.737          230               0.170 each
   xnox, xnoz (64/2)             0.482          313               0.151 each
   xp1a, xp1b, xp2a, xp2b        1.03           53                0.055 each
   xnrd, xnra                    2.73           18                0.049 each
   xnmire, xnmirf                0.643          72                0.047 each
   xprd, xpra                    2.72           13                0.035 each
   xptopa, xptopb                0.642          47                0.030 each
   xprsd, xprsa                  3.85           6.4               0.024 each
   xnzd, xnxs                    2.73           8.5               0.023 each
   xpzd, xpxs                    3.85           4.6               0.018 each
   xnrsd, xnrsa                  1.93           4.9               0.009 each
   every other device                                             below 0.007
   ============================  =============  ================  ==========

   The regulators' current sources at four times the area and the same
   W/L (xnrd, xnra, xnxs and xnzd at 2/8, xprsd, xprsa, xpxs and xpzd at
   4/8) lowered the estimate to 0.355 uA and the 120-seed figure to
   0.392 uA on a copy of the extraction, but the drawn cell grew from
   44 660 to 48 335 um2. Output devices of twice the area at the same W/L
   (198/2.2 and 90.5/2.83, with xpabr and xnabr at the same L and W/L)
   read 0.306 uA on the same seeds. Three times the area (242.5/2.7 and
   111/3.46) read 0.268 uA, with blocks of 30 seeds from 0.231 to
   0.304 uA. Drawn, that cell measures 56 952 um2, its extraction reads
   0.215 uA on 120 seeds (the layout reorders the draws) and 0.240 uA by
   the sum. The rest currents moved from 15.95 to 16.5 uA (pfet) and 15.6
   to 15.7 uA (nfet) at tt, and the X bottom pfet kept 0.167 V against a
   Vdsat of 0.128 V at ff_hot. Its gate area on gate_p and gate_n took
   the buffer's margin at ff_hot from 48.4 to 37.7 deg and ugf_bp from
   4.14 to 3.61 MHz (stability bench, extracted). None of these was
   kept. The row needs about a third less variance from the output
   devices, and their gate area costs the buffer's margin.

   The cell now has output devices of twice the area (xpox and xpoz
   198/2.2, xnox and xnoz 90.5/2.83, xpabr 21.3/2.2 and xnabr 10/2.83),
   with the regulators' current sources as before, and Miller capacitors
   of 1.0 pF (22.4 um square) in place of 0.9 pF, which return the
   buffer's margin that the larger gates take. On the extracted cell the
   row reads 0.278 uA on its 30 samples at tt, and the copy of the
   bench's operating point reads 0.275 uA on seeds 1 to 120 (blocks of
   30 from 0.247 to 0.295 uA). The drawn cell grew from 44 660 to
   45 309 um2. The stability bench reads as follows.

   ==========  ==========  ==========  ===============  ============
   corner      pm_buffer   ugf_buffer  pm_inst, sum,    ugf_bp, sum,
               (deg)       (MHz)       bp, lp (deg)     lp (MHz)
   ==========  ==========  ==========  ===============  ============
   ff_hot      46.2        3.36        82.8, 65.8,      3.53, 3.64,
                                       66.4, 65.6       4.24
   tt          55.1        3.64        82.7, 66.3,      3.51, 3.57,
                                       73.2, 66.1       4.36
   ss_cold     56.1        3.89        86.8, 67.0,      3.57, 3.73,
                                       76.8, 66.9       4.66
   ==========  ==========  ==========  ===============  ============

   The larger capacitors cost the rows that were already open. ugf_bp
   fell from 4.14 MHz at ff_hot to 3.51 MHz at tt, and at ss_cold
   zx_magnitude rose from 2.96 to 3.54 % and zx_phase from 11.8 to
   12.8 deg (2.20 % and 10.3 deg at tt). The cell bench reads x_rout
   7.60 ohm at ff_hot and 3.11 ohm at tt, cell_current 77.9 uA at tt and
   cell_offset 2.30 mV sigma of 30 samples at tt (2.27 mV at ff_hot).
   The regulation loops keep 54.5 deg at ff_hot, Z reads 0.306 Mohm at
   ff_hot, 1.62 V and 1.42 V, and gm_cm reads a gm spread of 12.6 %, a
   k spread of 1.95 % and a k error of 0.41 % at ff_hot.

   Capacitors of 1.1 pF (23.5 um square) gave the buffer 50.7 deg at
   ff_hot, but ugf_bp fell to 3.27 MHz there, and at ss_cold zx_magnitude
   rose to 4.15 % and zx_phase to 13.8 deg. They were not kept, because
   1.0 pF already meets the margin and the Z transfer rows are open.

Z output resistance near VDD
   At ff_hot, 1.62 V and Z at 1.42 V the Z bottom pfet (xpoz) carries
   39 uA at 0.168 V against a Vdsat of 0.174 V, which leaves it 13.5 kohm
   of output resistance, and the pass device (xpozc) has 32 mV. The Z
   regulation loop keeps 24 dB there, and Z reads 0.289 Mohm (18.5 Mohm
   at 1.27 V). A sweep of the two pfets alone at 39 uA and 85 C, with
   the cascode gate driven at 39 dB, the gain that reproduces 0.28 Mohm
   at the cell's split, needs about 0.43 V across the stack for 50 Mohm,
   0.20 to 0.24 V on the bottom device and 0.19 to 0.23 V on the cascode.
   With 60 dB it still needs about 0.30 V. Within 0.2 V the best split
   (0.08 V on the bottom device) gives about 1.6 Mohm.

   Three attempts were made on copies of the extraction at ff_hot and
   1.62 V (regulators and thd benches). An xpxa two and four times wider
   lowered the X Vsd to 0.128 and 0.086 V, and Z read 0.59 and
   0.79 Mohm at 1.42 V, but fell from 78 to 41 and 19 Mohm at 1.12 V.
   THD read -51.2 and -48.1 dB against -50.3 dB, and with the wider one
   the X and Z bottom devices sit deep in triode. A pass device twice as
   wide (xpozc 384/1) had a Vdsat of 0.138 V against 0.198 V but still
   only 31 mV across it, and read 0.38 Mohm (THD -50.1 dB). Output pfets
   twice as wide (xpox and xpoz 280/1.56, with xpabr doubled for the
   same rest current) had a Vdsat of 0.132 V and read 0.42 Mohm at
   1.42 V and 100 Mohm at 1.12 V, with THD at -51.5 dB. None was kept.
   The row needs about twice the 0.2 V that the cell requirement leaves
   at the rail. This is open.

Distortion at 1.62 V by stage
   Scratch copies of the thd bench took the same Fourier sums at the
   instrumentation X, at vf and at LP, over two periods after the 100 us
   settling, with the extracted cell. The Z copy's share is vf's
   harmonics less X's harmonics times the complex vf/X gain. On the cell
   of Output stage for distortion at 1.62 V, before its zero resistors
   were shortened, the figures in dB are these. The ff_hot row had
   1.1 pF Miller capacitors.

   ========  ======  =====  =====  =====  =====  ======
   corner    R_X     OUT    X      vf     LP     Z copy
   ========  ======  =====  =====  =====  =====  ======
   ff_hot    4 kohm  -53.8  -64.3  -56.3  -53.5  -59.8
   tt        3 kohm  -57.8  -66.5  -60.6  -57.3  -65.0
   ss_cold   4 kohm  -58.8  -61.2  -60.0  -58.6  -67.7
   ss_cold   3 kohm  -59.8  -61.7  -60.8  -59.6  -68.7
   ss_cold   2 kohm  -61.7  -62.2  -62.1  -61.2  -69.3
   ========  ======  =====  =====  =====  =====  ======

   Three causes were found. First, X rested 0.31 mV below VREF at ff_hot.
   xnce has its drain on the mirror node, about 125 mV above gate_n where
   xncf has its drain, so drain-induced barrier lowering left fold_e
   0.83 mV above fold_f, and the bottom mirror's 15 uS turned that into
   about 12 nA. fold_a sat 6 mV above fold_b for the same reason at the P
   cascodes, because float_top rested 30 mV above gate_p. The pairs turn
   that rest offset into HD2 (see Load mismatch becomes second-harmonic
   distortion). A 17 nA source into fold_e that nulled the offset took
   X's HD2 at ff_hot from -61.2 to -65.6 dB.

   Second, the Z copy loses accuracy at the rails, where the pass devices
   are in triode and the Z regulation loops keep little gain. Its share
   falls with the peak current and with more Vds across the pass device.
   Ideal resistors in place of the res_high_po units changed nothing.

   Third, the filter adds 2.6 to 3.4 dB between vf and LP, on the landed
   cell as well (vf -58.6 dB and LP -56.0 dB at tt with R_X and R_Z
   doubled). Its bp and sum followers carry little current, but their X
   and the common mode of their first pair follow the signal over
   +/- 0.6 V, which the output stage does not set.

   At ss_cold X's own distortion rises with R_X (HD3 -68.9 dB at 2 kohm,
   -63.7 dB at 4 kohm), likely because the class-AB hand-over spans a
   larger part of a smaller current swing. A larger R_X therefore trades
   ff_hot against ss_cold.

Output stage for distortion at 1.62 V
   The instrumentation stage and the cell were changed as follows, so
   that the output devices stay near weak inversion at the peak and the Z
   pass devices keep more Vds there. The output devices and the class-AB
   references were later given 1.5 times this area at the same W/L (see
   Output devices at 1.5 times the area).

   ===============  ============  ==============  ========================================
   devices          before        now             reason
   ===============  ============  ==============  ========================================
   R_X, R_Z units   5.73/34.05    5.73/51.075     3 and 30 kohm, two thirds of the peak
                                                  current
   xpox, xpoz       198/2.2       280/1.56        twice the W/L on the same area, Vdsat
                                                  0.115 V at the 27 uA peak at ff_hot
   xnox, xnoz       90.5/2.83     128/2           twice the W/L on the same area
   xpabr            21.3/2.2      30.1/1.56       rest current kept near 15 uA
   xnabr            10/2.83       14.1/2          rest current kept near 15 uA
   xpxa             3/1           5/1             X pfet Vsd 0.137 V at the ff_hot peak
   xpozc, xnozc     192/1, 96/1   288/1, 144/1    lower drop as pass devices
   xptopa, xptopb   72/4          164/8           loop gain at ff_hot
   xnce, xncf       12/2          17.77/4, 18/4   loop gain, and fold_e level with fold_f
   xpfs             16/0.5        32/0.5          float_top level with gate_p
   xccp, xccn       1.0 pF        1.2 pF          buffer margin at ss_cold_rc_low
   xrzp, xrzn       0.69/41       0.69/36         buffer margin at ss_cold
   ===============  ============  ==============  ========================================

   Without mismatch the cell bench's rest offset reads 0.024, -0.001 and
   -0.003 mV at ff_hot, tt and ss_cold, where a copy of its operating
   point at 1.62 V read -0.31, -0.13 and -0.06 mV on the landed cell. The
   extracted channel reads as follows (signoff sim on the extraction, one
   bench at a time, at commit a1b96ae; worst DC point for the loops).

   ===================  ===================  =====================  ====================
   row                  ff_hot               tt                     ss_cold
   ===================  ===================  =====================  ====================
   thd (dB)             -53.8 (-49.3)        -57.4 (-54.9)          -58.8 (-62.9)
   thd_50k (dB)         -46.5 (-40.5)        -50.0 (-46.7)          -52.6 (-54.1)
   pm_buffer (deg)      50.0 (46.2)          62.3 (55.1)            65.2 (56.1)
   pm_bp (deg)          64.6 (66.4)          73.9 (73.2)            75.0 (76.8)
   ugf_bp (MHz)         3.00 (3.53)          2.99 (3.51)            3.03 (3.57)
   regulator_loops      51.6 (54.5)          50.8 (54.2)            47.4 (52.1)
   (deg)
   x_rout (ohm)         6.60 (7.60)          1.97 (3.11)            1.65 (2.27)
   z_rout (Mohm)        0.890 (0.306)        1.945 (0.744)          4.52 (2.15)
   gain (V/V)           9.973                9.994                  10.017
   filter_q             0.720                0.710                  0.693
   gain_flatness (%)    1.75                 1.03                   0.44
   startup (us)         1.88                 8.27                   13.3
   cell_current (uA)    89.7                 79.4 (77.9)            76.4
   ===================  ===================  =====================  ====================

   Figures in parentheses are the landed cell's. At ss_cold_rc_low the
   buffer keeps 51.7 deg against 44.6 deg (signoff sim bench/crossings.toml
   stability) and every other loop at least 64.7 deg. At tt the power
   reads 0.733 mW, the Z error current 0.295 uA sigma of 30 samples,
   the Z/X magnitude 2.89 % and the Z/X phase 12.0 deg (2.20 % and
   10.3 deg before). X drive is at least 405 uA at
   the three corners. The drawn cell ends SIGNOFF PASS in its own
   configuration, with a gm spread of 13.2 % at ff_hot.

   The cell measures 79 910 um2 against 45 309 um2, nearly all of it from
   the top sources' row, which widens the cell from 153 to 263 um. At tt
   the four nodes that set the buffer's margin gained device and wiring
   capacitance as follows: fold_e 291 fF, fold_f 164 fF, gate_n -64 fF and
   gate_p -169 fF (device and wiring together, of which the wiring adds
   43, 42, 88 and 96 fF). The 1.2 pF capacitors and the shorter zero
   resistors pay for that margin, at a cost to the open rows (ugf_bp
   fell from 3.51 to 2.99 MHz at tt). By estimate the Z error
   current's share of the input offset doubles with R_Z (0.295 uA sigma
   across 40 kohm is 1.2 mV at the input, against 0.56 mV before), and so
   does the input-referred noise of the Z output devices. The noise bench
   reads 66.6 nV/rtHz at tt against 61.7 nV/rtHz (a stretch row), and the
   offset bench was not run on this cell. THD at ss_cold rose from -62.9 to
   -58.8 dB, as explained in Distortion at 1.62 V by stage. With R_X and
   R_Z at 1.5 times (3 and 30 kohm, units of 5.73/51.075) on the same cell
   the thd bench reads -53.6, -57.8 and -59.8 dB at ff_hot, tt and
   ss_cold, and -45.7, -50.1 and -53.0 dB at 50 kHz. The row is
   still missed, by X's HD2 and the Z copy at ff_hot and by the filter's
   followers. This is open.

   The cell is kept with R_X and R_Z at 1.5 times. The worst corner reads
   within 0.25 dB of twice the values, ss_cold gains 1 dB, and the Z
   error current's share of the offset grows by 1.5 instead of 2. With
   twice the values on the landed cell, the offset bench read 2.56, 2.55
   and 2.57 mV sigma of 100 samples at 0.1, 0.9 and 1.7 V common mode
   (``signoff sim`` with ``--samples 100`` at tt, before the output
   stage changed), at the 2.6 mV that a margin under the 3 mV row allows.
   The figures of the cell as kept, merged with the folding-node replica
   (see Folding nodes at skewed process), are those of the README's
   sign-off run.

Output devices at 1.5 times the area
   The first whole channel run of the merged cell (signoff run at commit
   6edf9f8) read 3.51 mV of offset at 0.1 V common mode against 3 mV and
   a Z error current of 0.420 uA against 0.35 uA, both on their 30
   samples at tt. 100-sample runs of the cell and ztransfer benches at tt
   (``signoff sim`` with ``--samples 100``, extracted) split it:

   ===========================================  ==============  ===========
   cell                                         Z error (uA)    cell offset
                                                                (mV)
   ===========================================  ==============  ===========
   folding-node replica, landed output stage    0.249           2.18
   output stage for distortion alone            0.315           2.64
   both, as merged                              0.342           2.59
   both, output devices at the landed W/L       0.253 to 0.256  2.37 to 2.43
   ===========================================  ==============  ===========

   Twice the W/L on the same area raises the output devices' gm per
   microampere, and with it their share of the Z error current. With the
   landed W/L the thd bench read -51.5 dB at ff_hot, with the 164/8 top
   sources or with 72/4 ones (-51.7 dB), so the W/L and not the top
   sources carries the gain at ff_hot. The output devices now keep twice
   the landed W/L on 1.5 times its area (xpox and xpoz 343/1.91, xnox and
   xnoz 157/2.45, xpabr 36.9/1.91, xnabr 17.3/2.45). On 30 samples at tt
   the Z error current reads 0.302 uA and the offset 2.09 to 2.82 mV, the
   buffer keeps 46.4 deg at ff_hot, and the thd bench reads -53.1 dB at
   ff_hot (scratch worktree, ``signoff sim``, extracted). The replica cell
   with the landed output stage and R_X of 3 kohm read -51.1, -56.4 and
   -61.2 dB at ff_hot, tt and ss_cold, with 2.13 to 2.71 mV of offset.

Lower X Vds targets on the N side
   The n-side X Vds target at 0.10 V (xnxa 3/1 instead of 1/1) took the
   Z copy's share at ff_hot from -59.8 to -61.9 dB and THD there from
   -53.8 to -55.5 dB (scratch copies of the thd bench, 1.1 and 1.0 pF).
   The thd bench read -55.5 dB at ff_hot on that cell, but the buffer
   kept only 37.7 deg at ff_hot with OUT 0.6 V above VREF (stability
   bench, extracted). With 1.2 pF it kept 48.0 deg at ff_hot and 40.6 deg
   at ss_cold_rc_low with OUT 0.6 V below VREF, and with the 17.5 kohm
   zero resistors 19.7 deg at ss_cold there. xnxa at 2/1 kept 44.6 deg at
   ss_cold_rc_low, and with 1.0 pF half the amplifier current (xpxb 2/2)
   kept 44.7 deg at ff_hot and a 0.16 pF xcxn 41.1 deg. The n-side target stays at
   0.17 V at tt. These margins are from scratch copies of the stability
   bench at the worst DC point.

Output pfets of higher W/L squeeze the P cascodes
   Output pfets at twice the W/L put gate_p 45 mV closer to VDD at
   ff_hot. xpcb then sat at 0.116 V against a Vdsat of 0.109 V at rest
   and 1.98 V, xpca was in triode, and X read 10.9 ohm at ff_hot without
   the longer top sources (cell bench condition, scratch copy of the
   extracted cell, on an earlier state of the cell). Narrower P cascodes
   moved the squeeze onto the top sources (40/2 and 28/2 read
   7.8 and 9.9 ohm with the 164/8 top sources). A higher casc_p (xpcp at
   2.2/2 and 3/2) read 6.31 and 6.56 ohm against 6.45 ohm and left THD at
   ff_hot at -54.0 dB against -53.8 dB, so the bias was left alone. Output
   pfets at 1.35 times the W/L (243/1.8) read 5.36 ohm with THD at
   -53.7 dB. Neither was kept.

Gate charge of the output devices sets X's HD2 at ff_hot
   The instrumentation stage alone (a scratch deck of inst_amp and the
   bias block with an ideal bridge at 1.62 V, schematic cell) read X's
   HD2 at ff_hot as -59.9 dB at 10 kHz, -75.5 dB at 1 kHz and -77.4 dB at
   100 Hz, so it grows with frequency. Miller capacitors of half the size
   read -60.9 dB and almost none -61.9 dB. With R_X and R_Z ten times
   larger (a tenth of the current) it read -89.6 dB. The input stage
   must supply the charge that the output devices' gates take over the
   swing, and that charge is not linear in the output current: the
   inversion charge grows with the current and with the square of L. The
   pfets' share and the nfets' share have opposite signs, and which one
   is larger depends on the corner.

   ================================  ===============================  =============
   output devices (W/L um)            X HD2 at 10 kHz (dB),            Z error (uA)
                                      ff_hot / tt / ss_cold
   ================================  ===============================  =============
   343/1.91 and 157/2.45 (fb05c09)   -59.9 / -66.9 / -65.6            0.303
   180/1 and 64/1                     -65.8 at ff_hot only             not run
   90/0.5 and 32/0.5                  -70.0 at ff_hot only             not run
   180/1 and 157/2.45                 -76.0 / -68.4 / -62.3            not run
   234/1.3 and 157/2.45               -68.8 / -70.9 / -63.3            0.361
   270/1.5 and 157/2.45               -65.2 / -71.3 / -64.0            0.336
   270/1.5 and 173/2.7 (kept)         -66.8 / -71.0 / -62.8            0.328 (1)
   330/1.23 and 173/2.7               -70.2 / -69.6 / -62.0            0.342
   405/1 and 173/2.7                  -71.1 / -68.4 / -61.4            not run
   270/1.5 and 192/3                  -69.5 / -68.8 / -61.2            not run
   ================================  ===============================  =============

   The Z pass devices were shortened at the same W/L for the same
   reason, 144/0.5 for xpozc and 72/0.5 for xnozc, which took the Z
   copy's HD3 at ff_hot from -64.1 to about -67.5 dB. xpozc at 101/0.35
   was worse (vf HD2 -54.9 dB at ff_hot). The short xnozc left the n-side
   Z regulator 36.2 deg at ss_cold, because zgate_n lost the gate
   capacitance that made its dominant pole; a 0.1 pF capacitor there
   (xczn) gives 61 deg or more on the schematic (59.1 to 60.7 deg in the
   sign-off run at d01c4e5, extracted). Without it, xnozc kept at 144/1 cost the
   filter's followers 2 dB at tt and ss_cold (their LP swings to the low
   rail through the same device). The Z error column is the
   ztransfer bench's row, 30 samples at tt (``signoff sim`` of a scratch
   configuration, schematic); (1) was read with xnozc at 144/1. Each
   table row keeps the class-AB references at the L and W/L of their
   output devices. X's HD2 does not depend on the pass devices (-65.8 dB
   at ff_hot with 180/1 and 64/1 output devices, long or short pass
   devices).

   The whole channel's thd bench (schematic, 1.62 V) read as follows.

   ===================================================  ===========================
   cell                                                 thd (dB), ff_hot / tt /
                                                        ss_cold
   ===================================================  ===========================
   cell of fb05c09                                      -53.7 / -58.3 / -60.7
   234/1.3 pfets, both pass devices short               -58.0 / -62.4 / -63.2
   270/1.5 pfets, both pass devices short               -57.4 / -61.8 / -63.2
   as kept, 270/1.5 and 173/2.7, xczn                   -57.8 / -62.6 / -62.8
   as kept, xnozc at 144/1                              -57.0 / -60.9 / -60.9
   330/1.23 pfets                                       -58.5 / -62.8 / -62.7
   405/1 pfets                                          -58.0 / -62.6 / -62.7
   input tails 1.25 times (xptail1, xptail2 150/4)      -58.4 / -63.6 / -61.7
   input tails 1.5 times (180/4)                        -58.9 / -64.5 / -59.5
   1.0 pF Miller capacitors, 270/1.5 pfets              -57.5 / -61.9 / -64.0
   ===================================================  ===========================

   The 330/1.23 pfets gain 0.7 dB at ff_hot, but X's output resistance at
   ff_hot reads 9.24 ohm against 6.80 ohm (cell bench, schematic) and the
   Z error current comes within 0.008 uA of its row, so the cell keeps
   270/1.5. Larger input tails trade ss_cold against ff_hot (see below),
   and smaller Miller capacitors leave the filter's share as it was.

   With the instrumentation stage replaced by an ideal one, the filter and
   the buffer read -65.3 dB at ff_hot and -68.2 dB at tt on the cell of
   fb05c09, and -67.1, -69.8 and -68.9 dB on the cell as kept. Without the
   buffer LP reads 2.7 dB better at ff_hot, and with the buffer driven
   through an ideal copy of LP 1.8 dB better: the buffer's input draws a
   current whose second harmonic is about half its fundamental (2.7 nA
   against 5 nA at ff_hot), and that current loads the LP node. A filter
   of twice the impedance (R1 units twice as long, half the capacitors)
   read 5 dB worse at LP, so the filter's own share does not come from
   its X currents. A buffer that follows the sum conveyor's X (a
   low-impedance copy of LP) read -59.2, -63.0 and -60.3 dB with the cell
   as kept and -60.2, -62.6 and -60.1 dB with 330/1.23 pfets: LP is then
   unloaded, but OUT carries the sum conveyor's own error at ss_cold. It
   changes the architecture and gains about 1.3 dB at the worst corner by
   the extraction's usual shift, so it was not taken. With 1.0 pF Miller
   capacitors as well it read -60.3, -62.9 and -60.9 dB, but the buffer
   kept only 46.7 deg at ff_hot on the schematic.

   X's remaining HD2 at ss_cold is static and comes from the input stage:
   it reads -66.8 dB at 1 kHz, -68.0 dB with a tenth of the output
   current, and -62.8, -66.8 and -72.1 dB with the bridge at 0.5, 0.81
   and 1.1 V of common mode. At ss_cold and 1.62 V the N/P transition sits
   at mid-rail, where the P pairs reach the end of their headroom, so it
   cannot move away from VREF there. This is open.

   The sign-off run at d01c4e5 (extracted conveyor) reads thd -57.0,
   -61.5 and -61.6 dB at ff_hot, tt and ss_cold. At ff_hot X alone reads
   -64.9 dB, vf -59.7 dB, LP -56.5 dB and the Z copy's share -63.2 dB
   (HD3 -66.4 dB). A scratch copy of the thd bench at 2 kHz on the same
   netlists read X at -74.1 dB but the Z copy's HD3 at -68.5 dB and LP
   still 3.6 dB above vf: X's share is dynamic, while the Z copy's is
   mostly static and the filter's partly static. The static shares
   follow Z's output resistance near the rail, which at ff_hot falls
   from 19 Mohm at mid-rail to 7.8 Mohm at 1.27 V and 0.69 Mohm at
   1.42 V (regulators bench of the same run).

   The same run read the worst of the 10 thd_mismatch samples at
   -40.7 dB against -45.3 dB on the cell of fb05c09, X's output
   resistance at ff_hot at 6.96 against 6.59 ohm and Z's output
   resistance near the rail at 0.69 against 0.92 Mohm. The output pfets
   now have 0.62 times their earlier area and the pass devices half their
   length; which change moved each figure was not split. All three rows
   were already missed and stay in signoff/pending.

A filter of half the impedance raises Q at ff_hot
   With the conveyor of d01c4e5 extracted, the thd bench at 1.62 V
   (``signoff sim`` of a scratch copy of the project) was repeated with
   the biquad at half its impedance: each resistor doubled by a second
   unit in parallel, twenty 6 pF units for each capacitor and the bottom
   plates doubled with them. OUT read -58.2, -62.9 and -61.0 dB at
   ff_hot, tt and ss_cold against -57.0, -61.5 and -61.6 dB. LP now sat
   2.1 dB above vf at ff_hot against 3.2 dB, so the filter's share fell
   by about 4 dB, but vf itself (-59.7 dB) was unchanged and limits OUT.
   At ss_cold the filter's HD2, which cancels part of X's, cancelled less.
   Filter Q read 0.766 at ff_hot against at most 0.742 (0.720 at ss_cold):
   the current that Z copies from the Miller capacitors, which holds Q
   down, is now half as large against the signal current. The
   followers' unity-gain frequency at ff_hot fell from 2.68 to 2.23 MHz,
   pm_sum and pm_lp lost about 2.3 deg, and noise fell from 64.5 to
   60.2 nV/rtHz. The change costs about 0.12 mm2 of MIM capacitor, and
   Q would have to be recentred by the capacitor ratio. It was not kept:
   it moves the worst corner by 1.2 dB and leaves thd missed.

The p-side Z regulator loses its gain at ff_hot
   An operating-point probe of the schematic cell at 1.62 V (Z held at
   seven levels from 0.2 to 1.42 V, X pulled to the current that the
   instrumentation stage gives at that level, scratch deck) split the Z
   copy's static error. Near the peak the bottom device xpoz runs at
   0.137 V of Vsd at ff_hot, close to its Vdsat, and its output
   conductance rises from 28 uS at mid-rail to 64 uS at 1.42 V, so every
   millivolt between z_src_p and x_src_p is 30 to 64 nA of Z error. The
   regulator's amplifier xpra sits with its drain at zgate_p, only 0.16
   to 0.3 V below its source at ff_hot, because the lvt pass device needs
   so little gate drive there; its intrinsic gain is 11 at 0.2 V, 22 at
   mid-rail and 54 at 1.42 V (64 to 82 at tt and ss_cold). The offset
   between the two source nodes falls from 5.3 to 0.8 mV over the swing,
   and the Z error moves from -118 to -94 to -45 nA at 0.2 V, mid-rail
   and 1.42 V.

   A standard-threshold pfet as the p-side pass device (same 144/0.5 um)
   puts zgate_p near 0.6 V at ff_hot and gives xpra a gain of 80 at every
   level and corner. The two regulator devices then sit at unequal Vsd,
   which leaves a constant offset of -5.0, -4.1 and -3.3 mV at ff_hot, tt
   and ss_cold; it scales with temperature like n kT/q, and a sense diode
   9 % wider (8.7/2 um) centres it within +/- 0.6 mV. Longer regulator
   devices did not raise the gain, which the 1/4 um sink then sets; a
   longer n-side pair (4/4 um) changed nothing. The thd bench on the
   schematic cell read as follows (dB, ff_hot / tt / ss_cold):

   ===============================================  =======================  ================
   cell                                             thd                      Z copy HD3 at
                                                                             ff_hot
   ===============================================  =======================  ================
   as at d01c4e5                                    -57.8 / -62.6 / -62.8    -67.4
   standard-threshold pass pfet, sense diode 8.7/2  -58.9 / -62.6 / -60.4    -70.8
   the same, n-side regulator pair 4/4              -58.8 / -62.5 / -60.5    -70.8
   standard-threshold pass pfet, regulator pair     -58.8 / -62.6 / -60.5    -70.0
   8.16/8 and 8/8, cascoded 1/4 sinks
   ===============================================  =======================  ================

   The last row holds the offset between the two source nodes within
   0.3 mV over the whole swing at every corner (operating-point probe),
   and the Z error then moves nearly linearly with the Z level. The Z
   copy's third harmonic at ff_hot fell by 3.4 dB, but at ss_cold the
   filter's second harmonic no longer cancelled part of X's, and LP lost
   2.6 dB there. These thd figures are from ``signoff sim`` of scratch
   configurations, which run ngspice in the kit's compatibility mode
   (ngbehavior hsa). The same decks run by plain ngspice without that
   mode read the variants with the standard-threshold pfet 1.5 dB better
   at ss_cold (-61.9 and -62.0 dB), and the landed cell within 0.02 dB,
   so scratch decks must run with the configuration's settings.

   A scratch deck of the biquad and the buffer alone (schematic cells),
   driven by a clean
   1.2 Vpp tone at vf (ideal source, diagnosis only, compatibility mode
   on), split the filter's own share at ff_hot: OUT read -67.7 dB with
   the cell of d01c4e5 in every instance, -71.0 dB with the last row's
   cell in the LP integrator alone, and -67.7, -67.5 and -67.7 dB with it
   in the sum conveyor, the band-pass integrator or the buffer alone. The
   LP integrator, whose Z swings to 0.21 V from either rail, gives the
   part of the filter's share that a better Z regulator removes; the
   buffer's input current at LP (above) is another part. At 2 kHz the same deck read -70.7 dB, so that share is
   partly dynamic. At ss_cold the filter's second harmonic (-67.3 dB at
   LP) turned by about 50 deg with the changed regulator, which is why
   its cancellation against X's was lost there.

   The regulator of the last row was combined with output devices of
   less gate charge (thd bench, schematic, dB, ff_hot / tt / ss_cold):

   ===============================================  =======================
   output devices (W/L um), p-side Z regulator      thd
   ===============================================  =======================
   330/1.23 and 173/2.7, as at d01c4e5              -58.5 / -62.8 / -62.7
   330/1.23 and 173/2.7, last row's regulator       -60.0 / -63.6 / -60.4
   330/1.23 and 192/3, last row's regulator         -60.8 / -64.3 / -59.9
   330/1.23 and 157/2.45, last row's regulator      -59.3 / -62.7 / -60.6
   330/1.23 and 140/2.2, last row's regulator       -58.7 / -61.9 / -60.6
   ===============================================  =======================

   With that regulator ss_cold stays near -60.5 dB whatever the output
   devices, and the extraction has so far moved every corner about 1 dB
   worse. The regulators bench on the second row read the p-side Z loop
   at 23.5 deg at ss_cold and 30.0 deg at ff_hot (its compensation was
   not redone for the long pair and the cascoded sinks), and the
   330/1.23 pfets took the p-side X loop to 39.9 deg at ss_cold, both
   against 45 deg. None was kept. The curvature of the Z error over the swing is
   what counts, and with a gain of 80 it is still about 60 nA at ff_hot.
   Holding it near 5 nA needs an amplifier gain near 800 with no
   systematic offset, for example a cascoded regulator, which the
   standard-threshold pass device leaves room for. Not kept; this is the
   next lever for the Z copy's and the filter's static shares.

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
   100 ohm. The loop gain then has two unity crossings, near 63 kHz and
   near 6 MHz in the sum and lp loops. The first bench took only the
   highest-frequency crossing. It now judges every unity crossing by its
   angle from -1, takes phase lag past -180 deg above unity gain as
   conditional stability, asserts negative feedback at the lowest
   frequency, and holds VREF at AC ground (see Stability break at XF with
   a 100 ohm VREF).

``alter`` on a source named by a variable
   ``alter @vp_$loop[acmag]`` is read as list indexing and does nothing.
   ``alter vp_$loop acmag = 1`` works.

Mismatch draws outside sign-off
   A copy of a sample's deck run with plain ngspice read another Z error
   current (0.692 uA against 0.631 uA for seed 1), because the draws
   follow the start-up file that sign-off writes (ngbehavior hsa and the
   other settings in build/signoff/NAME/spice/.spiceinit). Scratch runs
   set SPICE_USERINIT_DIR to that folder.

Stability break at XF with a 100 ohm VREF
   The break left the reference's return path closed, and the
   instrumentation loop read 15.6 dB at -180 deg at DC. The conveyor loops
   are now measured with VREF held at AC ground, every unity crossing is
   judged, the sign at DC is asserted, and the 100 ohm source is judged on
   its own against the channel's admittance at VREF (pm_vref).

Start-up read 0 us with IBIAS off
   A balanced bridge makes VREF the right final value of a dead channel.
   A 40 mV bridge unbalance is applied, so OUT must settle at ten times it.

Q read at the -90 deg point
   bp's feed-forward zero moved the -90 deg point, so Q read 0.675 at
   ss_cold against 0.696 from the poles. Q and f0 now come from a pole fit
   with one zero in the numerator.

Missing probe printed as zero
   The first stage figures of the thd bench read the instrumentation X and
   vf through ``xdut.x_inst`` and ``xdut.vf``. A stand-in channel without
   those nets still ended with exit 0, because a missing vector fails only
   the ``let`` that names it. The bench now fills a probe value from both
   vectors and stops with an error while it is still zero, and a stand-in
   without either net must fail (bench tests unnamed_x and unnamed_vf).

Log of an exact zero
   ngspice takes the log of zero as -inf without an error, so a harmonic
   that is exactly zero would print -inf as a figure. The bench stops with
   an error on any exactly zero level before it takes a log.

Crossing runs sharing a run folder
   ``signoff sim`` empties build/signoff/CONFIG.sim.BENCH before each run,
   so two corners of one bench started in parallel clear each other's
   folder. The parallel crossing runs of this page were stopped and
   started again with ``--out`` and a folder of their own per bench and
   corner. ``make crossings`` runs them one after another.

Bias block
----------

Reference above the supply at ss_cold
   The first mirror (w = 2 um, l = 4 um, strong inversion) put IBIAS at
   1.635 V at ss_cold and needed 0.9 V of output compliance. Wide devices
   near weak inversion (8/2 and 8/1) brought IBIAS to 1.26 V and the 1 %
   compliance to 0.52 V.

Layout
------

Generator cells drawn into each other
   The kit's device generator names a cell by a short hash of its
   parameter values. Two different devices of the cell hashed alike, the
   second was drawn into the first one's cell, and DRC found thousands of
   overlaps. layout/ddcc.tcl predicts the name before each device and
   nudges the finger width by one 5 nm grid step until the name is free.

Finger-level extraction too slow for the channel benches
   Magic extracts every finger as a device, so the first layout gave 555
   devices against 76 in the schematic, and the gm_cm bench ran 16 times
   longer (thd about 13 times). The simulated netlist is Magic's
   extraction of the same layout with parallel fingers merged, which
   keeps every capacitance; sign-off checks it against the schematic.

Merged fingers kept one finger's mismatch
   Magic writes merged fingers as one finger with a multiplier, and the
   kit's mismatch model gives every copy the draw of that one finger, so
   the channel offset read 8.5 mV sigma on the first extracted run against
   3.8 mV on the schematic. The layout script writes each merged device as
   one device of the whole width, as the schematic has it.

Channel routing loads the inner nets
   The first extraction put 100 to 240 fF on the cell's inner nets (X
   209 fF, gate_p 182 fF), mostly on the long side lines and channel
   tracks, against 10 to 40 fF estimated. With it in every instance of a
   cell that predates the mirror degeneration, the sum and bp loops had 5
   to 8 deg of margin at ss_cold. On the degenerated cell the extraction
   gives 66.8 deg (sum) and 72.2 deg (bp) at ss_cold, and the channel now
   simulates it. The buffer's margin at ff_hot with OUT 0.6 V above VREF
   fell from 45.3 deg on the schematic with estimates to 42.6 deg
   extracted. Shortened stability decks at that point, each with one
   group of extracted capacitors removed, gave 46.9 deg without the fold
   nodes' capacitance, 44.6 deg without gate_p and gate_n's, and 48.2 deg
   without any, so the fold nodes' routing costs most.

Buffer margin restored with 0.9 pF
   In the same shortened deck a zero resistor 1.25 times longer gave
   43.7 deg and 0.75 times 40.1 deg, and Miller capacitors of 0.9 pF and
   1.0 pF gave 48.2 and 53.6 deg. With 0.9 pF (21.2 um square) the
   stability bench on the extraction read a buffer margin of 48.4 deg at
   ff_hot, 56.7 deg at tt and 60.7 deg at ss_cold, and the cell is drawn
   with them. The follower bandwidths fell by about 8 % (bp 4.14 MHz at
   ff_hot) and the Z/X magnitude error at ss_cold rose from 2.47 to
   2.96 %, rows that were already open. These runs are `signoff sim`
   on the extraction of the commit that brought the capacitors in.

Neighbouring signal tracks
   Tracks were ordered by name, so fold_a ran beside fold_b (28 fF),
   gate_p beside gate_n (43 fF) and X beside XF (16 fF) in every channel
   and on the side lines. Signal tracks now alternate with supply and bias
   tracks. The coupling between the pairs halved, X lost 35 fF as its
   side line moved, the other nets' totals stayed within 2 %, and the
   buffer's margin did not move. A track pitch
   of 0.8 um instead of 0.55 um took 10 to 20 fF off each inner net and
   gave 0.8 deg; it was not kept, because it adds about 5 um to each of
   the ten channels.

Extracted channel run time
   A shortened stability deck at ss_cold (the sum loop at two DC points)
   ran 3.2 times slower on the extraction than on the schematic. Dummies, which carry all four terminals on one net, and the
   780 coupling capacitances under 1 fF account for most of it. Leaving
   the dummies out and moving the small couplings to VSS from both nets
   brought it to 1.2 times the schematic's time with the same margins.

Deep n-wells and MIM plates too close
   The two isolated p-wells of the N input halves need 6.3 um between
   their deep n-wells and 4.5 um to any other n-well, and a MIM bottom
   plate needs 1.34 um to other metal3. The row builder adds that space
   before a second isolated group and brings each capacitor's top plate
   out in metal4 1.8 um to the left of its bottom plate.

Model
-----

These runs are ``signoff sim signoff/channel.toml model`` and the thd
bench on the extracted conveyor, with the bias block's schematic.

Swing limits from a DC sweep
   A DC sweep of the channel's input needed gmin steps at every point and
   ran for 10 CPU minutes without finishing. The bench takes the swing
   limits from a transient ramp of 0.5 ms each way instead (19.5 s), whose
   lag is a constant offset that the line fit takes up.

Distortion from the slow ramp
   The ramp's residual from its line at tt and 1.62 V gave coefficients
   that predict about -64 dB of THD at 1.2 Vpp, where the thd bench reads
   -55.9 dB, so the ramp cannot resolve the 10 kHz distortion. The output
   polynomial is fitted to two 10 kHz tones of the channel at 1.62 V
   instead, about 0.8 and 1.2 Vpp.

Knees applied to the filter states
   The first tone fit read -49.0 dB at tt against -55.9 dB, because the
   Z knees bent the biquad states at every 10 ns step and compounded into
   a hard clip (LP peaked at 0.587 V instead of 0.597 V). The states are
   now only held at the knees' last levels, and without its polynomial the
   model reads -67 dB at 1.2 Vpp.

Knees from the corner's supply
   At ff_hot the 1.62 V model first used knees from the ramp at 1.98 V and
   read -47.1 dB against the transistors' -50.2 dB. Knees from a second
   ramp at 1.62 V give -51.6 dB. The model stays 1.4 to 2.1 dB optimistic
   at every corner, because a cubic cannot give the harmonics above the
   third (HD5 is -56.6 dB at ff_hot).

Fault that the model row missed
   One C1 unit dropped gives Q = 0.672 at tt, just inside the filter Q
   row, so the planted filter fault shorts a C2 unit instead (Q 0.747 at
   tt and 0.754 at ff_hot). The model agreement row reads 0.367 % with it,
   because the model takes its f0 and Q from the same circuit.

Sign-off configuration
----------------------

Fault patch out of date
   Comments added beside the output devices changed the context lines of
   the planted fault's patch, so it no longer applied and the faults check
   failed with an error. The patch was made again from the commented
   netlist. Any edit near xpozc must remake it. The regulated output stage
   removed the shared output cascode bias, so the patch could no longer
   apply at all. The fault is now z_regulator_swap, which swaps the source
   nodes of the Z regulator's sense diode and amplifier.

Stretch rows on the pending list
   The sign-off tool refuses a pending row under which nothing fails, and a
   missed stretch row only prints a note. The unmet stretch figures (noise
   and THD against amplitude) stand on the list under keys with no colon.

Attempt records of an out-of-reach row
   The first ``out_of_reach`` lists of the thd_mismatch and offset_step
   rows held sentences, and the whole channel run at 6edf9f8 reported an
   error for each, because the sign-off tool reads every entry as the path
   of a record file. Each attempt now has a short record in doc/attempts,
   and the lists name those files.
