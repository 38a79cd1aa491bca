Design review
=============

The plan was reviewed twice before design, by readers who had no part in it and got only the specification and the
plan. They worked concrete cases through it by hand, in equation-level Python and, in the second round, with
single-device runs of the kit's models. The first round (R1 to R9) led to the conductance servo, the T/R tail bias,
the vcmo reference, the vcref replica and the thick-oxide integrating capacitor. The second round (N1 onward) looked
for faults in exactly those new parts. A third set of cases (P1 to P5) came from a reading of the revised plan with
no simulation. No limit of the specification was eased for any of them.

Severity is serious where a binding row would be missed, moderate where a stretch row or a margin is at risk, and
minor where only the wording of the plan was wrong. Figures quoted for the built circuit come from the schematic, in the
sign-off run named in the README unless a case names another run.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One vg drives three MDs whose sources sat at different voltages: stage 1 followed the mixer common mode
       (0.70 V) and stages 2 and 3 sat at vdd - 0.40 V, 0.10 V apart at tt and 0.21 V at fast_hot. Either stage 1's
       MD conducted at minimum control (span 35 to 37 dB) or maximum gain fell by 11 to 13 dB.
     - serious
     - The input common mode equals the output common mode. vga_bias exports vcmo, the mixer takes its common mode
       from it, and the servo replica sits on the same reference.
     - gain bench at every corner, printing Vgs - Vth of each MD; crossing runs at vcmo +- 30 mV
   * - R2
     - MD held only 150 mV below threshold conducts at the signal peaks at minimum gain, 10 to 16% of RD's current,
       for -27 to -35 dBc of chain HD3.
     - serious
     - MD is held 0.3 V or more below threshold at vctrl 0.2 V (the servo drives vg to its low rail) and RD gives
       about -1 dB of minimum gain, so 300 mVpp out needs about 340 mVpp in.
     - hd3 bench at minimum gain at every corner, printing MD's share of the degeneration current at the peak
   * - R3
     - A fixed current offset that keeps MD off leaves a dead zone: -2.7 to -0.3 dB between vctrl 0.2 and 0.4 V
       and a steep rise after it, 5.4 dB of dB-linearity error.
     - serious
     - The law is made in conductance. A servo forces a replica degeneration to carry the shaped current at a
       reference voltage, so Gs follows the shaped current above and below threshold.
     - gain bench lin_error_db at every corner; the equation-level law sweep in the design notes
   * - R4
     - With fixed tail currents, gm/ID at 85 C falls to 0.82 to 0.86 of its 27 C value, so maximum gain fell to
       36.8 to 37.8 dB at fast_hot and rose to 44.7 to 46 dB at slow_cold.
     - serious
     - The tails carry a T/R_rsil current, so gm RL becomes a ratio of rsil resistors; the servoed Gs follows
       1/R_rsil too.
     - gain bench at fast_hot and slow_cold; crossing ss, -20 C, passives bcs
   * - R5
     - A 20 pF thin-oxide MOS capacitor leaks 12 to 55 nA at tt and up to 480 nA at 85 C against an OTA that
       delivers about 10 nA, so the offset loop opens.
     - serious
     - The integrating capacitor is a thick-oxide MOS gate; every active device stays sg13_lv.
     - offset bench printing the capacitor's gate current at fast_hot; offset and startup rows
   * - R6
     - A fixed vcref cannot follow the OTA, whose output range moves from 0.70 V to 1.00 V with its input common
       mode over corners, leaving about 0.17 V of output offset at fast_hot with no mismatch.
     - serious
     - vcref is the output of a replica of the OTA with both inputs at the common-mode reference.
     - offset bench at every corner, printing vc - vcref
   * - R7
     - At the hot 1.08 V crossings the pair Vds fell to 0.11 V and the tails to 0.07 to 0.09 V at the signal peak.
     - serious
     - The T/R tails make the load drop proportional to T only, the input common mode is vcmo, the pair keeps
       Vgs of 0.33 V or more at 85 C, and the minimum-gain swing is smaller.
     - hd3 bench printing the smallest pair and tail Vds; crossing runs
   * - R8
     - The high-pass corner sized for 2.2 kHz at tt reaches 3.4 kHz at slow_cold, past the 3 kHz stretch.
     - moderate
     - Sized for 1.9 kHz at tt (OTA near 6 nA).
     - ac_max at slow_cold, where the stretch row is printed
   * - R9
     - The Taylor variable was written so that it could not reach its lower end.
     - minor
     - x = (I_CS + I_VI - 4 I0) / 4 I0.
     - none needed

Second round
------------

