Design notes
============

Each design failure met while the VGA was built, with its cause and the fix. Figures are from ngspice runs of the
schematic through ``signoff sim``, either of the sign-off benches or of the block benches in ``benches/blocks``
(``signoff sim benches/blocks/blocks.toml BENCH``), at the corner named. The fifth revision (the replica trims)
comes first, then the fourth (the gain law under mismatch), the third (V/R bias current, symmetric offset OTA,
filtered vcref), the second (gain servo on a replica stage) and the first cut. In the third and fourth revisions'
notes the sign-off benches ran on
the extracted core with the schematic vga_ctrl, vga_dcoc and vga_bias, and the block benches on the schematic.

Fifth revision: replica trims
-----------------------------

Trim DAC unit
  The unit current of both trims (3.9 nA) comes from sixteen copies of the W 16 um, L 8 um reference diode in
  series on vbgen (0.625 uA) into a PMOS diode of 160 push-unit fingers. Eight W 4 um, L 2 um devices in series on
  vbgen, the stack that vga_servo's tails use, carried 0.56, 0.41 and 0.72 uA at tt, slow_cold and fast_hot
  instead of 1.25 uA (a scratch deck of the stack alone on the reference diode, through signoff sim on the
  schematic, outside the tree): only devices of the diode's own geometry keep their ratio at these densities. The
  servo's comments now give the measured tail current.

Pull units and DIBL
  The pull side of each DAC copies the push units through a diode stack. With a single cascode whose drain sat
  near the string, the pull units ran 3.5% above the push units at fast_hot through DIBL, and the difference
  entered the R_A string. A second cascode holds the pull units at the diode's drain voltage; the net current into
  rip and rin is then 0.4 to 1.6 nA over codes and corners, and into vcref 0.1 to 1.4 nA (trim block bench). With
  equal minimum steering switches their gate leakage made the 63 to 64 step 1.4% too large at fast_hot, so the
  switches scale with the bit's weight.

Calibration switches
  A W 4 um PMOS alone as the law's series switch dropped 383 mV at 5 uA with refn at 0.60 V at slow_cold. The
  switches are transmission gates (PMOS W 8 um, NMOS W 4 um): 3.6, 19.0 and 1.8 mV at 5 uA at tt, slow_cold and
  fast_hot (trim block bench).

T1 range
  Sign and six bits at an LSB of at most 0.1 mV give at most 63 LSB a side. With the LSB at 0.095 to 0.099 mV
  over the corners and temperature ends the range is 6.03 to 6.30 mV, not the 7 mV of the plan. The LSB was kept,
  and signoff/pending lists the range.

Trim common mode
  With every bit's current pushed in at the gate end of its resistor, both outputs of a DAC sat half its full
  current times R above the string ends: 3.1 mV for T1 and 14 mV for T2 at the middle codes. The replica's sources
  then sat 2.7 to 4.9 mV above the stages' (gain bench at tt, extracted core, before the fix), so the stages' MDs
  saw that much more gate drive than the replica's under the same vg, and the dB-linearity error at tt rose from
  0.18 dB (CI run of 6de0291) to 0.42 dB. The sign bit's 64 units now run the other way, pushed in at the string
  end and pulled out at
  the gate end of the other side's resistor, so that bits 0 to 5 and the sign bit cancel on average. The sources
  now sit 0.1 to 2.3 mV from the replica's and the dB-linearity error is 0.17 dB at tt (gain bench, same tree
  after the fix). The sign bit's step now differs from the rest by 0.08 LSB at tt (trim block
  bench).

Half an LSB in calibration
  A successive approximation stops on the last code at which calout is high, so it leaves the replica's output
  difference up to one LSB under calout's threshold. At tt the first ctrl_trim run found the output code 0.93 LSB
  under the threshold, which with the threshold 0.11 LSB from the servo's operating balance left 1.05 LSB against
  the 1 LSB row. Each DAC now has a half unit that sits on the pos side in operation and on the neg side in
  calibration, so calibration sees every code half an LSB lower than operation does (-0.502 LSB for both trims
  at tt, trim block bench), and the found code lies within half an LSB of the threshold in operation.

Trim residual over temperature
  ctrl_trim (vga_ctrl and vga_bias alone, schematic) leaves 0.54, 0.44 and 0.89 LSB against the 1 LSB row at tt,
  slow_cold and fast_hot, and 0.53 and 0.98 LSB at tt with ``--at temp=-20,85`` (the tree of the CI run named in
  the README, but for the notes). The hot cases are near the row because calout's threshold moves away from the
  servo's operating balance: 0.89 LSB at the top at fast_hot and 0.77 LSB at the bottom at 85 C, against 0.31 and
  0.12 LSB at tt. At the top the dummy copies the ladders' current at the bottom of the law, where their sources
  are saturated, while at the top of the law in operation vdd - vg is 0.36 V at tt (gain bench), under the
  ladder's four steps of 120 mV, so the ladders carry less and the
  output stage runs at another current in calibration than in operation there. The cause of the bottom's offset at
  85 C was not measured. Neither was changed in this revision.

  At the crossings of the specification's ranges (``signoff sim crossings/vga_crossings.toml ctrl_trim
  ctrl_decision`` on the tree of 6a77d14, schematic vga_ctrl and vga_bias) ctrl_trim misses the row at the two hot
  corners with the low supply: 3.59 LSB at ss_hot_low_rwcs and 4.77 LSB at ff_hot_low, both at the bottom null,
  where calout's threshold lies 3.35 and 4.78 LSB below the servo's operating balance. The other four crossings
  leave 0.31 to 0.54 LSB. So the bottom's threshold offset grows from 0.77 LSB at 85 C and 1.2 V to several LSB at
  85 C and 1.08 V, and the row stays open for those crossings in signoff/pending (row trim_crossings). Two scratch
  runs of that deck at ff_hot_low, each with one change to vga_servo, bound the cause without finding it: with the
  hold switches XHP and XHN at minimum width the bottom threshold reads -4.75 LSB (against -4.78), so the held
  node's switches play no part; with the output switches XON and XOP at minimum width it reads -10.76 LSB, but that
  change also moves the operating balance it is measured against, since those switches carry the ladders' current in
  operation. Neither change is kept. ctrl_decision decides in 0.84 to 2.37 us at five crossings; at ss_cold_low_pbcs
  its operating point failed every stepping method and the transient fallback (row op_fallback), so it gave no
  figure there.

