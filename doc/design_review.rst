Design review
=============

The plan was reviewed before design by readers who had no part in it and got only the specification and the
plan. They worked concrete cases through it by hand, in equation-level Python and, from the second round on, with
single-device runs of the kit's models. The first round (R1 to R9) led to the conductance servo, the T/R tail bias,
the vcmo reference, the vcref replica and the thick-oxide integrating capacitor. The second round (N1 onward) looked
for faults in exactly those new parts, and a set of cases (P1 to P5) came from a reading of the revised plan with no
simulation. After the first cut, the plan's second revision (a gain servo on a replica stage) got a third round
(G1 to G6). Cases B1 to B4 were found while the second revision was built, in the block benches. No limit of the
specification was eased for any of them.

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

Third round: the gain servo
---------------------------

The first cut met every row at typical but moved with thresholds and temperature over corners and mismatch, and a
10 mV mixer offset saturated the offset loop. The plan was revised to a gain servo on a replica stage, linearised
degeneration segments and a larger offset range. One fresh reader got the specification and the revised plan,
worked cases with equation-level Python (EKV devices, one stage and the servo) and four single-device operating
points of sg13_lv_nmos, and stopped at five serious faults. The plan was fixed before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A replica that holds 300 mV of DC output difference at the top needs twice the signal path's current
       swing. Its pair Vds falls to 0.073 V at ff, 85 C, 1.08 V (ro 3.4 kohm), its measured gain there is 7% under
       the stages' small-signal gain, and with a stage ceiling of exactly 42 dB the servo rails.
     - serious
     - The replica's output difference at the top is 150 mV, the signal path's own peak, so its input difference
       is 32 to 69 mV. The replica is a whole vga_stage, so its offset term stays near 0.65 dB sigma at the top.
       The ceiling budget is 42.5 dB over the chain with vg at vdd - 0.1 V, on the stages and the replica.
     - gain bench printing the replica's smallest pair Vds, vdd - vg and the servo error at every corner; chain
       block bench printing the ceiling and the floor
   * - G2
     - With the law's bottom 1.3 dB above the floor, the first segment carries 6% of the degeneration conductance
       at g R of about 0.14, where its resistor cuts the third-order current only 1.7 times: -39.9 dBc at vctrl
       0.2 V and -35.3 dBc at 0.25 V and -20 C.
     - serious
     - Segment 0, about 0.08 of the RD conductance, is already saturated on its resistor (g R of 3 or more) at
       vctrl 0.2 V and carries the bottom's 1.3 dB. The next segment turns on above about 5 dB.
     - hd3 bench at vctrl 0.2 and 0.25 V at every corner (hd3_min_gain, hd3_mid_gain), printing each segment's
       share of the degeneration current at the peak
   * - G3
     - A larger auxiliary tail on stage 1 alone puts its output 32 mV under vcmo. Its pair Vds at the minimum-gain
       peak falls to 0.073 V at ff, 85 C, 1.08 V, and stage 2's sources sit 24 mV low, so its MDs get 30 mV more
       drive than the replica's: 0.76 to 0.83 dB of linearity error before mismatch.
     - serious
     - Every stage and the replica get the same larger auxiliary tail, with the auxiliary degeneration raised so
       that the loop's forward gain stays. The vcmi replica takes the same auxiliary share.
     - gain bench printing each stage's output and source common mode against the replica's; offset_mixer row
   * - G4
     - The servo cannot see stage 1's source when the mixer common mode is 30 mV off: about 0.33 dB a stage for
       each 10 mV, 1.46 dB of linearity error at tt and 1.64 dB at -20 C together with G3.
     - serious
     - With G3 fixed the crossing is expected to hold (0.80 to 0.86 dB at the equation level). The fallback is to
       refer each stage's MD gates to its own degeneration midpoint.
     - make crossings at vcmo +- 30 mV, with the figures in the design notes and the crossing row of the pending
       list
   * - G5
     - A differential-difference amplifier whose pairs each see the whole 300 mV (135 mV at the bottom) drives its
       weak-inversion pairs far outside their linear range of about +-70 mV. The small-signal gain falls by about
       66 dB, and a 1% tail mismatch moves the balance by volts.
     - serious
     - Cross-connected pairs: the replica's outp against the upper end of the reference string and its outn
       against the lower end, so each pair sees only the error. Both strings are centred on the mixer's common
       mode, which the replica's output common mode follows within millivolts.
     - loop bench (servo margin at vctrl 0.2 to 1.0 V); gain bench printing the servo error
   * - G6
     - The swing across the degeneration is 170 mVpp at 15 dB of chain gain and never under 63 mVpp, so a bare MD
       that turns on between 15 and 20 dB carries 14 to 28% of the degeneration current in weak inversion (about
       -34 dBc).
     - moderate
     - Segment b2, about 3 times the RD conductance in series with its resistor, keeps the bare MD off until about
       30 dB. The hd3 bench runs vctrl 0.45 to 0.8 V, and the segments were sized at slow_cold first.
     - hd3 bench, row hd3_mid_gain

