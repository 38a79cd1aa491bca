Design notes
============

Each design failure met while the first cut was built, with its cause and the fix. Figures are from ngspice runs of
the schematic through ``signoff sim`` or from the block benches in ``benches/blocks``, at the corner named.
Attempts that were not kept (the control-law searches, the high-gain servo, the gate ladder and the forced-vg
sweeps) ran on scratch copies of the schematic; their decks are not part of the project.

Signal path
-----------

Pair length 0.18 um
  The output resistance of the pair was only 8 to 10 kohm at Vds = Vgs, and maximum gain fell to 37.8 dB at
  fast_hot. The pair moved to L = 0.3 um.

Pair length 0.5 um
  Vgs fell to 0.26 V at ff, 85 C, so the stage-1 pair Vds reached 0.10 V at the minimum-gain peak and HD3 was
  -40.0 dBc at fast_hot. L = 0.3 um gives 0.112 V and -46 dBc there. L = 0.25 um gave -49.5 dBc but only 38.5 dB of
  maximum gain at fast_hot, so 0.3 um is the compromise.

MD of 6 um a quarter
  With the servo allowed up to vdd - 0.15 V, the chain reached only 39.7 dB at tt. MD is now 12 um a quarter, and
  RD is 33.5 kohm a quarter for about -1 dB of minimum gain.

Short pair limits the top of the law
  In the whole chain at tt the servo stopped at vg = 0.79 V with a stage Gs of 1.56 mS (2Gs/gm of 1.8), and the
  pair's output resistance (8.8 kohm) held the stage at gm (RL || ro). Maximum gain was 35.0 dB against 38 dB. The
  top of the law had to reach a larger Gs (see Control law).

Mid-gain HD3
  At vctrl 0.3 V MD carries 18 to 24% of the degeneration current in weak inversion, where its current follows
  sinh of Vds over 2 UT. The whole chain gives -28.4 dBc at 300 mVpp and tt (-32.2 dBc at 0.45 V, -43.3 dBc at
  0.6 V), while both gain ends pass. A first attempt gave the four quarters of each stage gates 60 or 100 mV apart
  (vg forced from the bench, vc tied to vcref, tt), so that they turn on one after another. Between 1 and 5 dB of
  chain gain HD3 stayed at -27 to -30 dBc for every step, against -27 to -28 dBc with one gate, because the first
  quarter to turn on still works in weak inversion while its conductance is comparable to RD's. Segments of
  growing size, the smallest first, each in series with rsil, are the next step. The row hd3_mid_gain is pending.

Bias
----

vcmi replica on a bare tail unit
  The replica's tail sat at Vds 0.71 V instead of 0.31 V, channel-length modulation added 15% current and vcmi was
  70 mV low. A diode-connected pair finger at the stage's current density now sits between the replica load and
  the tail unit, and vcmi lands within 3 to 5 mV of the stage output common mode.

T/R servo with a PMOS injector
  The PMOS-input servo amplifier cannot drive its output above va + Vsg (about 0.46 V at fast_hot), so the servo
  lost control and the vbn unit ran at 26 uA. The injector is now an NMOS follower and the inputs are swapped.

vbota division
  Three stacked 1 um by 4 um devices gave 13 nA. With 8 um lengths the unit carries 6.4 nA at tt.

Offset loop
-----------

OTA polarity
  The device on the output side of the mirror had its gate on inp, so the loop latched with vc at 0.27 V. inp now
  drives the device on the diode side.

OTA gain
  A 0.5 um by 8 um input pair gave only 33 dB, because thin-oxide NMOS in weak inversion has a low Early voltage.
  A narrow, long pair (0.2 um by 30 um) gives about 40 dB and 2.3 mV of offset sigma.

Capacitor area
  The plan's 4,300 um2 assumed the full oxide capacitance, but the thick-oxide gate reaches only 68 to 93% of it
  at vcref. The capacitor is 4,800 um2, which keeps the slow_cold corner under 3 kHz at balance.

Control law
-----------

Current copy in triode
  The copy of I4 that closes the squarer's loop sat on vl with 65 mV across it, which broke I3 - I4 = I_in. It is
  now returned through mirrors as a sink from vss.