Servo in calibration
  In calibration the servo's output stage node (drive) is cut from vg by a transmission gate, vg is held at a
  rail, and the output stage sinks the pull-up and a dummy of four ladder sources, so XM6 carries its operating
  current (11.30 uA of ladders against 11.37 uA of dummy at tt, servo_cal block bench). The calibration threshold
  then lies 0.011, 0.010 and 0.032 mV from the operating balance at the servo's input at tt, slow_cold and
  fast_hot (servo_cal, against 0.08 to 0.41 mV in the review's case J1). The output switch drops 17.4 mV at 26 uA
  with vg at mid-rail at slow_cold, where both halves are near threshold; the drop lies inside the loop.

Decision after a large step
  With vg held and the Miller capacitor open, a settled input of 0.1 mV decides in 0.64 us at slow_cold (servo_cal).
  After a decision at 10 mV of the other sign, a 2 us reset was not enough at any corner: the first stage's mirror
  (XNA and XNB, 10.2 pF of gate each, XNA at 1.63 uS) has a time constant of 12.5 us at slow_cold and remembers the
  previous input. A super-diode buffer on the mirror was tried and failed, since its loop has a second pole near
  60 kHz from XNA itself. A 60 us reset gives the right decision at the three corners, so the controller holds
  calrst for 60 us after every change of a code or of calhi, and the calibration_decision row is measured so.
  In vga_ctrl with the stages' ladders on vg (ctrl_decision, slow_cold, schematic), after a decision ten LSB of the
  output trim away and the 60 us reset, calout rises 1.84 us after the reset ends for half an LSB below the
  threshold (-0.499 LSB) and stays low for half an LSB above it (+0.501 LSB).

Operating points
  Every operating point of the whole VGA starts from 0 V, and the direct Newton iteration goes to NaN within its
  100 iterations: the kit's PSP103 and r3_cmc models have no limiting of the voltage steps (a single PMOS diode fed
  10 uA from 0 V does the same, and converges with 1 uA or a nodeset). Dynamic gmin stepping then does the work,
  1616 iterations and 9.3 s an operating point at tt with the extracted core, 81% of it in device evaluation
  (ngspice's own counters on a copy of a gain_mismatch run). ngspice clears the previous solution at every op, ac or
  dc command, so an alter between them is not what costs. Nodesets of the 54 nodes outside the core brought one
  operating point to 27 iterations and 1.7 s, but values from one vctrl failed 0.15 V away and values from tt failed
  at slow_cold. Within one DC sweep each point starts from the last, 30 ms a point over vctrl; a sweep of the trim
  code in calibration, tried as the search, went through dynamic gmin stepping again and again (18 times in
  the first ten minutes of the ctrl_trim deck at tt, within its first sweep of 128 codes), so the benches search by
  operating points on a plane instead
  (about ten a search, each a cold operating point). KLU made a whole gain_mismatch run 15% faster but breaks
  .noise, and KLU with a larger gmin
  factor gave a wrong operating point at slow_cold (1.9 dB instead of 40.6 dB, through the silent transient
  fallback). rshunt stays: without it one operating point took 4635 iterations and 91 s and landed elsewhere.

A failed operating point in a mismatch sample
  In both sign-off runs of this revision sample 1 of gain_mismatch failed dynamic gmin stepping, true gmin stepping
  and source stepping at vctrl 0.35 V, in operation. With ngspice's default transient fallback (10 us) the point
  came out at 0.53 dB instead of about 7 dB, with vc at 7 mV against a vcref of 0.95 V and 388 mV of output offset,
  which made that sample's dB-linearity error 5.9 dB. With the fallback at 10 ms in 1 us steps it stopped with
  'timestep too small' at the node ibias, which voids the run. Bare ngspice runs of that sample's deck at that point
  (its run.sp with the codes it found) gave the cause: a larger gmin (1e-11) failed the same way, KLU converged (vc
  0.781 V against a vcref of 0.777 V, -2.6 mV of output offset) but moved the failure into one of the sample's
  calibration points in the whole bench, and the default solver converged without any stepping failure with a
  nodeset of vc and vcref alone, at the values KLU found. Both nodes carry nA (the OTA's output into 19 pF, and 1.1
  Mohm from vcmi), so gmin stepping pulls them far from their solution, and gain_mismatch set both near the stages'
  output common mode (vdd - 0.42 V).

  The sign-off run of 83befaf, with that nodeset, failed in two other samples, 11 among them. A bare run of sample
  11's deck (the codes it found, 45 and 63) failed at vctrl 0.85 V with the nodeset and converged without it, as
  in the run of ae6149c. A start of every node at mid-rail (``.nodeset all``) mended samples 1 and 11 in bare runs
  (7.19 and 32.08 dB), but in a signoff sim of the 30 samples sample 9 then failed at the middle codes at vctrl
  0.6 V. Which point fails moves with any change of the iteration's start or path: these are not marginal
  points of the circuit, since each converges to the same gain (to 1e-5 dB) by another path.

  Two findings of bare runs at the three points. The transient fallback alone (``optran 0 0 0 1u 10m 1m``, the
  supplies ramped over 1 ms) fails at all three with 'timestep too small' after about 35450 iterations, with NaN in
  the node voltages and ngspice naming ibias, where the bench's ideal 10 uA source meets vga_bias's PSP103 diode; so
  the fallback cannot rescue a failed point in these benches, and the step that first gives NaN was not traced. And
  ngspice's node damping (``.option nodedamping``: a Newton step of more than 10 V on any node is scaled down, at
  most tenfold) converged at all three points, as did clamp diodes from ibias to both rails; the gains were those of
  the other paths. gain_mismatch and trim_temperature, the benches that run mismatch samples, now set nodedamping
  and no nodeset; the other benches keep ngspice's defaults, since they converged at every corner of the sign-off
  runs (the loop bench at slow_cold falls back to the transient twice, and there the 10 ms fallback finishes). With
  nodedamping, a signoff sim of gain_mismatch's 30 samples on the tree of 6a77d14 (tt, extracted core) converged at
  every point: span 40.02 dB at worst (sample 1), maximum gain 39.30 dB at worst (sample 13), dB-linearity error
  0.48 dB at worst (sample 8), code margin 32 LSB at least; samples 9 and 11 gave 17 sweep points each. That is a
  check of these 30 samples, not a proof for another circuit or seed, so the pending row op_fallback stays open.

Mismatch rows after the trims
  Over the 30 samples of the sign-off run of 6a77d14 (extracted core) the trimmed law has a span of 41.42 dB on
  average with a sigma of 0.72 dB and 40.02 dB at worst (sample 1), a maximum gain of 40.06 dB with a sigma of 0.43
  dB and 39.30 dB at worst (sample 13), found codes of 35 to 95 (T1) and 49 to 85 (T2), at least 32 codes from
  either end, and 0.48 dB of dB-linearity error at worst, against a span sigma of 0.92 dB and a worst span and
  maximum gain of 39.67 and 37.75 dB in the CI run of beee8af before the trims. Sample 1, whose operating point
  failed in the run of ae6149c, holds the span by 0.02 dB. gain_span_mismatch and gain_max_mismatch are off the
  pending list with their out_of_reach keys. The group table of ``make mismatch-groups`` was not run again after the
  trims.

  In the same run the offset row's worst sample (sample 10, at the middle codes) reads 9.51 mV against 6.51 mV in
  the CI run of 6de0291 before the trims, inside the 20 mV limit; the cause of the rise was not measured.

Sign-off run time
  The sign-off run of 6a77d14 (a fresh clone, 8 cores, nothing else running beside it) took 76 minutes: 64.5
  minutes and 475 core-minutes of vga's spec, 10.5 minutes of its faults, and under a minute for vga_core. The
  figures are the time from each run folder's first file to its last, summed over its corners or samples.
  gain_mismatch's samples run about 30 cold operating points each, 8 minutes a sample on average, and the loop and
  hd3_mid benches run long beside them. signoff/pending gives the cause (row ci_time).

  .. list-table:: Bench times in the sign-off run of 6a77d14, from its run folders' file times
     :header-rows: 1

     * - Bench
       - Runs
       - Core-minutes
       - Longest run, minutes
     * - gain_mismatch
       - 30
       - 239.2
       - 9.5
     * - hd3_mid
       - 3
       - 48.1
       - 16.5
     * - loop
       - 3
       - 40.7
       - 21.4
     * - gain
       - 3
       - 37.8
       - 14.8
     * - tran
       - 3
       - 33.5
       - 11.6
     * - hd3
       - 3
       - 18.9
       - 6.8
     * - model
       - 3
       - 17.0
       - 6.5
     * - ctrl_trim
       - 3
       - 10.3
       - 4.2
     * - ctrl_decision
       - 1
       - 8.4
       - 8.4
     * - offset
       - 30
       - 8.0
       - 0.3
     * - startup
       - 3
       - 4.4
       - 1.7
     * - offset_mixer
       - 3
       - 2.3
       - 1.2
     * - ac_mixer
       - 3
       - 2.2
       - 0.8
     * - ac_max
       - 3
       - 1.9
       - 0.8
     * - noise
       - 3
       - 1.7
       - 0.6
     * - power
       - 1
       - 0.4
       - 0.4

Trims at the temperature ends
  On the tree of 6a77d14 (extracted core, schematic vga_ctrl, vga_dcoc and vga_bias), the benches that search ran at
  tt with -20 and 85 C (``signoff sim crossings/vga_crossings.toml gain tran ctrl_decision --corner
  tt_cold,tt_hot``): span 41.62 and 41.31 dB, maximum gain 40.30 and 39.66 dB, dB-linearity error 0.23 and 0.21 dB,
  the gain at vctrl 1.0 V in a transient with a 1 MHz tone 40.62 and 38.59 dB, and a decision in 0.89 and 1.62 us,
  all within their rows. trim_temperature (case J7 of the design review: the search at 27 C, the law measured at -20
  and 85 C with those codes and against a search at each temperature) ran 8 mismatch samples at tt, and every
  operating point converged with node damping. With the codes of 27 C the span is 40.01 to 42.60 dB and the maximum
  gain 39.26 to 41.03 dB over both ends, and a search at the temperature itself moves the span by at most 0.10 dB
  and the maximum gain by at most 0.12 dB; sample 1's span at 85 C, 40.01 dB, is the least. So trims found once at
  27 C hold over the temperature range in these samples. The other 22 samples were not run at the temperature ends.

Calibration operating points
  With the search in the model's reference deck (the whole VGA with the extracted core, at tt), two of its eight
  operating points in calibration failed dynamic gmin stepping, true gmin stepping and source stepping, and the
  transient fallback stopped with 'timestep too small' at the node ibias; the same operating points converged in
  the gain bench's run of the same tree. Reaching each calibration point from an operating point in operation by a
  DC sweep of cal in 24 steps converged, but the sweep went back to dynamic gmin stepping about three times where
  the logic switched, about 35 s a point against 9 s (ctrl_trim at tt), so it was not kept. The reference deck
  runs at the middle codes instead: at a corner the search lands within a code of them (ctrl_trim), and the
  model's law comes from its law deck (vga_ctrl and vga_bias alone), which searches.

Fourth revision: gain law under mismatch
----------------------------------------