Cases found while the second revision was built
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The law's variable x = (vctrl - 0.6 V) / V_X needs an absolute scale and centre, but the IP's only
       reference is the bench current, so both are a current times a resistor. With rppd (+-10%, small TC) the span
       moves by about 4 dB at the slow and fast corners. With rsil (+-14%, +3100 ppm/K) the sign-off corners pair
       wcs with -20 C and bcs with 85 C, and the product moves only -2.6% to +1.5%, but at ss, 85 C, rsil wcs it
       is 35% high and at ss, -20 C, rsil bcs 27% low.
     - serious
     - V_X and the centre come from one copy of the bench current and rsil, so their ratio holds and the sign-off
       corners are met. The crossings with rsil against temperature miss. A reference voltage made of resistor
       ratios (a bandgap from the kit's pnpMPA on the bench current) is the fix we see; the crossing stays on the
       pending list.
     - law block bench at every corner and crossing; make crossings
   * - B2
     - MD segments on one gate cannot turn on one after another. In weak inversion every segment's conductance
       scales with its W/L at any gate voltage, so the bare top device (W/L 96 a quarter) carried 9% of the
       degeneration current at the law's bottom and 24 to 41% between 4 and 16 dB of chain gain: -23 to -38 dBc at
       slow_cold with vg forced. Holding the bare device under 1% while segment 0 is saturated needs about 600
       times its squares in segment 0.
     - serious
     - An upward gate ladder in each stage: the bare device keeps vg, so the ceiling holds, and the segments sit
       one step (about 2.5 n UT, a T/R_rsil current through rsil) apart above it, so each is off by about 12 times
       until the one below it has turned on. The ladder's source and sink are equal, so no current flows into vg.
     - hd3_vg block bench at every corner; hd3 bench (hd3_min_gain, hd3_mid_gain) printing each segment's share
   * - B3
     - Input and output common mode are both vcmo, so the pair's Vds equals its Vgs. A pair with enough Vgs for
       0.10 V of Vds at the minimum-gain peak at ff, 85 C, 1.08 V reaches only about 42.7 dB with infinite
       degeneration, so the chain's ceiling at fast_hot (vg at vdd - 0.1 V) is about 40.6 dB, not 42.5 dB.
     - serious
     - The plan's fallback: the law runs 1 dB lower (R_B / R_A of 2.2 a stage). The pair Vds at the minimum-gain
       peak at fast_hot stays under the 0.10 V budget (0.06 to 0.07 V near the floor).
     - chain block bench (ceiling and floor at every corner); hd3 bench printing the smallest pair Vds
   * - B4
     - The offset range and the high-pass corner pull against each other. With the auxiliary degeneration raised
       to keep the forward gain, 11 uA of correction needs about 0.6 V of vc - vcref, and vcref, the OTA's own
       balance point vdd - Vsg, sat 1.09 V at fast_hot with vdd at 1.32 V, so one polarity of a 10 mV mixer offset
       was never cancelled (350 mV left at the output at tt).
     - serious
     - vcref is strapped to vcmi, the stages' output common mode, so the auxiliary pair swings either way from
       the middle of its range. The auxiliary degeneration is 16 kohm (13.5 uA at about 0.18 V) and the OTA runs at
       about 2.5 nA, a third of before, so the high-pass corner stays near 1.4 to 2.8 kHz.
     - offset_mixer row at every corner; ac_max (hp_corner and its stretch row)
   * - B5
     - The replica stage has no offset loop, and its output offset (split tails, loads, auxiliary pair) adds to the
       67 to 150 mV that the servo holds it at. In 30 samples at tt the worst span is 37.8 dB, the worst maximum
       36.8 dB and the worst dB-linearity error 3.59 dB; in one sample the servo rails low at vctrl 0.2 and 0.25 V.
     - serious (rows of our own)
     - Not fixed. A larger replica signal, or replica devices chosen for matching (strong-inversion tail units, a
       longer load), are the options; the rows stand on the pending list.
     - gain_mismatch bench, rows db_linearity_mismatch, gain_span_mismatch, gain_max_mismatch
   * - B6
     - With vcref strapped to vcmi, the noise of the T/R servo and the vcmi replica reaches every auxiliary pair at
       1 MHz, while vc is filtered by the integrator: 19 to 27 nV/rtHz input-referred against the 15 nV/rtHz
       stretch row.
     - moderate
     - Not fixed. An RC low-pass on vcref is the fix to try.
     - noise bench (stretch row); noise contributions run once outside CI

Fourth round: the third revision
--------------------------------

The second revision was built, drawn and signed off at the three corners, and then run outside them. Three
failures came from those runs, and a fresh reader of the revised plan (a V/R bias current, a symmetric offset OTA,
a filtered vcref, and tail units and common-mode references sized for matching) found cases H1 to H4. H1 to H3
belong to the matching work, which came after the others. The figures for the fixes are from ``signoff sim`` on the
extracted core with the schematic vga_ctrl, vga_dcoc and vga_bias, and the design notes name each run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The law's centre and V_X are the bias current times rsil (+3100 ppm/K). With a constant 10 uA the gain
       bench at tt gave a span of 34.97 dB and a maximum gain of 32.10 dB at 85 C, and 3.73 dB of dB-linearity
       error at -20 C. The sign-off corners pair rsil wcs with -20 C and bcs with 85 C, which hides it.
     - serious
     - ibias is a V/R current, a bandgap voltage across rsil on the same die, and every bench makes it so. The
       requirement and the sensitivity to a constant current are in the datasheet.
     - gain bench at tt with ``--at temp=-20,85``; make crossings (tt_cold, tt_hot and the process crossings)
   * - F2
     - -10 mV of mixer offset left 54.0 mV at the output at fast_hot, because the five-transistor OTA's output
       can't fall below its tail node, 0.14 V under vcref there.
     - serious (row of our own)
     - A symmetric OTA whose output swings to about 0.1 V from either rail, with an improved-Wilson NMOS
       mirror, since a simple mirror's diode sits in the linear region at nA currents.
     - offset_mixer (either sign, and the range of each sign) and ac_mixer (hp_corner_mixer) at every corner
   * - F3
     - The noise stretch row read 18.9 to 27.3 nV/rtHz, since vcref carried the T/R servo's and the vcmi
       replica's noise into every auxiliary pair (B6).
     - moderate
     - vcref comes from vcmi through 1.1 Mohm of rhigh and 4.7 pF of thick-oxide gate, with no current into vcmi.
     - noise bench (stretch row); noise contributions at tt in the design notes
   * - H1
     - Tail units of sixteen times the area at the same W/L (W 16 um, L 4 um) on the W 4 um, L 1 um vbn diode
       carry 26.7 uA at tt against the diode's 12.5 uA, since the threshold depends on length, and 160 uA a side
       puts pairs and tails out of saturation. The auxiliary unit (W 8 um, L 4 um) on its W 4 um, L 2 um diode
       carries 3.3 uA against 2.0 uA.
     - serious
     - A tail unit and the diode it copies have the same W, L and finger width: W 16 um, L 4 um, two fingers
       for vbn, W 8 um, L 4 um, two fingers for vbna. The ladder sink is four fingers of the vbn unit in series
       (an eighth of a unit), and every vbna copy in vga_bias is the new unit. The core bench's own diodes
       changed with them; with the old ones its gain at slow_cold was -57 dB.
     - bias block bench, each tail, the ladder sink and each copy against its diode at the three corners: 0.98
       to 1.05 for the stage tails, the ladder sink and the auxiliary tails; copies at higher drain voltages
       read more (the vcmi replica's units up to 1.13, the vcmo buffer's tail and sinks 1.04 to 1.24); core bench
   * - H2
     - A longer input pair at the same W/L has a threshold about 65 mV lower, so the pair's Vds at the minimum-gain
       peak falls to 0.05 V at ff, 85 C, 1.08 V.
     - serious
     - The pair stays at W 96 um, L 0.3 um. The replica pair's term stays (0.52 dB at vctrl 0.2 V, 1.20 dB at
       1.0 V in the group table) and the gain_max_mismatch and gain_span_mismatch rows stay pending with it.
     - hd3 benches printing the pair's Vds; the three mismatch rows in 30 samples
   * - H3
     - The vcmi replica's unit and the vcmo buffer's 2 um2 PMOS mirror, left unsized, put vcmo about 2.5 mV sigma
       from the stages' output common mode.
     - moderate
     - The replica's tail and auxiliary units are the new units. The buffer's pair (W 8 um, L 2 um) and mirror
       (W 4 um, L 2 um) have four times the first cut's area. At sixteen times (64 and 32 um2) the mirror's pole
       left the buffer loop 45 degrees of margin at tt, so the larger devices were not kept, and the zero resistor
       went from 10 to 20 kohm.
     - make mismatch-groups (vga_bias 1.11 dB at vctrl 0.6 V before, 0.30 dB after); loop bench (pm_cmb)
   * - H4
     - At slow_cold vcref is about 0.68 V, so an OTA output limit of 0.15 V under vdd caps vc at vcref + 0.25 V,
       not + 0.3 V. It still covers the 0.19 V that 10 mV of mixer offset needs.
     - minor
     - None needed; the plan says +0.25 V.
     - offset_mixer printing vc - vcref for either sign and the largest offset of each sign that is cancelled

