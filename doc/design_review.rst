Design review
=============

The plan was reviewed by reading and hand calculation before any transistor was
sized, and a second review added five cases later. Each finding below is kept
with the case that showed it, what was done, and the run or test that covers it
now. "tt now" means the row runs at every corner in CI, but only the typical
corner is closed so far; the other corners are listed in ``signoff/pending``
until they are.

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
     - The tone at TEST_IN is 0.2 V peak behind 50 ohm. Through the 18.6 fF
       injection capacitor it drives IN like a matched source of about
       -41 dBm (a hand calculation), about 12 dB under the input P1dB at tt,
       not the 20 dB that the fix asks for. Open.
     - code_error rows. The run with the tone 6 dB lower is not run yet.
   * - DR9
     - An open RFOUT moves the resonance by 2 to 6 codes.
     - hides a mistrim
     - The trim benches terminate RFIN and RFOUT in 50 ohm, and the datasheet
       will say so.
     - trim bench. The runs with RFOUT open and with RFIN open are not run yet.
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

Third review
------------

The third review read the built core, bias and DAC after their rework. Its
findings DR16 to DR24 are answered in the design notes (Review findings),
with the figures of each. Two of them are departures from the
specification's wording that we keep:

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - The slices are the DAC and take their current from the constant-gm
       reference, not from the bench reference current at IREF.
     - departs from the block list
     - Kept. A tuning current from IREF would make gm1, and with it the
       tank's centre, follow the mobility and the poly, which is the spread
       the code range can least afford. IREF still feeds the follower's
       source current, the buffer and the detector.
     - band row of the core's configuration, trim_code rows.
   * - DR24
     - The loss-cancelling pair is source-coupled, with XM1A sensing LOAD
       through XCC1 and XM1B returning the current, not cross-coupled.
     - departs from the core's description
     - Kept. A cross-coupled pair on one load node has no second node to
       couple to, and this cell fits 1.62 V with LOAD near 1 V. The layout
       draws XM1A and XM1B as one ABBA row with dummies, which matches their
       Vgs, and the fault on SA checks the drawn connection.
     - stability row, LVS and its fault.