Mismatch by group
  ``make mismatch-groups`` runs the chain's gain at vctrl 0.2, 0.6 and 1.0 V in 10 samples at tt on the schematic,
  with mismatch on in one group of devices at a time (scripts/mismatch_groups.py writes a copy of the circuits with
  ``mm_ok=0`` on every kit device outside the group, and a renamed copy of the replica stage). A device with
  ``mm_ok=0`` takes no draw, so the other devices' draws shift between groups, and only the sigmas compare. The
  table gives the sigma of the chain's gain in dB before this revision (the circuits of f533e2f) and after it (the
  law's units as before, see Law settling with larger units).

  .. list-table:: Sigma of the chain's gain in dB, 10 samples at tt, schematic (make mismatch-groups)
     :header-rows: 1

     * - Mismatch only in
       - Before, 0.2 / 0.6 / 1.0 V
       - After, 0.2 / 0.6 / 1.0 V
     * - every device
       - 1.23 / 1.06 / 1.12
       - 0.89 / 0.77 / 0.90
     * - the replica's split tails
       - 1.08 / 0.68 / 0.10
       - 0.35 / 0.18 / 0.03
     * - the replica's pair
       - 0.53 / 0.82 / 1.20
       - 0.52 / 0.81 / 1.20
     * - vga_bias
       - 0.17 / 1.11 / 0.27
       - 0.05 / 0.30 / 0.12
     * - vga_law, the strings, vga_servo
       - 0.44 / 0.28 / 0.30
       - 0.44 / 0.28 / 0.30
     * - the replica's auxiliary pair and tails
       - 0.30 / 0.19 / 0.10
       - 0.21 / 0.14 / 0.08
     * - the replica's gate ladder
       - 0.14 / 0.07 / 0.00
       - 0.09 / 0.02 / 0.00
     * - the three signal stages
       - 0.10 / 0.16 / 0.06
       - 0.06 / 0.07 / 0.02

  The replica's auxiliary group fell from 0.30 to 0.21 dB at vctrl 0.2 V with its tail units at four times the
  area, against a 0.15 dB target; its pair and degeneration resistor are unchanged, and the group was not split
  further. The replica's pair now carries most of the spread at the top and at mid gain. Its offset (about 1.1 mV
  sigma) stands against 32 mV of replica input at the top, and the pair's area is fixed by its Vgs (case H2 of the
  design review), so only a chopped or trimmed replica removes it.

Tail units
  A unit copy against its diode at 12.5 uA and Vds 0.3 V spreads 3.85% (sigma, 30 samples at tt) with the W 4 um, L
  1 um unit and 0.84% with W 16 um, L 4 um in two fingers, which has the same gm/ID (12.5 against 12.3) and Vdsat
  (0.16 V at tt, 0.14 V at slow_cold, 0.19 V at fast_hot) and so the same tail Vds budget. These figures come from
  a deck of bare units with ideal diode currents through signoff sim on the schematic, outside the tree. Every
  tail, the vbn diode and the vcmi replica's tail use the new unit, and the auxiliary tails and every vbna copy use
  W 8 um, L 4 um in two fingers. A device of another length on these diodes carries another current. The old ladder
  sink (W 1 um, L 2 um on the W 4 um, L 1 um diode) carried 1.86 uA instead of an eighth of the unit, 1.56 uA. The
  new sink is four fingers of the tail unit in series and carries 1.56 uA. The vga_bias block bench prints each
  tail, the ladder sink and each copy against its diode: 0.98 to 1.03 for the stage tails and the ladder sink and
  0.99 to 1.05 for the auxiliary tails over the three corners. The vcmi replica's tail sits at the stage source
  voltage, not at the bench's 0.3 V, and reads 0.99 to 1.08. A unit on vbn carries 11.59 uA at tt against 11.44 uA
  before (bias block bench in this tree and in f533e2f).

  The replica's split tails fell from 1.08 to 0.35 dB at vctrl 0.2 V (0.33 dB in 30 samples), against the
  0.27 dB that a fourfold smaller unit sigma gives by scaling. The next step would be stronger inversion, and the
  tails' Vds of 0.26 V at slow_cold (hd3 bench, 0.12 V budget at the signal peak over a Vdsat of 0.14 V) leaves no
  room for it. The core bench made its own vbn and vbna diodes from the old units, and with the new tails its gain
  at slow_cold was -57 dB. Its diodes are now the new units.

vcmo buffer
  The vcmi replica's tail and auxiliary units are the new units. The vcmo buffer's pair and PMOS mirror were first
  made sixteen times larger (W 16 um, L 4 um and W 8 um, L 4 um, output device W 32 um, L 4 um), and the buffer
  loop's phase margin fell from 62.2, 64.1 and 60.8 degrees at tt, slow_cold and fast_hot to 45.0 degrees at tt
  (loop bench at the cmb probe, schematic core). Taking the mirror and output device alone back to W 4 um, L 2 um
  and W 16 um, L 2 um gave 59.0 degrees at tt, and a Miller capacitor of twice the area instead gave 51.1 degrees,
  so the mirror's gate capacitance cost most of the margin. With the pair at W 8 um, L 2 um and the mirror at W 4
  um, L 2 um (four times the first cut's area) and the zero resistor at 20 kohm, the margin is 69.8, 73.0 and 66.2
  degrees at tt, slow_cold and fast_hot (loop bench, extracted core, CI run of 6de0291). The vga_bias group reads
  0.30 dB at vctrl 0.6 V (1.11 dB before), inside the 0.35 dB target.

Law devices
  Finer groups inside vga_law (10 samples at tt, before this revision) put its spread in the NMOS reference and
  copy units of the sums and sinks: 0.36, 0.28 and 0.23 dB at vctrl 0.2, 0.6 and 1.0 V, against 0.15 to 0.19 dB
  for the V-I converter and master, 0.20 dB at 0.2 V for the squarers, 0.14 dB for the PMOS feeds of the
  references, and 0.08 dB or less for the output mirrors and the R copies. All 58 of those NMOS units were made
  W 4 um, L 80 um (the same W/L, four times the area), which gave 0.18, 0.14 and 0.12 dB for them and 0.33, 0.23
  and 0.23 dB for the whole law group.

Law settling with larger units
  With those units the CI run of commit f73c39f missed function_corners at fast_hot: the transient gain 20 us
  after the step to vctrl 1.0 V was 36.9 dB against the AC gain's 39.7 dB, and 13.0 dB after the step to 0.6 V.
  The tran bench at fast_hot on the schematic gave 36.8 dB with the larger units and 38.6 dB with the W 2 um,
  L 40 um units, all else equal: the units run at about 0.25 uA on diodes of six to ten units, and their gate
  capacitance sets how fast the law's copies follow vctrl. The units are back at W 2 um, L 40 um. More area at
  the same settling would need a higher current in the law, or stronger inversion within its headroom at ss,
  -20 C, 1.08 V; neither was tried.

Ladder step and mid-gain HD3
  The third attempt on hd3_mid_gain widens the gate ladder's step, so that segment a turns on later against
  segment 0. With the new sink's current the step was tried at four lengths of rsil (hd3_vg block bench,
  schematic, slow_cold), with HD3 at 300 mVpp and 4 dB of chain gain:

  .. list-table:: HD3 at 4 dB of chain gain against the ladder step, slow_cold (hd3_vg block bench)
     :header-rows: 1

     * - rsil a step
       - Step at slow_cold
       - HD3 at 4 dB
       - Floor at fast_hot
     * - 1900 um (26.6 kohm)
       - 57 mV
       - -35.6 dBc
       -
     * - 2300 um
       - 69 mV (the old step)
       - -38.0 dBc
       -
     * - 2700 um
       - 81 mV
       - -40.2 dBc
       - -4.03 dB
     * - 3100 um
       - 93 mV
       - -42.3 dBc
       - -3.30 dB

  The ladder is now 3120 um a step (43.7 kohm, 12 segments of 260 um in the layout). With the extracted core the
  mid-gain HD3 is -44.6, -42.4 and -50.2 dBc at tt, slow_cold and fast_hot in the CI run of 6de0291, against -41.7,
  -39.1 and -45.9 dBc in the CI run of 07c6967. The cost is at the bottom of the law at tt, which now lies 1.9 dB
  over the floor, near the range in which segment a conducts in weak inversion (see Law bottom against the floor):
  HD3 at vctrl 0.2 V is -43.2 dBc at tt (-51.2 dBc in the CI run of 07c6967), and -53.7 and -51.8 dBc at slow_cold
  and fast_hot (CI run of 6de0291).

Mismatch rows
  In the CI run of 6de0291 (30 samples at tt, extracted core) the worst dB-linearity error is 0.94 dB, so
  db_linearity_mismatch is met (3.48 dB in the CI run of 07c6967). The worst span is 39.67 dB (3 of 30 under
  40 dB, 38.09 dB before) and the worst maximum gain 37.75 dB (2 of 30 under 38 dB, 37.05 dB before). Both stay
  pending as out of reach: the replica's pair gives 1.20 dB of the chain's sigma at the top, and only a chopped or
  trimmed replica removes it. The records of the three attempts are in doc/attempts.

Temperature ends
  At tt with ``--at temp=-20,85`` (signoff sim on the tree of e574810, extracted core) the loops' smallest margin
  is 63.2 and 64.1 degrees at -20 and 85 C (vcmo buffer 73.2 and 65.9), start-up takes 3.10 to 3.48 ms, and the
  transient gain at vctrl 1.0 V is 40.7 and 38.6 dB and the transient span 41.9 and 40.1 dB, 0.6 and 0.1 dB inside
  the function rows at 85 C. Gain, HD3 and the offset benches at the temperature ends are in the crossings table
  below.