Copies of I_VI in triode at the top
  The source node s3 reached only 0.12 to 0.15 V and I_T saturated. vl and vlk were raised with narrower diodes.

Offset at the replica top
  The x8 copies into and out of the replica differed by 7% through their Vds at L = 2 um. L = 4 um copies and a
  buffer that supplies only the difference leave about 7 mV.

Replica source too low
  A follower 1/30 of a stage pair's width sat 20 mV low through the narrow-width threshold. The follower is one
  finger of the stage pair at the finger's current, 6 mV off.

Floor current
  A floor-current device gave 0.48 uA instead of 0.3 uA, so MD conducted at minimum gain. The floor now comes from
  the squarer's origin current.

Master ratio by length
  A 4u/8u master gave 47% more current than planned at tt. The ratio is set by width again, which moves about 20%
  over corners against the unit.

Two-stage servo
  A two-stage servo needs a Miller capacitor. The servo is a symmetric OTA whose only high-impedance node is vg, so
  the MD gates are its compensation.

Law too flat at the top (three recorded attempts)
  The first cut gave, in the whole chain at tt, a span of 36.3 dB, a maximum of 35.0 dB and 2.29 dB of
  dB-linearity error. A forced-vg sweep of the chain showed why: the chain approaches about 41 dB only as Gs grows
  without bound, because the pair's output resistance takes over, so the replica current must rise about 2.7 times
  per 50 mV in the last three steps while the Taylor cell and its knee stay near 1.2 times.

  Attempt 1 rebuilt the law at 1/16 scale with V_REF 42 mV, a unit-geometry master and three cells. The Taylor
  origin then sat at the bottom of the cell's range, where its moderate-inversion tail set the output: 3.6 dB of
  error at tt, 11.9 dB at slow_cold, and MD on at vctrl 0.2 V at fast_hot (span 25 dB).

  Attempt 2 kept the first cut and changed only the master to the unit geometry. The origin current followed the
  master but I_VI did not, so the span fell to about 30 dB at every corner.

  Attempt 3 added a top knee, a weak-inversion device with its gate on vctrl and its source on a wide follower from
  vcmo, and set the origin, knee and top-knee sizes by a search over the whole chain's gain bench at tt. V_REF was
  then halved to 39 mV with the replica copies, because the top of the law needs about 30 times the RD current and
  the first version of this attempt drew 0.97 mW. At tt it gives a span of 40.6 dB, a maximum of 39.4 dB and 1.15 dB
  of error. The top knee follows vcmo and the threshold of its device, so the corners and the mismatch samples
  miss (see the pending list). A law made of ratios of one resistor type and one reference, with the top knee
  referred to a replica of itself, is the next step.

MD partly on at minimum gain at fast_hot
  At fast_hot the shaped current at vctrl 0.2 V is 0.8 of the RD current (0.4 at slow_cold, 0.7 at tt), because
  the squarer's moderate-inversion tail grows with temperature. The servo amplifier has a gain of only about 30,
  so with 8 mV at its input it leaves vg at 0.61 V and MD carries 0.3 uA in the replica. MD's share of the stage
  degeneration current reaches 20 to 27% at the peaks, and HD3 at minimum gain is -33.8 dBc there. Lengthening
  the servo's output mirrors to 8 and 12 um raised its gain enough to rail vg at tt, but moved the mirror poles
  down and cut the servo's phase margin at vctrl 0.4 V and tt from 77 to 44 degrees. A 3 pF accumulation-mode MOS capacitor on
  vg brought the smallest servo margin back to 67 degrees, and fast_hot's span rose to 38.4 dB, but with vg railing cleanly the
  law's first step flattened and the error at tt grew from 1.15 to 2.30 dB, so neither change was kept. A pedestal
  current from the master with the squarer's origin pushed out of its tail, searched over all three corners at
  once, did not bring the worst corner under 4 dB of error in the time given to it.