The second reader worked on the five parts that the first round added, at the worst corner, with single-device runs
of the kit and equation-level Python. It stopped at five serious faults.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A replica degeneration with one terminal on the source voltage and the other V_REF above it measures a
       lower conductance than the stage's MD at Vds = 0: 1.06 at full control up to 1.34 in weak inversion
       (V_REF 20 mV, tt) and up to 1.9 at 40 mV. The chain gain sits 2.4 dB above the law at mid control, for
       1.8 dB of dB-linearity error at tt on its own.
     - serious
     - The replica is centred on the stage source voltage: a follower made of one finger of the stage pair sets
       the source node, and two halves of an RD quarter put the replica terminals V_REF/2 above and below it.
     - gain bench lin_error_db at every corner
   * - N2
     - The port allows the input common mode 30 mV either side of vcmo. Stage 1's source then moves about 26 mV
       while the replica stays, and in weak inversion MD's conductance moves by a factor of 2.8: 1.5 to 2.2 dB of
       dB-linearity error.
     - serious
     - Not fixed. The crossing run shows it: at tt the dB-linearity error rises from 1.15 dB to 1.75 dB with the
       input common mode 30 mV below vcmo and to 2.14 dB 30 mV above it. A stage-1 MD gate referred to its own
       source common mode is the fix we see; the case stays on the pending list.
     - make crossings (tt_cm_low, tt_cm_high); pending
   * - N3
     - A replica of the load on a bare tail unit sits at another tail Vds and leaves out the auxiliary pair's share,
       so vcmo lands 28 to 61 mV away from the real output common mode and stages 2 and 3 sit off the replica:
       1.6 to 3.9 dB of dB-linearity error.
     - serious
     - vcmi comes from a half-stage replica: six RL in series, a diode-connected pair finger at the stage's
       current density on a tail unit, and the auxiliary share of a side. The pin vcmo is a buffered copy.
     - gain bench printing each stage's output common mode minus vcmo and each stage's source minus the replica source
   * - N4
     - The offset budget did not close: an OTA gain of only 30 to 50 leaves 5 to 7 mV of finite-gain error, and an
       open-loop replica amplifies its own offset onto vcref (one sigma about 125 mV), using up the range of vc.
     - serious
     - vcref is the replica's mirror diode voltage (its output tied to its mirror gate), so mismatch moves it by
       millivolts. The OTA input pair is 0.2 um by 30 um for an output resistance that gives about 40 dB of gain.
     - offset row, 30 samples, printing vc - vcref
   * - N5
     - The thick-oxide capacitor never reaches 4.6 fF/um2 (3.9 to 4.2 fF/um2 above 0.9 V) and falls into depletion
       below about 0.65 V at slow_cold, so the corner rises past the 3 kHz stretch in low-vc samples.
     - moderate
     - 4,800 um2 instead of 4,300 um2. The low-vc case at slow_cold stays as it is and is watched by the stretch row.
     - ac_max at slow_cold (hp_corner_stretch)
   * - N6
     - With input and output common mode both at vcmo, the pair's Vds equals its Vgs, only 0.22 to 0.24 V at 85 C
       at gm/ID 20. At the minimum-gain peaks the pair enters triode and HD3 reaches -43 dBc at fast_hot and
       -38 dBc at ff, 85 C, 1.08 V.
     - serious
     - The pair length is 0.3 um, a trade between its Vgs at 85 C (0.28 V) and its output resistance.
     - hd3 bench printing the smallest pair and tail Vds at every corner; make crossings: at ff, 85 C, 1.08 V the
       pair Vds falls to 0.091 V and HD3 at minimum gain is -45.4 dBc
   * - N7
     - The servo's loop gain rises 1.4 to 2.1 times and its replica pole falls 3 to 8 times at mid control, where
       the plan's loop row did not look.
     - minor
     - The loop bench runs the servo at vctrl 0.4, 0.5, 0.6, 0.7, 0.85 and 1.0 V and reports the smallest margin.
     - loop bench, pm_deg

Cases read from the revised plan
--------------------------------

Five more cases came from a reading of the plan and the specification, with no simulation. Each was run on the
circuit with the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Between the gain ends MD is partly on, in weak inversion, and carries much of the signal. Both hd3 rows
       look only at the ends. On the circuit at tt: -28.4 dBc at vctrl 0.3 V, -32.2 dBc at 0.45 V and -43.3 dBc at
       0.6 V, with MD carrying 18 to 48% of the degeneration current at the peak.
     - serious
     - The case held. A row of our own holds HD3 to -40 dBc at vctrl 0.3, 0.45, 0.6 and 0.8 V. A segmented MD
       that turns on one part after another is not built yet, so the row stands on the pending list.
     - hd3 bench, row hd3_mid_gain (pending)
   * - P2
     - An open-loop replica OTA for vcref amplifies its own mismatch, about 0.9 V per sigma, and pins vcref near
       a rail.
     - serious
     - Already handled in the design: the replica's output is tied to its mirror gate, so vcref is a diode
       voltage. In 30 mismatch samples at tt vc - vcref spreads with a sigma of 66 mV and the worst residual
       offset is 7.2 mV.
     - offset row, 30 samples, printing vc - vcref
   * - P3
     - The gain law is never run with mismatch, and the servo amplifier's offset adds to V_REF with no budget.
     - serious
     - The case held. V_REF is 39 mV (not 25 mV) with 40 um2 servo input devices, and rows of our own hold span,
       maximum gain and dB-linearity in each of 30 mismatch samples at tt. The law's origin moves so far between
       samples (MD on at vctrl 0.2 V in some, a dead zone up to 0.3 V in others) that 26 of 30 samples miss the
       dB-linearity row, worst 4.41 dB, so the rows stand on the pending list.
     - gain bench, rows gain_span_mismatch, gain_max_mismatch, db_linearity_mismatch
   * - P4
     - The conductance servo's stability was looked at only at vctrl 1.0 V, though its loop gain rises and its
       replica pole falls at mid control.
     - moderate
     - The loop bench runs the servo at vctrl 0.4, 0.5, 0.6, 0.7, 0.85 and 1.0 V. In the sign-off run the servo's
       smallest margin at tt is 77 degrees, at 0.4 V, and the smallest of all loops is 73 degrees (vcmo buffer,
       fast_hot).
     - loop bench, pm_deg
   * - P5
     - The 1 uA that the mixer may draw from vcmo pulls the servo's replica source down with it and bends the law.
     - moderate
     - Already handled in the design: the servo and the vcref replica take the internal vcmi, and the pin is a
       buffered copy. With 1 uA drawn, the span changes by 0.03 dB or less at every corner. The loaded rows still
       miss at slow_cold and fast_hot, for the same reason as the unloaded ones.
     - gain bench with and without 1 uA, rows gain_span_vcmo_load, gain_max_vcmo_load, db_linearity_vcmo_load