Fifth round: the fourth revision
--------------------------------

The third revision was built, drawn and signed off, and held at the temperature ends and the crossings; only the
span and the maximum gain in the worst mismatch samples stayed open. The fourth revision of the plan goes past the
specification in steps: a trim of the replica's offsets, then an I/Q pair with a cross-coupled tuning loop, then a
fourth stage for 60 dB. A fresh reader of the plan, the circuits as built and the reference thesis's chapter on the
I/Q tuning loop worked the cases by hand, in equation-level Python, with single-device runs of the input pair and
with DC sweeps and transients of vga_servo alone. The trim is built in this revision; the I/Q pair and the 60 dB
mode are not, and their cases are covered by the revisions that build them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The servo reused unchanged as the calibration comparator took 1.64 ms for a 1 LSB step. Its balance with no
       ladder current in its output stage differs from its balance in operation by 0.08 to 0.41 mV at the
       replica's input.
     - serious
     - In calibration the servo's output stage is cut from vg and held at its operating current by a dummy of the
       four gate ladders, its Miller capacitor is open, and the output stage decides as a comparator after a reset
       (calrst) that diode-connects it at its trip point; calout is buffered from it. The first stage's mirror
       remembers a large previous input for tens of microseconds, so the reset lasts 60 us after a code change.
     - blocks/ctrl_decision (calibration_decision row at slow_cold); blocks/ctrl_trim (threshold against the
       operating balance, trim_block_residual row); servo_cal block bench
   * - J2
     - A product term of the two channels' offsets can't speed up the second channel once the first has settled.
     - serious
     - Each channel's own loop with a cross-coupled bandwidth boost instead of the multiplier.
     - the I/Q pair's acquisition bench, in the revision that builds it (not built yet)
   * - J3
     - 60 dB from four stages of 15.25 dB leaves stage 1's pair without Vds at the minimum-gain peak.
     - serious
     - The 60 dB mode gets its own revision; the extra 20 dB must come at the top.
     - the 60 dB mode's revision (not built)
   * - J4
     - A 60 dB span in every sample of 30 needs its mean 2.5 sigma over 60 dB.
     - serious
     - Budgeted in the 60 dB mode's revision.
     - the 60 dB mode's revision (not built)
   * - J5
     - A seven-step search in every sample and at every corner, with the I/Q and 60 dB configurations, takes CI
       to 100 to 120 minutes.
     - serious
     - The benches solve the search on a plane read at three code pairs a phase and confirm calout at the found
       codes and their neighbours, about ten operating points a search instead of 28 decisions. The cause of the
       operating points' cost was measured (design notes, Operating points).
     - the CI run's time and the per-bench times in the design notes
   * - J6
     - One more decibel of law at the bottom takes the pair's Vds at the minimum-gain peak to 0.082 V at ff, 85 C,
       1.08 V.
     - moderate
     - The law is not widened; the trim carries the span.
     - hd3 and hd3_mid at the crossings (make crossings)
   * - J7
     - A trim DAC developing its voltage in rppd from a V/R_rsil unit moves 15% between 27 and 85 C.
     - moderate
     - Both trims develop their voltage across rsil from a copy of the V/R reference. T1's LSB is 0.0962, 0.0970
       and 0.0983 mV at tt and -20, 27 and 85 C (trim block bench).
     - trim block bench at the temperature ends; trim_temperature in make crossings (search at 27 C, law at -20
       and 85 C), 8 samples at tt: the span moves by at most 0.10 dB against a search at each end (design
       notes, Trims at the temperature ends)
   * - J8
     - A fourth stage multiplies the offset loop's corner-times-start-up product by 4.6.
     - moderate
     - The boost of the I/Q revision.
     - the 60 dB mode's revision (not built)
   * - J9
     - Power with a fourth stage is 1.148 mW.
     - moderate
     - Recounted in the plan.
     - the 60 dB mode's revision (not built)
   * - J10
     - The shared servo of the I/Q pair carries seven ladders, 21.7 uA at tt and 25.5 uA at fast_hot.
     - minor
     - The servo's output switch is sized for 26 uA (17 mV of drop at mid-rail at slow_cold, servo_cal bench), and
       its calibration dummy copies four ladders, so the I/Q revision must add three.
     - the I/Q gain bench, in the revision that builds it (not built yet)