Servo operating point and power
  With this revision's circuits the loop bench at slow_cold reaches every operating point without the transient
  fallback, and the servo's margin at vctrl 0.7 V reads 71.4 degrees (CI run of 6de0291), so the open point of the
  third revision is closed. The power bench gives 0.934 mW at tt, inside the revised plan's
  supply table (779 uA, 0.935 mW) and the 0.95 mW row (0.9345 mW before this revision).

Third revision: bias current and offset loop
--------------------------------------------

V/R bias current
  The law's centre and V_X are the bias current times rsil, so with a constant 10 uA they follow rsil's
  +3100 ppm/K. At tt the gain bench gave a span of 34.97 dB and a maximum gain of 32.10 dB at 85 C, and 3.73 dB of
  dB-linearity error at -20 C (c2f1ce9, ``--at temp=-20,85``). The sign-off corners hid it, because they pair rsil
  wcs with -20 C and bcs with 85 C. The chip's reference generator puts its bandgap voltage across rsil on the same
  die, and every bench now makes ibias that way (vga_iref in benches/fixture.spice, 1.2 V across an rsil of
  w 1 um, l 17,490 um, copied into ibias by a current-controlled source). It gives 10.00, 10.26 and 9.84 uA at tt,
  slow_cold and fast_hot, 11.69 and 8.47 uA at tt, -20 C and 85 C, and 7.43 to 13.60 uA at the process crossings.
  With it the gain bench at tt gives a span of 41.55 and 41.28 dB, a maximum gain of 40.36 and 39.74 dB and
  0.29 and 0.18 dB of dB-linearity error at -20 and 85 C (signoff sim at commit fe44d09).

Symmetric OTA
  The five-transistor OTA's output could not fall below its tail node, 0.14 V under vcref at fast_hot, so -10 mV
  of mixer offset left 54 mV at the output there. vga_ota is now a symmetric OTA: the NMOS pair, a PMOS mirror
  from each drain and an NMOS mirror to the output. The first cut's NMOS mirror (W 0.5 um, L 8 um) sat at a Vgs of
  22 mV at fast_hot, in the linear region, so its copy carried 2.7 times its current and the follower offset was
  -47 mV (dcoc block bench). At W/L 1/150 (W 0.4 um, L 60 um) the copy still carried 15% more at tt and 24% more at
  fast_hot. A single-device run shows why: in weak inversion this NMOS has an Early voltage near 3.7 V even at
  L 60 um (0.64 to 0.76 nA from Vds 0.15 to 1.0 V at tt, Vgs 0.124 V), and the diode sits at its Vgs while the
  copy sits at vc. The mirror is now an improved Wilson, in which XN4 holds the input device at the diode's Vds.
  The follower offset at vcmo is -0.20, -0.12 and -2.03 mV at tt, slow_cold and fast_hot (dcoc block bench), and
  the output holds its current from the bottom of the block bench's sweep (0 V) at tt and slow_cold and from
  0.13 V at fast_hot up to 0.10 to 0.12 V under vdd.

OTA bias and start-up
  With the symmetric OTA the start-up bench settled in 5.05, 5.50 and 2.36 ms at tt, slow_cold and fast_hot,
  against 3.68, 4.04 and 1.59 ms with the old OTA. vc at tt in both (start-up deck with vc and vcref saved, run in
  this tree and in c2f1ce9) shows the cause. The old OTA's output was pulled up with its tail node to 0.33 V within
  50 us of power-up and slewed only the last 0.43 V, while the symmetric OTA starts vc at 0 V and slews all 0.77 V
  at 0.24 V/ms. Its tail current also moved 0.97, 1.36 and 4.05 nA over slow_cold, tt and fast_hot, because the
  vbota diode units (W 1 um, L 8 um) sat at 17 mV at fast_hot and 82 mV at tt, in or near the linear region, so
  the saturated tail unit carried up to 3.3 times a diode unit. Start-up under 5 ms needs about 1.2, 1.5 and
  2.1 nA at slow_cold, tt and fast_hot (the settling times scaled by the tail current), and a high-pass corner
  under 3 kHz at most about 2.3 nA at slow_cold. The vbota units are now W 0.2 um, L 30 um (vbota 0.22, 0.14 and
  0.05 V) and the tail is two units against the diode's three. The tail carries 1.68, 2.17 and 3.62 nA, start-up
  takes 3.37, 3.35 and 2.80 ms, and the high-pass corner is 2.18, 1.97 and 2.06 kHz at slow_cold, tt and
  fast_hot (3.11 and 3.49 ms, 2.57 and 1.48 kHz at tt, -20 C and 85 C). The offset loop's phase margin is 90
  degrees at the three corners (loop bench).

Operating points with mixer offset
  At slow_cold an operating point with +10 mV of mixer offset failed gmin and source stepping, and ngspice's
  transient fallback left vc at 3 mV, 0.68 V under vcref, with 306 mV at the output: a 10 us transient cannot move
  the integrator. The offset_mixer bench now sweeps each sign out from zero (0 to 30 mV in 5 mV steps), so each
  point starts from the settled loop of the one before, and prints the residual and vc - vcref at 10 mV of either
  sign and the largest offset of each sign that leaves at most 20 mV. The ac_mixer bench (-10 mV) failed the same
  way at slow_cold. It now starts its operating point from a nodeset on vc 0.545 V under vdd and writes no
  response unless that point agrees with a sweep out from zero within 2 mV of vc.

.. list-table:: Mixer offset at maximum gain (signoff sim at commit fe44d09)
   :header-rows: 1

   * - Corner
     - Residual at +10 / -10 mV
     - vc - vcref at +10 / -10 mV
     - Cancelled range
     - High-pass corner at -10 mV
   * - tt
     - 1.60 / 0.71 mV
     - +144 / -146 mV
     - -20 to +20 mV
     - 2.21 kHz
   * - slow_cold
     - 1.06 / 0.51 mV
     - +142 / -144 mV
     - -20 to +20 mV
     - 3.71 kHz
   * - fast_hot
     - 4.97 / 2.66 mV
     - +155 / -158 mV
     - -20 to +20 mV
     - 2.10 kHz
   * - tt, -20 C / 85 C
     - 1.32 / 0.60, 2.53 / 1.22 mV
     - +145 / -147, +150 / -154 mV
     - -20 to +20 mV
     - 2.82 / 1.67 kHz

Servo operating point at slow_cold
  Since the OTA's bias changed, the loop bench at slow_cold reaches the servo's operating point at vctrl 0.7 V
  only through ngspice's transient fallback (the point's op and one of its AC analyses), which signoff notes in
  its report. The servo's margin there reads 72.9 degrees. With ``optran 1 1 1 10u 3m 0``, so that the fallback
  runs long enough for the offset loop to settle, it reads 73.2 degrees, and with the earlier vbota units, where
  the point converged, 72.4 degrees. The stability row's smallest margin at slow_cold is 65.3 degrees at 0.35 V.
  A nodeset on vc near vcref gave more fallbacks, and itl1=500 the same two (signoff sim, slow_cold). The point
  converges with the fourth revision's circuits.

Offset budget
  The loop holds the output at minus the OTA's input offset, so the OTA's offset reaches the output whole. Its
  systematic part is -0.20, -0.12 and -2.03 mV at tt, slow_cold and fast_hot (follower at vcmo, dcoc block bench),
  the last from the Wilson's input device at 0.08 V of Vds, about 2.6 UT at 85 C. Its random part is 3.57 mV sigma
  in 30 samples at tt (-5.5 to +6.8 mV), against about 3.2 mV from the device areas: 2.3 mV from the pair,
  1.4 mV from each PMOS mirror and 1.2 mV from the Wilson's input devices. The offset bench's worst sample is
  9.68 mV against the 20 mV row (30 samples at tt), and 6.0 mV with the five-transistor OTA, in other draws.

vcref low-pass
  vcref comes from vcmi through 1.1 Mohm of rhigh with 4.7 pF of thick-oxide gate, and nothing else loads vcmi.
  The noise bench gives 5.95, 5.55 and 6.20 nV/rtHz at tt, slow_cold and fast_hot, so the stretch row is met. The
  contributions at tt, 1 MHz (the noise deck with a summary point, schematic, run once outside CI, 5.95 nV/rtHz) are
  stage 1 with 94% of the output noise power (its input pair 60%, its loads 9%, the four top MDs 14%, RA 3%),
  stage 2 with 4% and vga_bias with about 1.5%, of which the T/R servo and the vcref resistor give about 1%.

Second revision: control law
----------------------------

Absolute scale of the law
  x = (vctrl - 0.6 V) / V_X needs an absolute centre and scale, and the only reference is the bench current. Both
  are now the bench current times rsil, so their ratio holds. rsil moves -2.6% at slow_cold and +1.5% at fast_hot
  against tt, because its wcs corner is paired with -20 C and its bcs corner with 85 C; rppd would have moved 10%.
  At the crossings that pair rsil against temperature the product moves -26% to +35% and the law misses (case B1 of
  the design review).

