Design review
=============

The plan was reviewed by reading and hand calculation before any transistor was
sized, and a second review added five cases later. After the first cut the
budgets were revised and reviewed again (DR11 to DR15), and the circuit that
was built on them, which departs from the revised plan in several places, got
one more review, made from the specification and the changed plan alone
(DR16 to DR24). Each finding below is kept with the case that showed it,
what was done, and the run or test that covers it now. The first two tables
describe the first cut, and their fixes have since been overtaken where the
later tables say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gyrator's follower carries Q_L times the CG signal current, so a
       follower fed with the remainder of the CG current clips near -37 dBm.
     - blocks P1dB
     - The follower has its own sink, a mirror of IREF, and carries 1.13 mA at
       tt at codes 0 and 31. The degeneration resistor carries only the load
       node's small balance current.
     - p1db row (rf bench), DC table in the design notes. tt now.
   * - DR2
     - A resistor from VDD to the load node starves the follower at fast_cold.
     - blocks rows 1, 2, 4, 5 at fast_cold
     - No resistor feeds the load node. The CG and pair currents are returned
       below the cascode by a degenerated PMOS mirror (the bleed), and the
       follower's current is a mirror.
     - startup row, DC table. tt now.
   * - DR3
     - The active inductor's noise share was below its own floor.
     - blocks NF
     - The contributions are taken from ``.noise`` and kept in the design
       notes. The first cut misses the row (9.6 dB at tt), mainly through the
       CG device and its sink, whose share alone exceeds the budget.
     - nf row (rf bench). Open, listed in ``signoff/pending``.
   * - DR4
     - The pair's cancellation followed the DAC while the loss it cancels
       followed a fixed current, so m drifted with corner.
     - blocks P1dB at slow_hot
     - The pair's tail and the follower's sink are both mirrors of NB, and the
       DAC tunes only the transconductor M3 (LOAD to X). m therefore does not
       move with the code.
     - s21 and p1db rows, stability rows. tt now.
       ``benches/blocks/core_pair.spice`` measures m at code 13 at the four
       corners: 1.47 to 2.03 (design notes).
   * - DR5
     - Shunt capacitance on IN took S11 to -9.7 dB at slow_hot.
     - blocks S11 at slow_hot
     - IN carries the CG (W=96), the sink, the injection MIM (18.6 fF) and
       wiring. The coupling capacitor is 11 pF with its bottom plate on RFIN.
     - s11 row. tt now.
   * - DR6
     - The tuning range did not cover the temperature spread.
     - blocks the trimmed-code row at the extremes
     - The DAC is an offset of 14 units plus codes 0 to 31, a current span of
       3.2 (second review, case 4), and it sets the whole transconductor XM3.
       XM3 runs too close to strong inversion, so codes 1 to 30 span only
       1.30 in frequency at tt. Open.
     - trim_code rows. The centre at codes 1 and 30 at tt is in the design
       notes. The other corners and crossings are not run yet, and the span
       is listed in ``signoff/pending``.
   * - DR7
     - A rectifier without gain cannot resolve neighbouring codes.
     - blocks code_error
     - Three gain stages (29 dB at tt) ahead of the peak detector, on in both
       modes. The trim deck sets reltol to 1e-4.
     - code_error rows; the trim bench prints det_swing_mv. tt now.
   * - DR8
     - The test tone's own compression shifts the detector's optimum upwards.
     - blocks code_error
     - The tone at TEST_IN is 0.1 V peak behind 50 ohm. Through the 18.6 fF
       injection capacitor it drives IN like an RF input near -47 dBm, about
       18 dB under the input P1dB. A tone 20 dB under leaves slow_hot below
       the detector's 1 mV per 2%, so the last 2 dB are given up.
     - code_error rows (0 at every corner, at most 1 across mismatch). The
       trim at a tone 6 dB lower (make crossings, tt, extracted, commit
       9477e04) picks code 10, the same code (design notes, Third revision,
       Crossings and the tester's trims).
   * - DR9
     - An open RFOUT moves the resonance by 2 to 6 codes.
     - hides a mistrim
     - The trim benches terminate RFIN and RFOUT in 50 ohm, and the
       datasheet's test-mode section tells the tester to.
     - trim bench. With RFOUT open the trim picks code 9 against 10, with
       RFIN open code 10 (make crossings, tt, extracted, commit 9477e04;
       design notes, Third revision, Crossings and the tester's trims).
   * - DR10
     - CI on a 2-core machine takes about 80 minutes.
     - costs time
     - ``.ci/run`` prints its own wall time.
     - every CI run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 50 ohm source took the corner's temperature in ``.noise``, so the
       noise figure read 0.7 dB low at slow_hot.
     - hides an NF miss
     - The source resistor is held at 290 K in every bench by ``dtemp``, set
       to 16.85 C less the corner's temperature (ngspice reads an instance
       ``temp=16.85`` as 317 K; ``tests/test_noise_source.py`` runs ngspice
       at -40, 27 and 85 C and checks 290 K),
       the load resistor is noiseless in the noise run, and F is the output
       noise over the source resistor's share.
     - rf bench, its definition in ``benches/rf.py``.
   * - 2
     - The start-up row asked only for flat waveforms, so a latched state
       would pass.
     - hides a dead part
     - The startup bench first solves the full-supply operating point at the
       same code, then ramps the supply from 0 V with every node at 0 V and
       times the entry into 20 mV of that load voltage and 5% of that supply
       current. A record that never enters prints its watch window.
     - startup row; ``settle_to`` tests.
   * - 3
     - The noise budget left out the follower and gave the sink an overdrive
       that 1.62 V cannot give.
     - blocks NF at slow_hot
     - The follower is degenerated (Gm2 near 1.6 mS) and every device's share
       is read from ``.noise`` rather than budgeted. The follower costs 0.23
       of F - 1 and its degeneration 0.52. The sink costs 0.97 at its 0.05 V
       margin. The budget will be redone with the corners.
     - nf row. Open, listed.
   * - 4
     - An offset of 30 to 40 LSB gives a tuning span of only 1.3 to 1.4.
     - blocks trim_code at the extremes
     - The offset is 14 units, a current span of 45/14. The span in frequency
       is still only 1.30 at tt, because XM3 is not deep enough in moderate
       inversion for its gm to follow the current.
     - trim_code rows. Still open and listed.
   * - 5
     - Detector settling was measured only on one-code steps, which differ by
       less than a usual band.
     - hides a slow detector
     - After the sweep the trim bench holds the chosen code and jumps to codes
       0 and 31 and back, 100 ns each. Settled means within half the level
       difference between the chosen code and a code two away.
     - detector_settle row; ``settle_time`` tests.

Revised budgets
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - Scaling the whole gyrator with the DAC (14 + code units) carries 2.65
       times the floor currents at code 31, 31 to 33 mW at tt.
     - blocks power
     - Only the transconductor tunes. It is built of unit slices at one
       density and one gate bias, and the code steers each group's current
       between X and a dump. The follower and the pair are fixed mirrors, so
       their current, m and LOAD's level do not move with the code.
     - power row (tt, code 31); DC table at codes 0 and 31 and m per corner in
       the design notes.
   * - DR12
     - A sink degenerated for a 0.15 share needs 0.5 V, which 1.62 V does not
       leave.
     - blocks NF and S11 at slow_cold
     - The sink is a short device over about 120 ohm of poly (XRSINK),
       budgeted at 0.3 of F - 1, with IN near 0.4 V.
     - nf row at every corner; the ``.noise`` shares at tt and slow_hot in the
       design notes. The row is still missed (listed).
   * - DR13
     - With a 14 unit offset and the square-root law, codes 3 to 28 span only
       1.57, less than the 1.58 spread at a fixed code.
     - blocks trim_code at slow_hot
     - Slices make gm follow the number of units, so the centre goes as its
       square root. The span is measured: codes 1 to 30 span 1.69 to 1.72 at
       every corner on the schematic, against a spread of 1.36 at a fixed code.
     - trim_code rows at every corner and across mismatch; the band row of
       the core's own configuration (tank at codes 3 and 28, extracted);
       ``make crossings``.
   * - DR14
     - LOAD has no DC room at slow_cold once the follower's whole current
       crosses its degeneration.
     - blocks P1dB and S21 at slow_cold
     - The follower is a PMOS in its own n-well held about 0.5 V under VDD
       by a replica, with its own source current, so its degeneration carries
       only LOAD's small balance current. The DC table at slow_cold names each
       device's margin; the follower's current source is the one device that
       misses the 50 mV rule there (DR16).
     - DC table at the four corners and three crossings; p1db and s21 rows at
       slow_cold.
   * - DR15
     - The detector cannot rank codes two apart at slow_hot.
     - blocks code_error at slow_hot and in mismatch
     - About 31 dB of gain after RFOUT ahead of the peak detector, each code's
       level the mean of the last 5 ns of its step, and the trim deck at
       reltol 1e-5. The test tone is 0.1 V at TEST_IN, about 18 dB under
       P1dB rather than 20, because 20 dB leaves slow_hot under the
       detector's 1 mV per 2% of amplitude.
     - code_error rows at every corner and in mismatch; det_swing_mv printed
       by the trim bench; ``tests/test_trim.py`` (last 5 ns); the trim with
       the tone 6 dB lower in ``make crossings``.

The circuit as built
--------------------

The built circuit departs from the revised plan in its follower (a PMOS in
its own n-well), its transconductor (steered slices with a dump current
returned to X), its X pull-up, its constant-gm bias and its output buffer
(shunt feedback). These cases were worked from the specification and a
description of the changed plan alone, by hand and with small runs of single
devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The follower's current source XMFS has 40 mV over saturation at
       slow_hot with SF 0.42 V under VDD, and falls to 0.9 mA on SF's
       0.25 V peaks, where the tank needs 0.98 mA at -27 dBm.
     - blocks P1dB at every corner
     - In part. SF now sits 0.49 V under VDD at slow_hot, which gives XMFS
       45 mV at DC; it is still 29 mV inside triode at slow_cold, and SF's
       peaks take it into triode. The 0.77 V asked for would put the cascode
       into triode, since LOAD follows SF. A smaller XRDEG cuts SF's swing.
     - p1db row: -22.1 and -22.9 dBm at the slow corners, extracted; DC
       margins in the design notes.
   * - DR17
     - The X pull-up leaves saturation on X's swing, and the X column does
       not fit 1.62 V at slow_hot.
     - blocks P1dB at slow_hot
     - Fixed at DC. X is lifted about 60 mV, which leaves XMPX 286 mV and the
       switches about 200 mV over saturation at slow_hot; a larger Gm2 cuts
       X's swing for the same LOAD swing.
     - p1db row at slow_hot; DC margins in the design notes.
   * - DR18
     - The switch rail VSW puts the slices in triode at slow_hot (Vds
       0.135 V against Vdsat 0.157 V), so gm1 falls 38% there.
     - rows 2, 3 and 5 at slow_hot
     - Fixed. The switch replica runs at the switches' own density on 0.45 V
       of poly, and the slices keep 140 to 250 mV over saturation at every
       corner.
     - trim_code and s21 rows at slow_hot; band row; DC table.
   * - DR19
     - The 250 fF coupling passes only 0.62 to 0.67 of LOAD to G3, against
       the plan's 0.8.
     - noise margin
     - Fixed. XCC3 is 30 um square: 0.89 to 0.92 on the extracted core.
     - nf row; the coupling in the design notes.
   * - DR20
     - The dump-return sink XMDX carries 2.3 mA into X at code 3 with no
       degeneration, 1.0 of F - 1 by hand.
     - blocks NF where the trim lands low
     - In part. Its degeneration is doubled (0.15 to 0.19 V at code 0). The
       0.3 V asked for does not fit under the switch rail. Its share by
       device was not rerun.
     - nf row (missed and listed).
   * - DR21
     - The start-up branch, as the plan's text described it, has no release
       device, so its NMOS would draw 3 to 26 uA into one side of the
       reference for good.
     - moves every bias of the core
     - None needed. The bias has the release device (XMS2 grounds SU once
       NA rises), which the description left out. After start-up XMS3 draws
       under 1e-19 A against a reference of 12.7 to 17.8 uA at the four
       corners, codes 0 and 31 (schematic DC run).
     - startup row; the DC run in the design notes.
   * - DR22
     - No floor on the cascode's current after the bleed: above 1.18 mA of
       bleed the cascode cuts off before -27 dBm.
     - blocks P1dB
     - Fixed. The bleed is a tenth smaller, so the cascode keeps at least
       0.49 mA (fast_cold) over the floor of 0.46 mA.
     - p1db row; DC table.
   * - DR23
     - The slices are the DAC and take their current from the constant-gm
       reference, not from the bench reference current at IREF, as the
       specification's block list has it.
     - departs from the block list
     - Kept. A tuning current from IREF would make gm1, and with it the
       tank's centre, follow the mobility and the poly, which is the spread
       the code range can least afford. IREF still feeds the follower's
       source current, the buffer and the detector. The README says so.
     - band row of the core's configuration, trim_code rows.
   * - DR24
     - The loss-cancelling pair is source-coupled, with XM1A sensing LOAD
       through XCC1 and XM1B returning the current, not cross-coupled.
     - departs from the core's description
     - Kept, as in the first cut. A cross-coupled pair on one load node has
       no second node to couple to, and this cell fits 1.62 V. The layout
       draws XM1A and XM1B as one ABBA row with dummies, which matches their
       thresholds, and the layout fault on SA checks the drawn connection.
     - stability rows, LVS and its fault.

Third round: the budgets' third revision
----------------------------------------

The findings DR25 to DR29 come from one reviewer's reading of the third
revision of the budgets. The load node was redesigned on it (design notes,
Third revision). The redesign returns no current into X and switches the
dump to VDD, which the revision allowed, so no fresh review of a changed
plan was held.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR25
     - The X node's noise grows with gm1, so its line is k (w0 Cp)^2 / gm1
       and cannot close by gm1 alone.
     - blocks NF
     - Budgeted by line. The dump mirror and the slices' degeneration are
       gone, and r fell from about 0.66 to 0.3: the X line went from 18.4
       to 7.0 mS at slow_hot, still over its 3 mS. Open.
     - model bench's load_line_x_ms at every corner; nf row (pending).
   * - DR26
     - gm_t Rs of 1.3 to 1.5 cannot hold S11 at every corner.
     - blocks S11 or NF
     - A CG 1.5 times wider gave S11 -8.5 dB at tt, because the CG costs
       about 2.6 fF per um at IN. The CG keeps its width; the poly sink adds
       its conductance to the input's real part. gm_t Rs is 0.77 to 1.13.
       Open for NF.
     - s11 row; design notes, Third revision, attempt 2.
   * - DR27
     - The cascode and the bleed cost more than their line.
     - blocks NF
     - Fixed. The bleed is a 1.7 kohm resistor with no device on DCG and a
       resistor feed carries the DC into LOAD: cascode 1.38 mS and feeds
       1.62 mS at slow_hot, against 2.2 and 2.9 mS before.
     - model bench's load_line_cascode_ms and load_line_feeds_ms.
   * - DR28
     - A lower loaded Q leaves the detector unable to rank codes.
     - blocks code_error and detector_settle
     - Not fixed here. The code error is 0 at every corner and sample, but
       the detector no longer settles within 100 ns, because X's level now
       moves with the code. Open.
     - code_error, code_error_mismatch and detector_settle rows.
   * - DR29
     - Fast AC-coupled gates would load the tank.
     - blocks NF or S21
     - No gate network was sped up.
     - nf and s21 rows.

Found by a run at a crossing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ff, 27 C, 1.62 V, low passives: S21 9.52 dB, the pair's replica in
       triode on VDD.
     - blocks S21 there
     - Replica saturated, shift from IREF, longer feed.
     - prelna_crossings configuration's s21 row.