Taylor terms made explicit (fourth attempt)
  The law was rebuilt in a scratch copy as the three Taylor terms: a pedestal from the master (0.7 to 0.8 of the
  RD current, sunk at b and sourced at a), a copy of I_VI, and the squarer less a zero-input copy of itself, with
  the master taken from a unit copy of the vbgen device and the high-gain servo with its vg capacitor. MD then stays
  0.5 V or more below threshold at vctrl 0.2 V at all three corners, and the span at fast_hot rose from 35.7 to
  40.7 dB. The shape did not hold: the best point searched over all three corners at once gave 2.0, 3.7 and
  4.6 dB of dB-linearity error at tt, slow_cold and fast_hot, because the squarer's first increment above its
  origin still grows with temperature, and a larger linear term that fills slow_cold's first steps overshoots at
  fast_hot. It would have traded a met typical-corner row for the fast_hot span, so it was not kept.

Replica source off the stage sources over corners
  The gain bench of the sign-off run prints each stage's source minus the replica source. It is within 2 to 11 mV
  at tt, 11 to 12 mV high at slow_cold and 2 to 11 mV low at fast_hot. Near threshold MD's conductance moves by
  about 30% for 10 mV, so this offset alone bends the law at both corners. The follower is one pair finger on a
  PMOS diode load, and its drain and current only approximate the stage's over temperature.

Equation-level law sweep
  scripts/law_sweep.py models the Taylor cell and its knee with ideal square laws, before any sizing. It prints
  1.110 dB of dB-linearity error with the knee (span 40.9 dB, maximum 41.5 dB) and 2.728 dB without it. It does
  not model the top knee that attempt 3 added.

Benches
-------

Vectors lost between analyses
  A vector made with ``let`` belongs to the plot of the analysis before it, so a value read after the next ``ac``
  is gone. The benches keep such values in ``set`` variables or write each analysis to its own table.

Variable names with a dot
  ngspice reads ``$val.txt`` as a variable named ``val.txt``. File names are built as ``name_{$val}.txt``.

Parameters in control blocks
  ``{vdd}`` is not expanded inside ``.control``. The power bench multiplies by ``v(vdd)`` instead.

Include of the OTA
  vga_dcoc used vga_ota without including its file, which only worked while another file had included it first.

Crossings
---------

The gain, hd3 and offset benches were run once at the crossings of the specification's ranges with
``make crossings`` (configuration crossings/vga_crossings.toml, schematic netlists, no mismatch). Rows are
judged in the sign-off run, not here. The figures below are the worst over each bench's points.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Span (dB)
     - Maximum (dB)
     - dB-linearity error (dB)
     - HD3 min / max / mid gain (dBc)
     - Smallest pair / tail Vds (V)
     - Offset (mV)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 38.2
     - 36.6
     - 7.47
     - -62.8 / -54.5 / -31.9
     - 0.181 / 0.225
     - 0.09
   * - ff, 85 C, 1.08 V
     - 38.7
     - 36.6
     - 6.93
     - -45.4 / -52.5 / -34.7
     - 0.091 / 0.273
     - 0.86
   * - ss, -20 C, 1.08 V, passives bcs
     - 38.4
     - 37.6
     - 7.02
     - -54.7 / -50.8 / -31.9
     - 0.281 / 0.281
     - 0.03
   * - ff, 85 C, 1.32 V, passives wcs
     - 38.9
     - 38.8
     - 5.55
     - -30.8 / -59.4 / -30.1
     - 0.119 / 0.439
     - 1.26
   * - tt, input common mode vcmo - 30 mV
     - 40.8
     - 39.6
     - 1.75
     - -61.7 / -55.6 / -32.0
     - 0.199 / 0.365
     - 0.17
   * - tt, input common mode vcmo + 30 mV
     - 40.4
     - 39.1
     - 2.14
     - -61.5 / -54.5 / -28.8
     - 0.197 / 0.364
     - 0.17

The control law is what fails at the crossings, as at the corners: its origin and top knee move with the
devices' thresholds and temperature, so span and linearity miss at all four process crossings. At ff, 85 C and
1.08 V the stage-1 pair Vds falls to 0.091 V at the minimum-gain peak, under the 0.12 V budget, yet HD3 there is
-45.4 dBc. At ff with passives wcs, MD conducts at minimum gain (as at fast_hot) and HD3 is -30.8 dBc. The input
common mode 30 mV either side of vcmo moves stage 1's source against the replica and adds 0.6 to 1.0 dB of
dB-linearity error at tt. The offset loop holds at every crossing.