Equation-level law
  scripts/law_sweep.py (``make law``) sweeps the N / D law through three stages with the built ratio. With the
  square terms it prints a span of 41.0 dB and 0.20 dB of dB-linearity error; without them (N / D = (1 + x) / (1 - x))
  0.44 dB. With V_X and the centre scaled together by -2.6% and +1.5% (the sign-off corners' rsil) the span is 42.0
  and 40.4 dB; with +35% and -26.5% (two crossings) it is 30.5 and 52.6 dB.

Reference copy
  A master of five vbgen units in series moved -5.9% at slow_cold and +5.2% at fast_hot against the bench current
  (body effect in the stack, and drain voltages other than the diode's), which put the law block's span at 41.5,
  40.2 and 36.2 dB at slow_cold, tt and fast_hot. The master is now a 1:1 copy of the reference diode with its drain
  held at the diode's own Vds by a self-biased cascode, divided by matched PMOS units.

Reference mismatch
  With the 8 um2 reference diode, the copy's mismatch gave a sigma of 2.5% on the law's scale and 2.4 dB on the span
  in 30 samples of the law block at tt. The reference diode in vga_bias and the law's master are now W 16 um,
  L 8 um (W/L as before), which brought the span sigma to 0.53 dB.

Zero-current state of the self-biased cascode
  The master's cascode bias depends on the master's own current, and the block could rest with no current. A
  start-up device injects a quarter unit until the master runs and is then cut off.

V-I loop margin
  The first estimate of the V-I converter's margin came from the overshoot of a step (69 degrees), but the
  double-injection probe gave 4 to 14 degrees at tt: the 1 MHz crossover sat on the pole at x, which carries the
  gates of the pass units. A lower tail current, a larger Miller capacitor (4 pF) with a 50 kohm zero resistor and a
  loop-opening port (vio, vii) fixed it; the probe gives 65 degrees or more at vctrl 0.2, 0.6 and 1.0 V at every
  corner.

Copies of the squarer inputs
  Long NMOS copies (W 2 um, L 40 um) whose drains sat 0.3 to 0.5 V above their diode ran 4 to 13% high in weak
  inversion, so the square term came out 10% of I0 too large and the span at tt fell to 37.0 dB. Every NMOS copy
  is now cascoded at its diode's drain voltage.

Span compression in the squarers
  With N = I0 + P and P = I0 (1 + x)^2 from the squarer, any squarer gain error lands on the linear term too. N and D
  are now built as I0 (1 +- x) straight from the V-I converter plus (P + Q)/2 - I0, so the squarers carry only the
  square term and its pedestal. The squarer tails were moved to 0.6 V of Vsg so the loop devices keep 0.26 V or more
  of Vsd at tt.

Node names
  ngspice node names ignore case, so a node gP in the squarer was the amplifier's gp. The squarer's nodes carry the
  prefixes ``cp_`` and ``cq_``.

Servo amplifier gain
  A mirror-loaded pair gives about 30 dB here, because thin-oxide devices in weak inversion have gm/gds of only 64
  to 77 even at L 20 to 40 um. The servo is a folded-cascode differential-difference stage with an NMOS
  common-source second stage: 83 to 85 dB at tt and the corners with out at 0.5 V.

Servo amplifier margin
  The first sizes gave 54 degrees at 2 pF and 38 degrees at 8 pF: the tail nodes of the L 50 um input pairs made a
  pole near 1 MHz and the output mirror's doublet sat at 150 kHz, next to the crossover. The mirror was made 16 times
  larger (doublet near 10 kHz) and the Miller capacitor 6.3 pF. A zero resistor of 200 or 300 kohm showed a good
  margin at the first 0 dB crossing while the loop gain rose above 0 dB again near 1 MHz; the servo bench reads the
  first and last crossings and the gain margin, and the resistor is 85 kohm.

Servo amplifier offset when hot
  At fast_hot the servo has -0.56 mV of systematic offset (mean -0.63 mV over 30 samples, sigma 0.30 mV). A gate
  current of the 1,600 um2 mirror devices at 85 C is the likely cause; it was not confirmed. It moves the chain by
  about 0.2 dB at the bottom of the law.

Second revision: signal path
----------------------------

Ceiling against pair headroom
  Input and output common mode are both vcmo, so the pair's Vds equals its Vgs. A sweep of 19 pair sizes at
  fast_hot and ff, 85 C, 1.08 V found none whose Vgs leaves 0.10 V of Vds at the minimum-gain peak and whose gain
  with infinite degeneration exceeds 42.5 dB: 96 um by 0.3 um gives 42.7 dB and 0.243 V of Vgs, 144 um by 0.45 um
  gives 44.6 dB but 0.216 V. The pair is 96 um by 0.3 um, and the chain's ceiling (vg at vdd - 0.1 V) is about
  40 dB at fast_hot against 43.4 dB at tt and 42.9 dB at slow_cold (chain block bench). The law was moved 1 dB down,
  which is the plan's fallback; moving it down raises stage 1's swing at the bottom, so the pair Vds at the
  fast_hot floor stays at 0.06 to 0.07 V.

Segments on one gate
  With segments 0, a, b and b2 ordered by their W R products on the one gate vg, the bare top device carried 9% of
  the degeneration current at floor + 1.3 dB and 24 to 41% between 4 and 16 dB, and segment a conducted as much as
  segment 0: -23 to -38 dBc at slow_cold with vg forced. In weak inversion a segment's conductance scales with its
  W/L at any gate voltage. Each stage now has an upward gate ladder: the bare device stays on vg and the segments sit
  one step (a vbn copy through 26.6 kohm of rsil, 68 to 116 mV, about 2.5 n UT at every temperature) above each
  other. The first ladder sizing (segments 0.25, 0.3 and 0.3 of RD) ran out of segment conductance, so the bare
  device carried 17 to 30% at 8 to 12 dB (-34 dBc); the segments are now 0.09, 0.35, 0.6 and 1.2 of RD.

Law bottom against the floor
  The floor moves with gm over the corners (-3.5 dB at slow_cold, -5.0 dB at fast_hot with RD 37.9 kohm a quarter),
  while the law's bottom is a ratio and sits near -1.3 dB at every corner. At slow_cold the bottom was then 2.3 dB
  above the floor, where segment 0 alone cannot reach and segment a is half on: both carried about 6% of the
  degeneration current at the peak and HD3 at vctrl 0.2 V was -37.5 dBc (hd3 bench, slow_cold). RD is now
  34.9 kohm a quarter, so slow_cold's floor sits just under the bottom and the bottom lies in segment 0's range at
  every corner. In the sign-off run of commit 3677c75 HD3 at vctrl 0.2 V is -51.7, -54.7 and -52.1 dBc at tt,
  slow_cold and fast_hot. Between 2 and 7 dB above the floor segment a still conducts while segment 0 saturates,
  and the mid-gain row misses at slow_cold (-39.2 dBc at vctrl 0.3 V). The recorded attempts on that row are the
  first cut's gate ladder across the quarters, the first and second ladder sizings above, and this RD change.

Ladder sink on vg
  The ladder's current was first returned at vg by NMOS sinks. Near the top of the law at fast_hot the ladder's
  PMOS source runs out of headroom while the sinks do not, so four stages pulled about 12 uA out of vg, more than the
  servo's 3.75 uA pull-up: the servo stuck at vg = 0.80 V and the chain topped out at 34.6 dB (span 36.0 dB). The
  ladder current now returns through vg into the servo's output device, which was widened to sink it.

Floor measured at vg = 0 V
  Segment 0 sits four ladder steps above vg, so it already conducts at vg = 0.15 V, and the chain bench takes the
  floor with vg at 0 V.

Second revision: offset loop and bias
-------------------------------------

Range against forward gain
  With the auxiliary tail raised to 24 uA and its degeneration raised to 68 kohm to keep the forward gain, 11 to
  13.5 uA of correction needed about 0.6 V of vc - vcref, and vcref (the replica OTA's balance point, vdd - Vsg) was
  1.09 V at fast_hot with vdd at 1.32 V. One polarity of a 10 mV mixer offset was never cancelled: 350 mV stayed at
  the output at tt. vcref is now strapped to vcmi, the auxiliary pair is 12 um by 1 um in weak inversion with
  16 kohm of degeneration (about 0.18 V for 13.5 uA), and the OTA runs at about 2.5 nA so the high-pass corner
  stays near its old value.

Auxiliary tail current
  vbna came from a width-ratio PMOS path and moved 16.4 to 31.8 uA over the corners for a nominal 24 uA. It is now
  an exact copy of the reference device divided by PMOS units. The tails still move about 13%, because the 2 uA
  unit sits deep in weak inversion and the tails see other drain voltages than its diode.

vcmi tracking
  The stages' output common mode sat -9.5 mV (tt), -0.9 mV (slow_cold) and -17.6 mV (fast_hot) from vcmo, which
  put stages 2 and 3's sources 8 to 14 mV under the replica's. The vcmi replica now has a pair finger at the
  stage's current density and one finger of the auxiliary device on one tail unit, and the stages sit within
  0.5 mV of vcmo at the three corners.

vcmo buffer
  The buffer had 2.2 to 3.9 mV of systematic offset (its output device at another current density than the mirror).
  With the output device at the mirror's density and 2 uA of output current the offset fell to 0.6 mV, but the
  buffer's margin fell to 51 degrees at tt; two units (4 uA) in the output stage bring it to 66 degrees.

Reference diode
  The reference diode is now W 16 um, L 8 um, which moves vbgen; the W 4 um, L 2 um units that copy it elsewhere
  (servo and bias) carry a little other current than 10 uA, which none of them depends on.

Input-referred noise (open)
  The noise bench gives 24.4 nV/rtHz at tt, 19.0 at slow_cold and 27.4 at fast_hot at vctrl 1.0 V (sign-off run of
  commit 3677c75), against 8.0 to 8.4 nV/rtHz in the first cut and the 15 nV/rtHz stretch row. The noise
  contributions at tt, 1 MHz (the same deck with a summary point, run once outside CI) are led by the T/R servo and
  the vcmi replica in vga_bias (XS1 to XS4, XPA, XPB, XMA, XMB, XRT), ahead of the input pair. Their noise reaches the
  output through vcref: vcref is now strapped to vcmi, so it carries that node's noise at 1 MHz into every
  auxiliary pair, whose transconductance is about four times the first cut's, while vc is filtered by the
  integrating capacitor. An RC low-pass on vcref (its gates draw no current) is the fix to try; it is not built.
  The same run shows that the segments' rppd resistors make thermal noise (segment 0's half XR0A gives 3.7 nV/rtHz
  at the output, RD 18 nV/rtHz), so the models are not silent.

Power against the plan's budget
  The power bench gives 0.935 mW at tt (sign-off run of commit 3677c75) against the first plan's 0.90 mW: the
  replica stage (about 175 uA), the law block (29 uA), the four gate ladders (about 19 uA) and the 24 uA auxiliary
  tails in four stages. The specification's 0.95 mW row is met; the plan's remedy (tails at 70 uA a side, RL
  scaled) is not built.

Second revision: benches
------------------------

Gain bench run time
  The second revision's netlist takes about 3 s for each operating point (dynamic gmin stepping every time), so the
  gain bench takes about 8 minutes a corner. The mismatch rows use a bench of their own, the gain sweep without the
  diagnostics and the loaded sweep.

Layout of the core
------------------

layout/vga_core.py draws vga_core with the kit's PCells (KLayout, one at a time) placed and wired by gdstk. A
stage stands in five rows: the tail units (6 + 6 in P N N P P N N P P N N P between dummies), the auxiliary tails
in the same pattern with the ladder's source, the input pair (each side four quarters of 24u/0.3u ng 4 in
A B B A B A A B) beside the auxiliary pair (halves in A B B A), the degeneration transistors of the four quarters,
and one row of resistor segments about 250 um long (RD, the segment halves mirrored about each quarter's middle,
the loads interleaved P N N P P N N P, the gate ladder), each group between dummies of its own kind and length.
Pins leave a row upwards on Metal2 and downwards on Metal4 to horizontal Metal3 tracks between the rows; nets in
more than one channel, and the ports, have Metal4 spines at the stage's sides (outputs on the right, facing the
next stage's inputs); Metal5 buses in the top cell join the three stages. ``signoff run signoff/vga_core.toml``
passes DRC, LVS (224 devices after merging, 11 ports) and extraction; the area is 0.250 mm2, up from
0.178 mm2 with the first tail units.

DRC: resistor segments at 0.90 um pitch
  The first rppd segments, 0.90 um apart, left 0.04 um between their pSD and their head EXTBlock (pSD.b, EXTB.b,
  EXTB.c; 0.31 um needed). At 0.86 um both abut and merge, as rsil's EXTBlock does.

DRC: lone via pads
  A down pin stacks Via1 to Via3; its Metal2 and Metal3 squares of 0.30 um stood alone under the 0.144 um2
  minimum area (M2.d, M3.d, 981 of each). The pads between two cuts are 0.30 x 0.50 um.

DRC: segments of other lengths side by side
  An rppd segment of 30.4 um next to one of 104 um put the short one's head poly 0.16 um from the long one's
  SalBlock (Sal.d, 0.20 um). Segments of another kind or length now stand 0.64 um further apart.

LVS: bias spines short of their buses
  With the Metal5 buses moved under the first rows, the spines of vbn and vbna, whose tracks lie in the lowest
  channels, ended below their buses: two opens and lone Metal4 pads (M4.d). Port spines now reach 20 um, over all
  the buses. LVS otherwise matched at the first run.

Extraction: the solver
  Magic's netlist of the first floorplan held 12,264 capacitors, most of them couplings between some 400 nets.
  ngspice's SPARSE solver fills its matrix with them: one operating point of the noise bench had not finished
  after 25 minutes. KLU copes (the core bench in 7 s) but gives no .noise output at all, even on the schematic.
  The whole VGA's benches therefore simulate a netlist written by scripts/extract_core.py from Magic's: couplings
  between two signal nets (the stage inputs, outputs and source nodes) stay, and every other coupling becomes a
  capacitor of the same value from each of its nets to vss (more capacitance than Magic's in all). On the core
  bench the two netlists give 25.223 and 25.214 MHz at tt, 23.202 and 23.193 MHz at slow_cold, 27.474 and
  27.465 MHz at fast_hot (signoff sim of core.sp with signoff/vga_core.toml and with a copy naming the grounded
  netlist, on the final floorplan). core_bandwidth itself is judged on Magic's netlist, with KLU in core.sp.

Extraction: run time
  Magic extracts each finger as a device and each resistor segment as a resistor: the first floorplan, with
  segments of about 100 um, gave 771 resistors and 354 transistors against 129 and 156 in the schematic, and an
  operating point of the whole VGA took about 25 s against 8.5 s on the schematic (two operating points timed in
  ngspice alone: 49 s against 17.6 s). Segments of about 250 um cut the resistors to 387. The gain bench now takes
  its diagnostic operating points at vctrl 0.2, 0.6 and 1.0 only, the HD3 bench lets the AC analysis find its
  operating point, and the two offset benches read the settled offset from the operating point instead of 1 ms
  of transient: the integrating capacitor is open at DC and vc is held by the OTA alone, and on the schematic the
  two ways agree (offset_mixer 0.958 mV from the operating point against 0.959 mV at 1 ms in the sign-off run of
  3677c75; offset 0.83 mV against 0.83 mV in the crossing run at tt).

Probes of the extracted core
  The HD3 bench printed each segment's share of the degeneration current through device names
  (``@n.xvga.xcore.x1.xd1.xm0...``), which the flat extracted netlist does not have; its nodes are named
  ``x1_sp`` for ``x1/sp``. The shares are printed by the block bench hd3_vg on the schematic, and the whole VGA's
  benches probe nodes only.

HD3 bench past its time-out
  With the extracted core the HD3 bench (eight vctrl points, each an AC analysis and 6 us of transient) had not
  finished after signoff's 30 minutes at any corner while the other benches shared the cores, so the first whole
  run on the extracted core gave no HD3 figure. The bench is split: hd3.sp runs the two gain ends of the locked
  rows and hd3_mid.sp the six points between them (the project's row hd3_mid_gain), in parallel, and the long
  benches may take 60 minutes.

Mismatch draws follow the netlist
  The 30 samples draw one value a device in the order of the netlist, so the extracted core, with a device a
  finger and a resistor a segment, gives another set of draws than the schematic for every block. The gain-law
  rows under mismatch read 1.97 dB, 36.8 dB and 37.9 dB at their worst (2, 7 and 1 of 30 outside) in the first
  whole run on the extracted core, against 3.59 dB, 37.8 dB and 36.8 dB on the schematic: a different sample of
  the same spread, not an improvement.

An operating point by the transient fallback
  With the extracted core the operating point at vctrl 1.0 V, slow_cold, failed dynamic gmin, true gmin and source
  stepping in some decks, and ngspice's transient fallback ended in a wrong state: 2.4 dB of gain instead of 41.9
  dB (ngspice alone on the HD3 deck). In the first whole run it printed a servo error of -161 mV in the gain
  bench's diagnostics; in the next, the HD3 bench took its drive from that AC analysis and drove the output to
  1.23 Vpp, so HD3 at maximum gain read -9.6 dBc at slow_cold. With rshunt = 1e12 (1 Tohm from every node to
  ground, in the configuration's ngspice options) the same operating point converges by gmin stepping to 41.94 dB
  in 26 s; the leak is 1 pA a volt, three orders under the offset OTA's 2.5 nA. The HD3 post-processing now fails a
  record whose swing is more than 10% from the row's 300 mVpp (the good records lie within 296 to 311 mVpp).
  Gmin stepping takes about 3,000 Newton iterations for one operating point; source stepping alone (gminsteps=0)
  took about 1,000 and halved the time in ngspice alone, but failed on this operating point, so it is not used.

Coupling of the output spines
  The outp and outn spines of a stage run side by side, 1 um apart, for about 270 um from the pair to the loads:
  Magic finds 59 fF between o1p and o1n and 49 fF between outp and outn. With the other wiring this takes the core
  bench's bandwidth from 32.3 to 25.2 MHz at tt (schematic without wire loads against Magic's netlist, final
  floorplan). The row holds with margin; wider spacing or a vss spine between them is the remedy if it is needed.

Schematic to extracted core
  The figures of the rows judged on the extracted core, from the sign-off run of 3677c75 (schematic with estimated
  wire loads) and the CI run of 1dc7500 (extracted core, schematic ctrl, dcoc and bias), tt / slow_cold / fast_hot:

  .. list-table::
     :header-rows: 1

     * - Row
       - Schematic
       - Extracted core
     * - gain_span (dB)
       - 41.38 / 43.01 / 40.32
       - 41.41 / 43.04 / 40.31
     * - gain_max (dB)
       - 39.96 / 41.88 / 38.90
       - 40.07 / 41.96 / 39.00
     * - bandwidth (MHz)
       - 28.11 / 26.22 / 30.52
       - 22.66 / 21.04 / 24.77
     * - offset, worst of 30 samples (mV)
       - 5.49
       - 5.99
     * - core_bandwidth, core bench (MHz)
       - 32.29 / 29.85 / 35.00 (no wire loads)
       - 25.22 / 23.20 / 27.47

  The law's figures hold, as the servo sets the gain whatever the wiring; the bandwidth loses about a fifth to the
  wiring (the output spines above). The offset samples are other draws (see above). offset_mixer reads 1.71 / 2.59
  / 0.56 mV against 0.95 / 1.65 / 0.20 mV in the first whole run on the extracted core without rshunt: the 1 Tohm
  shunts add about 0.8 mV of residual offset, against the 20 mV row.

First cut: signal path
----------------------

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

First cut: bias
---------------

vcmi replica on a bare tail unit
  The replica's tail sat at Vds 0.71 V instead of 0.31 V, channel-length modulation added 15% current and vcmi was
  70 mV low. A diode-connected pair finger at the stage's current density now sits between the replica load and
  the tail unit, and vcmi lands within 3 to 5 mV of the stage output common mode.

T/R servo with a PMOS injector
  The PMOS-input servo amplifier cannot drive its output above va + Vsg (about 0.46 V at fast_hot), so the servo
  lost control and the vbn unit ran at 26 uA. The injector is now an NMOS follower and the inputs are swapped.

vbota division
  Three stacked 1 um by 4 um devices gave 13 nA. With 8 um lengths the unit carries 6.4 nA at tt.

First cut: offset loop
----------------------

OTA polarity
  The device on the output side of the mirror had its gate on inp, so the loop latched with vc at 0.27 V. inp now
  drives the device on the diode side.

OTA gain
  A 0.5 um by 8 um input pair gave only 33 dB, because thin-oxide NMOS in weak inversion has a low Early voltage.
  A narrow, long pair (0.2 um by 30 um) gives about 40 dB and 2.3 mV of offset sigma.

Capacitor area
  The plan's 4,300 um2 assumed the full oxide capacitance, but the thick-oxide gate reaches only 68 to 93% of it
  at vcref. The capacitor is 4,800 um2, which keeps the slow_cold corner under 3 kHz at balance.

First cut: control law
----------------------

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

Fourth revision
  ``make crossings`` on the circuits of commit 508301f (tail units and common-mode references sized for matching,
  law units at four times the area, since taken back, the wider ladder step; extracted core with the schematic
  vga_ctrl, vga_dcoc and vga_bias, no mismatch) ran the same benches at the same crossings. Every row holds at
  every crossing. The hd3_mid bench now sets the drive again from the transient's own swing when that is more than
  5% off 300 mVpp, because at mid gain, with the input common mode 30 mV off vcmo, the large-signal gain parted
  from the AC gain by about 1 dB, and the records came out at 260 and 337 mVpp. The tt_cm columns for mid-gain HD3
  are from a rerun of that bench with the change. The pair's smallest Vds at ff, 85 C, 1.08 V is 0.096 V, under the
  plan's 0.10 V budget (0.091 V in the third revision), while HD3 there is -50.2 dBc at minimum gain.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Span (dB)
     - Maximum (dB)
     - dB-linearity error (dB)
     - HD3 min / max / mid gain (dBc)
     - Smallest pair / tail Vds (V)
     - Offset (mV)
     - Residual at 10 mV of mixer offset (mV) / range cancelled (mV)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 41.35
     - 39.77
     - 0.33
     - -43.8 / -51.5 / -46.6
     - 0.165 / 0.233
     - 1.20
     - 1.66 / +-20
   * - ff, 85 C, 1.08 V
     - 40.28
     - 39.61
     - 0.39
     - -50.2 / -50.4 / -51.9
     - 0.096 / 0.298
     - 3.47
     - 4.69 / -20 to +15
   * - ss, -20 C, 1.08 V, passives bcs
     - 41.85
     - 40.93
     - 0.21
     - -44.6 / -48.6 / -43.4
     - 0.263 / 0.254
     - 0.62
     - 0.92 / +-20
   * - ff, 85 C, 1.32 V, passives wcs
     - 40.49
     - 39.31
     - 0.28
     - -51.8 / -53.0 / -49.1
     - 0.103 / 0.484
     - 4.30
     - 5.51 / +-20
   * - tt, input common mode vcmo - 30 mV
     - 41.37
     - 40.32
     - 0.90
     - -43.1 / -53.0 / -45.5
     - 0.189 / 0.361
     - as tt
     - as tt
   * - tt, input common mode vcmo + 30 mV
     - 41.10
     - 39.65
     - 0.72
     - -42.5 / -51.7 / -45.0
     - 0.181 / 0.358
     - as tt
     - as tt
   * - tt, -20 C
     - 41.53
     - 40.36
     - 0.23
     - -43.9 / -50.2 / -42.7
     - 0.220 / 0.376
     - 0.92
     - 1.32 / +-20
   * - tt, 85 C
     - 41.08
     - 39.73
     - 0.22
     - -45.1 / -53.9 / -47.4
     - 0.140 / 0.347
     - 1.81
     - 2.52 / +-20

Third revision
  ``make crossings`` at commit fe44d09 (V/R bias current, symmetric OTA, filtered vcref; extracted core with the
  schematic vga_ctrl, vga_dcoc and vga_bias, no mismatch) ran the gain, offset, offset_mixer, hd3 and hd3_mid
  benches at the four process crossings, the input common mode 30 mV either side of vcmo and the temperature ends
  at typical process. The figures are the worst over each bench's points. The offset benches take no common-mode
  shift, so their tt_cm runs repeat tt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Span (dB)
     - Maximum (dB)
     - dB-linearity error (dB)
     - HD3 min / max / mid gain (dBc)
     - Smallest pair / tail Vds (V)
     - Offset (mV)
     - Residual at 10 mV of mixer offset (mV) / range cancelled (mV)
   * - ss, 85 C, 1.08 V, rsil wcs
     - 41.53
     - 39.78
     - 0.23
     - -50.4 / -50.8 / -42.5
     - 0.165 / 0.245
     - 1.22
     - 1.68 / +-20
   * - ff, 85 C, 1.08 V
     - 40.98
     - 39.61
     - 0.25
     - -48.9 / -50.4 / -50.1
     - 0.091 / 0.298
     - 3.48
     - 4.70 / -20 to +15
   * - ss, -20 C, 1.08 V, passives bcs
     - 41.93
     - 41.00
     - 0.30
     - -51.7 / -47.7 / -39.4
     - 0.265 / 0.266
     - 0.64
     - 0.94 / +-20
   * - ff, 85 C, 1.32 V, passives wcs
     - 41.07
     - 39.33
     - 0.23
     - -56.9 / -53.4 / -46.1
     - 0.099 / 0.472
     - 4.30
     - 5.50 / +-20
   * - tt, input common mode vcmo - 30 mV
     - 41.50
     - 40.30
     - 0.86
     - -51.6 / -52.8 / not measured
     - 0.188 / 0.364
     - as tt
     - as tt
   * - tt, input common mode vcmo + 30 mV
     - 41.21
     - 39.69
     - 0.73
     - -50.9 / -51.5 / not measured
     - 0.182 / 0.362
     - as tt
     - as tt
   * - tt, -20 C
     - 41.55
     - 40.36
     - 0.29
     - -53.6 / -49.9 / -40.0
     - 0.221 / 0.379
     - 0.93
     - 1.32 / +-20
   * - tt, 85 C
     - 41.28
     - 39.74
     - 0.18
     - -48.2 / -53.8 / -43.9
     - 0.139 / 0.349
     - 1.81
     - 2.53 / +-20

With the V/R current the law holds at every crossing: span 40.98 to 41.93 dB, maximum gain 39.33 to 41.00 dB and
at most 0.86 dB of dB-linearity error, where the second revision with a constant 10 uA gave spans of 29.2 to
34.0 dB and 7.5 dB of error. HD3 at minimum gain is -48.2 dBc or better (-38.9 dBc before). The mid-gain HD3
misses at ss, -20 C, 1.08 V, passives bcs (-39.4 dBc) and just misses at tt, -20 C (-39.95 dBc), the same
weak-inversion share of segment a that holds the mid-gain row open at slow_cold. At the input common-mode
crossings the hd3_mid post refused its records, with 334 mVpp (vctrl 0.45 V, +30 mV) and 259 mVpp (vctrl 0.6 V,
-30 mV) at the output against the 300 mVpp that the drive was set for from the AC gain, so HD3 at mid gain is not
measured there. The pair's smallest Vds is 0.091 V at ff, 85 C, 1.08 V and 0.099 V at ff, 85 C, 1.32 V, passives
wcs, under the 0.10 V budget of the plan, while HD3 there holds at -48.9 dBc or better. The offset loop cancels
10 mV of either sign at every crossing, and 20 mV everywhere except the positive sign at ff, 85 C, 1.08 V, which
reaches 15 mV. That limit was not traced further, since the row asks 10 mV.

Second revision
  The figures below are the second revision's, with a constant 10 uA.

The gain, hd3 and offset benches of the second revision (commit 3677c75 with RD at 34.9 kohm, schematic netlists,
no mismatch) were run once at the crossings of the specification's ranges with the configuration
crossings/vga_crossings.toml, the same runs that ``make crossings`` makes. Rows are judged in the sign-off run, not
here. The figures are the worst over each bench's points.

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
     - 29.2
     - 26.7
     - 0.99
     - -51.7 / -55.8 / -42.8
     - 0.155 / 0.218
     - 1.92
   * - ff, 85 C, 1.08 V
     - 34.0
     - 31.9
     - 1.13
     - -41.2 / -51.3 / -51.9
     - 0.084 / 0.278
     - 2.98
   * - ss, -20 C, 1.08 V, passives bcs
     - 39.7
     - 42.4
     - 7.55
     - -38.9 / -46.7 / -41.2
     - 0.280 / 0.296
     - 0.46
   * - ff, 85 C, 1.32 V, passives wcs
     - 29.4
     - 26.0
     - 1.13
     - -40.8 / -62.0 / -44.8
     - 0.077 / 0.425
     - 2.78
   * - tt, input common mode vcmo - 30 mV
     - 41.5
     - 40.2
     - 0.70
     - -52.1 / -52.5 / -42.9
     - 0.188 / 0.366
     - 0.83
   * - tt, input common mode vcmo + 30 mV
     - 41.2
     - 39.6
     - 0.89
     - -51.4 / -51.3 / -41.0
     - 0.182 / 0.363
     - 0.83

The input common mode 30 mV either side of vcmo now holds (0.70 and 0.89 dB of dB-linearity error, against 1.75
and 2.14 dB in the first cut), because the replica sees the mixer's own common mode and the stages' output common
mode tracks vcmo (review case G4). The four process crossings pair rsil against temperature, so the law's scale,
the bench current times rsil, moves by -26% to +35% (case B1): the span falls to 29 to 34 dB where rsil is high and
hot, and at ss, -20 C with rsil bcs x reaches past the law's ends, the servo rails at the bottom and the
dB-linearity error is 7.5 dB. HD3 at minimum gain falls to -38.9 dBc there, where the law's bottom sits under the
floor. The offset loop holds at every crossing.

Gain-step recovery on the model
-------------------------------

When the gain control steps, the offset loop has to move vc to the correction that the new gain needs, and until
it gets there the mixer's offset reaches the output amplified. The deck benches/recovery.sp drives the Verilog-A
model with the source of the other benches (1 kohm differential, common mode on vcmo), 10 mV of differential DC
offset and a 1 MHz tone that an AC analysis sizes for 300 mVpp at the output at vctrl 1.0 V, into the fixture load.
vctrl starts at 0.2 V from the settled operating point, steps to 1.0 V at 1 ms and back to 0.2 V at 4 ms with 1 us
edges, and the record ends at 7 ms, so each step has 3 ms.

``make recovery`` fits the model at tt, slow_cold and fast_hot with the model bench and then runs
scripts/recovery.py, which takes the output's average over each tone period as its offset. For each step the table
gives the offset's peak after the edge, the time from the start of the step until the offset stays within 20 mV
(the specification's offset limit) and within 2 mV, and the tone's amplitude over the last 100 periods before the
next step. An offset still outside a bound at the end of its 3 ms is written as not settled, with its last value.

Three properties of the model's loop set these figures. After an up-step the output offset holds the OTA at its
full current until the offset falls within the OTA's linear range, so for most of the recovery vc slews at that
current over the capacitor. At maximum gain the tone swings the OTA's input across its linear range and lowers its
average transconductance, so the offset that the OTA's output conductance leaves at the output is larger than
without the tone. At minimum gain the loop's gain falls with the chain's, and after a down-step the offset decays
with a time constant of milliseconds.

.. recovery: generated by scripts/recovery.py from the run named below; do not edit by hand

From scripts/recovery.py at commit f52665f + uncommitted changes (2026-12-22), on the Verilog-A model (models/vga.va)
with the parameters that the model bench fitted at each corner (tt), not on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (vctrl)
     - Peak offset (mV)
     - Within 20 mV after
     - Within 2 mV after
     - Tone at the end (mVpp)
   * - tt
     - up, 0.2 to 1.0 V
     - 608
     - 2.53 ms
     - not settled within 3 ms (last 11.3 mV)
     - 297
   * - tt
     - down, 1.0 to 0.2 V
     - -32.7
     - 1.67 ms
     - not settled within 3 ms (last -13 mV)
     - 2.75

.. end of recovery

Second revision: model, offset range and noise
----------------------------------------------

Model fit (models/vga.va, scripts/fit_model.py)
  The model bench fits the law on the servoed replica alone (vga_ctrl with vga_bias, DC sweep of vctrl) and adds
  the chain's gain over three replica stages, taken with vg forced to the servo's value at vctrl 0.2, 0.6 and
  1.0 V. On the first tt run that difference spread 0.62 dB over the three points, because the replica's gain is a
  large-signal ratio at 67 to 150 mV of output and the chain's is a small-signal gain, so the model is 0.45 dB
  under the whole VGA at vctrl 1.0 V (0.65 dB at slow_cold). The tanh's vsat comes from the cubic term of the
  chain's DC transfer; the chain itself clips harder (at 0.6 V at tt), so the model holds HD3 at 300 mVpp
  (-52.0 dBc against -52.1 dBc at tt) but overstates the clipping level.

Model correction range
  The first fit took the auxiliary pairs' tanh alone and gave 24 mV of range at tt against 11.9 mV on the whole
  VGA. The OTA's output can't follow: fully steered, it holds its current only 0.21 V under vcref at tt and
  0.14 V at fast_hot. The fit now takes the OTA's current limit and output room from the dcoc deck, and the model
  gives 13.0 mV.

Mixer offset of the other sign
  The model bench's closed-loop sweep showed that at fast_hot the whole VGA held only 7.0 mV of negative input
  offset: -10 mV left 54 mV at the output, while the offset_mixer bench applied +10 mV alone and passed. The OTA's
  output can't fall below its tail node, 0.14 V under vcref there. offset_mixer now applies both signs. Raising
  vcref 0.11 V above vcmi (a vbn current into 70 kohm of rppd) mended the negative side but put the auxiliary half
  on vc into triode on the positive side (35 mV left at fast_hot); 35 kohm (55 mV at 27 C) leaves 3.0, 3.4 and
  4.8 mV at tt, slow_cold and fast_hot for either sign (signoff sim, schematic vga_bias, extracted core).

Input-referred noise
  The RC low-pass on vcref (B6) is built: 1.1 Mohm of rhigh and 4.7 pF of thick-oxide gate. The noise bench reads
  5.8, 5.2 and 6.1 nV/rtHz at tt, slow_cold and fast_hot (signoff sim) against 19 to 27 before, so the stretch row
  is met. A first cut with thin-oxide gates leaked 0.24 uA through the resistor at fast_hot and pulled vcref
  0.13 V down.

Gain law under mismatch
  The chain's gain spreads with a sigma of 1.4 to 1.7 dB at every vctrl in 30 samples (schematic core, tt), while
  the replica's own ratio spreads only 0.31 dB at the top and the law block's N / D 0.47 dB in span, so the three
  signal stages part from the replica. Two attempts on the schematic, each 30 samples at tt: the gate ladders'
  current sources at four times the area (vbn copy 4u by 8u, PMOS 8u by 8u) gave a span sigma of 1.39 dB against
  1.43 dB, so the ladder steps are not the cause. The stages' internal DC offsets at vctrl 0.6 V (sigma 0.8, 1.5
  and 1.9 mV across the sources of stages 1 to 3) are too small to move the segments' weak-inversion conductance
  by that much. The cause is not found yet, and the three mismatch rows stay on the pending list.

vcref change taken out
  The CI run of commit b36d516 (vcref 55 mV above vcmi, RC low-pass on vcref) missed rows that the change had met
  before it: dB-linearity 2.39 to 2.65 dB at every corner, span 39.6 dB at fast_hot, start-up 5.49 ms at
  slow_cold and model agreement 2.9 to 3.1 dB. The cause is the 1.56 uA level-shift current, which flowed into
  vcmi, a 32 kohm node. An operating point at tt, vctrl 0.6 V (signoff sim of a one-point deck on the schematic with
  a constant 10 uA, in checkouts of c2f1ce9 and b36d516) puts vcmo at 0.807 V against 0.764 V, 43 mV higher, while stage 1's output
  common mode sits 52 mV under vcmo (0.4 mV over it in c2f1ce9). Stages 2 and 3 take their input common mode from
  stage 1's output and the replica takes vcmo, so their sources sat about 50 mV under the replica's and the whole
  law moved. vga_bias went back to vcref strapped to vcmi; the third revision below brings the low-pass back with
  no current into vcmi.
