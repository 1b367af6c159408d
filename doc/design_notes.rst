Design notes
============

These notes explain prelna as it stands after the core, bias and tuning
rework. Every figure here comes from the schematic (kit devices only in the
core, estimated wire loads in the other leaves, no layout), and each table
names the run that made it. The block testbenches in ``benches/blocks/`` are
run with ``benches/blocks/run DECK CORNER TEMP VDD PASSIVES`` (for example
``benches/blocks/run benches/blocks/core_dc.spice ss -40 1.62 high``) and
are not part of CI.

How the core works
------------------

The common-gate device XMCG (W=120, L=0.15) matches RFIN through the 11 pF
coupling capacitor. Its current is set by the sink on IN, a short device
XMSINK over about 120 ohm of poly (XRSINK) that carries most of the sink's
headroom, so the sink's noise is close to that of the resistor. The cascode XMCAS keeps
the load node's resistance out of the input match, and a degenerated PMOS
mirror, the bleed XMBL, returns most of the CG current into the cascode's
source, so that only a few hundred microamps of DC reach LOAD.

Every bias of the core comes from prelna_bias, which holds a constant-gm
reference (XMR1, XMR2 and XRR, a ratio of 4 at L=0.5) with a start-up
branch. XMCG has 80 times the W/L of XMR1 and runs at 100 times its
current, so its gm follows 1/XRR rather than the mobility. The sink's gate
NS comes from a 1/50 replica of the sink and its resistor, and the CG gate VG
from a replica of the CG at 1/80 of its width and 1/100 of its current,
stacked on a resistor, which puts IN near 0.4 V. The IREF pin still feeds
NB, which the buffer, the detector and the follower's source current use.

The load is a gyrator. Its transconductor is 43 slices of one unit (W=3, L=0.15) that share their gate G3, their
source S3 and one degeneration resistor XR3. G3 is AC-coupled from LOAD by
XCC3 and biased from VB3, a one-slice replica in prelna_bias, so every
slice carries the same current at every code. Each slice's drain goes
through a switch to X or to the dump node DM. Twelve slices always go to X;
the code steers the other 31 in binary groups (1, 2, 4, 8 and 16). The gm
that reaches X is therefore (12 + code) units, while the slices' current,
their gate capacitance on LOAD and the level of their drains do not change
with the code. The switch gates swing between VSS and VSW, a rail about
0.55 V above a switch's Vgs, which holds each slice's drain at one level in
both states.

X's DC balance must not depend on the code, since the follower's gate is
AC-coupled from X. The current dumped into DM is mirrored twice (XMDD, XMDM,
XMDN, XMDX with the cascode XMDC) and sunk from X again, so X always carries
all 43 slices' current. The pull-up XMPX is a diode for DC through XRXF and a
current source at RF; its gate is shifted down by XMXS to lift X. Both
mirror gates in the dump path have an RC of about 1 ns, which passes a code
change and keeps the dumped slices' signal and the mirrors' noise off X.

The follower XMF is a PMOS in its own n-well with its body on its source
SF. It senses X through XCCF and drives LOAD through the degeneration XRDEG.
Its source current comes from XMFS, a degenerated PMOS mirror of IREF, and
its gate bias VGF comes from a 1/40 replica of the follower hung about 0.5 V
under VDD, so SF sits at that drop at every corner and
LOAD rises with VDD. LOAD therefore sees an inductance C_X/(gm3 Gm2) in
parallel with the follower's loss Gm2.

The pair XM1A/XM1B cancels part of that loss. XM1A senses LOAD through XCC1,
XM1B's drain is on LOAD, and the tail is a poly resistor XRT, which makes a
quarter of the noise of a MOS tail at the same drop. VPAIR comes from a
1/10 replica of one pair device over 20 times XRT, so the pair's current
follows the constant-gm reference, and m holds with the follower's loss.

The DAC leaf now holds only the code inverters and the drives of the slice
switches, B0 to B4 and BB0 to BB4, on the VSW rail.

The core holds kit devices only (34 MOS, poly resistors and MIM capacitors).
Its wiring capacitance comes with the extracted layout; the schematic runs
leave it out, so about 20 to 30 fF on LOAD and 10 to 20 fF on X are still to
come and will lower the centre frequency by a few percent.

DC operating point
------------------

From ``benches/blocks/core_dc.spice`` on the schematic (commit 280ca96), with
the code pins
all low (code 0) and all high (code 31), at the four corners and three
crossings. The passives column is the kit's resistor and capacitor corner.
Each cell gives code 0 / code 31.

Margin over saturation, |Vds| - |Vdsat| in mV:

.. list-table::
   :header-rows: 1

The stack at slow_cold closes with IN at 0.34 V, the CG 74 mV and the sink
99 mV above saturation, and the cascode 630 mV above, which covers the load
node's 250 mV swing. Every device there is at least 50 mV above saturation
at codes 0 and 31 except the follower's source XMFS, which is 93 mV inside
triode at slow_cold and 53 mV at slow_hot, because its gate bias puts SF a
fixed 0.5 V under VDD while it carries 2.1 to 3.1 mA of the IREF mirror; the
rf bench still shows P1dB at -25.9 and -25.5 dBm there. XMD4 sits at the edge
(-4 mV) at slow_hot, code 0. XMDD and XMDC carry no current at code 31, so
their margins there mean nothing.

Branch currents in mA:

   * - Device
     - tt, 27 C, 1.8 V
     - ss, -40 C, 1.62 V, high
     - ss, 85 C, 1.62 V, high
     - ff, -40 C, 1.98 V, low
     - ff, 85 C, 1.62 V
     - ss, 27 C, 1.8 V, low
     - ff, 27 C, 1.8 V, high
   * - XMCG, CG
     - 100 / 100
     - 74 / 74
     - 42 / 42
     - 159 / 159
     - 97 / 97
     - 64 / 64
     - 142 / 142
   * - XMSINK, sink
     - 110 / 110
     - 99 / 99
     - 56 / 56
     - 120 / 120
     - 89 / 89
     - 102 / 102
     - 115 / 115
   * - XMCAS, cascode
     - 488 / 488
     - 630 / 630
     - 226 / 226
     - 801 / 801
     - 267 / 267
     - 317 / 317
     - 587 / 587
   * - XMBN, bleed reference
     - 506 / 506
     - 273 / 273
     - 258 / 258
     - 742 / 742
     - 487 / 487
     - 326 / 326
     - 661 / 661
   * - XMBL, bleed
     - 755 / 755
     - 804 / 804
     - 523 / 523
     - 1018 / 1018
     - 552 / 552
     - 653 / 653
     - 797 / 797
   * - XM3O, offset slices
     - 153 / 153
     - 109 / 108
     - 120 / 121
     - 172 / 173
     - 157 / 157
     - 126 / 126
     - 171 / 171
   * - XM34, 16-unit slices
     - 140 / 153
     - 100 / 108
     - 93 / 121
     - 166 / 173
     - 143 / 157
     - 104 / 126
     - 163 / 171
   * - XMSO, offset switch
     - 454 / 453
     - 234 / 205
     - 237 / 239
     - 639 / 640
     - 416 / 402
     - 308 / 307
     - 567 / 569
   * - XMX4, bit 4 switch to X
     - 562 / 453
     - 318 / 205
     - 394 / 239
     - 705 / 641
     - 530 / 402
     - 459 / 307
     - 642 / 569
   * - XMD4, bit 4 switch to DM
     - 250 / 1410
     - 90 / 1098
     - -4 / 1211
     - 528 / 1520
     - 212 / 1208
     - 57 / 1375
     - 429 / 1425
   * - XMPX, X pull-up
     - 454 / 455
     - 745 / 753
     - 356 / 355
     - 612 / 611
     - 267 / 271
     - 470 / 470
     - 440 / 440
   * - XMDD, dump diode
     - 713 / -39
     - 911 / 205
     - 679 / -53
     - 762 / 82
     - 508 / -51
     - 802 / -17
     - 617 / -42
   * - XMDX, dump sink at X
     - 164 / 772
     - 144 / 529
     - 127 / 724
     - 213 / 688
     - 179 / 682
     - 132 / 791
     - 194 / 675
   * - XMDC, its cascode
     - 440 / 75
     - 210 / -34
     - 220 / -52
     - 626 / 292
     - 400 / 128
     - 291 / -44
     - 554 / 250
   * - XMF, follower
     - 1155 / 1155
     - 1194 / 1194
     - 962 / 962
     - 1348 / 1348
     - 885 / 885
     - 1131 / 1131
     - 1143 / 1143
   * - XMFS, follower source
     - 61 / 61
     - -93 / -93
     - -53 / -53
     - 191 / 191
     - 88 / 88
     - 65 / 65
     - 81 / 81
   * - XM1A, pair
     - 1401 / 1401
     - 1301 / 1301
     - 1134 / 1134
     - 1668 / 1668
     - 1211 / 1211
     - 1325 / 1325
     - 1452 / 1452
   * - XM1B, pair
     - 782 / 782
     - 874 / 874
     - 463 / 463
     - 1088 / 1088
     - 556 / 556
     - 610 / 610
     - 885 / 885

The follower keeps 1.30 to 1.95 mA at every corner and code, above the floor
of 1.16 mA. The X pull-up carries all slices' current at both codes, and the
dump sink at X matches the dump diode within 2% except at slow_cold (15%).

Node levels in V:

.. list-table::
   :header-rows: 1

X moves by under 3 mV from code 0 to 31 at tt and at ss, 85 C, and by 30 mV
at ss, -40 C. LOAD, SF, GF, the gate biases and the supply current at a
given code do not depend on the code except through the dump path.

Input match
-----------

The CG's gm + gmb from ``core_dc`` and S11 from the rf bench (Results at
the corners):

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_t (mS)
     - gm_t Rs
     - S11 max, 2.40 to 2.48 GHz (dB)
   * - tt
     - 20.7
     - 1.04
     - -10.6
   * - slow_cold
     - 19.6
     - 0.98
     - -10.6
   * - slow_hot
     - 18.6
     - 0.93
     - -9.7
   * - fast_cold
     - 25.9
     - 1.30
     - -10.6

gm_t Rs sits at 0.93 to 1.30, below the 1.1 to 1.6 aimed at. A larger CG
lowered S11 (150 um gave -9.6 dB at tt against -10.2 dB at 120 um), because
the shunt capacitance on IN, not the input resistance, limits the match: at
tt the input impedance at RFIN is about 39 - j29 ohm, and with the CG's and
the sink's junctions removed S11 improves by only 0.4 dB. The pad and the
coupling capacitor's bottom plate on RFIN and the CG's Cgs on IN carry most
of the reactance.

Load-node tank
--------------

From ``benches/blocks/core_tank.spice`` (schematic, commit 280ca96): a 1 A
AC current into LOAD with RFIN and RFOUT terminated, C_L =
(dB/dw)/2 where the susceptance B crosses zero, Rp = 1/G there and
Q_L = w C_L Rp. m is the tank's loss over its net conductance at code 13,
with the pair's sensing gate shorted for AC.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, code 1 (GHz)
     - f0, code 13 (GHz)
     - f0, code 30 (GHz)
     - code 30 / code 1
     - Q_L at code 13
     - m at code 13
   * - tt, 27 C, 1.8 V
     - 1.91
     - 2.59
     - 3.26
     - 1.71
     - 1.92
     - 1.64
   * - ss, -40 C, 1.62 V, high
     - 1.60
     - 2.15
     - 2.70
     - 1.69
     - 1.69
     - 1.62
   * - ss, 85 C, 1.62 V, high
     - 1.56
     - 2.11
     - 2.66
     - 1.70
     - 1.86
     - 1.66
   * - ff, -40 C, 1.98 V, low
     - 2.11
     - 2.86
     - 3.63
     - 1.72
     - 1.95
     - 1.97

Codes 1 to 30 span 1.69 to 1.72 at every corner, against 1.30 in the first
cut, and the centre at a fixed code spreads by 1.36 over the corners (2.86
to 2.11 GHz at code 13). Codes 3 to 28 span about 1.6, which covers 1.1 times
that spread. m stays between 1.62 and 1.97. The spread that is left comes
mostly from the poly corner, since every gm follows 1/XRR: the slow corners
have high resistors and high capacitors together.

The trim chose code 10 at tt, 23 at slow_cold and slow_hot and 5 at
fast_cold (Results at the corners). One code moves the centre by about 2.3% at code 10.
S21 at 2.44 GHz peaks where the tank's own f0 is near 2.5 GHz, above 2.44
GHz, because Rp grows with the code and the input network tilts the
response.

Noise
-----

From ``benches/blocks/core_noise.spice`` (schematic, commit 280ca96) at the
trimmed code (code 10 at
tt, code 23 at ss, 85 C, 1.62 V, high passives), with the 50 ohm source at
290 K and the output load noiseless; shares of F - 1 by device.

.. list-table::
   :header-rows: 1

   * - Device
     - tt, code 10
     - slow_hot, code 23
   * - XMCG, the CG device
     - 1.58
     - 2.12
   * - the buffer (XMS and the rest)
     - 1.00
     - 0.85
   * - XMDX and XRDX, the dump sink at X
     - 1.39
     - 0.68
   * - XMPX and XRPX, the X pull-up
     - 1.26
     - 0.83
   * - the slices XM3O, XM30 to XM34
     - 1.55
     - 1.12
   * - XRDEG, the follower's degeneration
     - 0.61
     - 0.80
   * - XM1A, XM1B, XRT, XRSA, XRSB, the pair
     - 0.90
     - 1.16
   * - XMF and XMFS, XRFS, the follower
     - 0.88
     - 0.66
   * - XMBL and XRBL, the bleed
     - 0.58
     - 0.62
   * - XMCAS, the cascode
     - 0.29
     - 0.55
   * - XMSINK and XRSINK, the sink
     - 0.37
     - 0.37
   * - everything else
     - 0.36
     - 0.53
   * - total F - 1 (noise figure)
     - 10.8 (10.7 dB)
     - 10.3 (10.5 dB)

The sink now costs 0.37 against 0.97 in the first cut, inside its budget of
0.3 to 0.35 only at its limit. The X node costs far more than planned: the
pull-up, the dump sink and the slices together reach 4.2 at tt, because the
X node's capacitance is small (about 125 fF) and its noise reaches LOAD
multiplied by Gm2/(w C_X), near 0.8. The CG costs 1.6 to 2.1 at gm_t Rs of
about 1. The row misses by about 3.5 dB.

Design failures and their fixes
-------------------------------

Gyrator Vgs stack does not fit 1.62 V.
  The classic gyrator (NMOS transconductor on LOAD, NMOS follower from X back
  to LOAD) needs X near two gate-source voltages. We AC-couple both the
  transconductor and the follower, which frees every gate to sit where its
  own bias wants. An NMOS follower from VDD, even in an isolated p-well,
  still left LOAD near 0.6 V at ss, -40 C, 1.62 V, where the CG and its
  cascode need about 1 V with the load node's swing. The follower is now a
  PMOS in its own n-well whose source is held about 0.5 V under VDD.

Starved cascode.
  A bleed that returned 1.19 of the CG's 1.29 mA left the cascode with 0.1 mA
  and a gm of 2 mS, so only 39% of the signal current reached LOAD and every
  later noise source counted 2.6 times over. The bleed now returns 0.7 mA
  and the cascode is narrower.

Noise of X amplified into LOAD.
  With about 100 fF at X, noise current at X reaches LOAD multiplied by
  Gm2/(w C_X), which was above 1: XM3 alone contributed 12 of F - 1 and the
  noise figure was 16 dB. XM3 now runs at 4 times the DAC current, the loss
  Gm2 is lower (more degeneration), and the mirrors' gates (PBD, ITUNE) are
  bypassed. The noise figure was then 9.6 dB. With the steered slices, the
  pull-up and the dump sink at X (about 125 fF) the X node again costs about
  4 of F - 1 (Noise).

Bias mirror noise through undecoupled gates.
  The bleed's mirror gate carried the noise of its diode straight into the
  bleed. It is bypassed by a MIM capacitor to VDD, and every bias that the
  constant-gm reference hands to the core is filtered in prelna_bias.

Slow detector after a code change.
  The follower's gate is AC-coupled from X through 0.8 pF and biased through
  21 kohm; X's DC level moves with the code, so the follower's gate took
  tens of nanoseconds to settle and so did the detector. Now no gate that is
  AC-coupled or biased through a large resistor follows the code: G3, GF and
  G1 take fixed biases, X's level moves by under 3 mV from code 0 to 31, and
  the only RCs that carry a code-dependent level are the dump mirror's gate
  filters (about 1 ns each). The trim bench still reports that the detector
  never settles within its band (99.9 ns, the window length, at tt): the
  levels two codes from the peak differ by only 0.4 to 0.9 mV at Q_L near 2,
  so the band is about 0.2 mV. The row stays open.

Transient stalls.
  The stepped-power transient stopped with "timestep too small" when the code
  pins were driven by ideal sources with no resistance, and the stability
  deck crawled through some code changes with the default sparse solver. The
  code pins now always see 1 kohm, as a tester's would, and the stability
  deck uses KLU (which is kept out of every noise run).

Noise source at the wrong temperature.
  ngspice 45 reads ``temp=16.85`` on a resistor as 317 K at every circuit
  temperature, so the first noise figures were 0.3 dB optimistic at tt. The
  source resistor now takes ``dtemp`` from the corner's temperature, and
  ``tests/test_noise_source.py`` checks 290 K at -40, 27 and 85 C.

Start-up stalled at fast_cold.
  During the supply ramp at fast_cold the follower's source runs a few
  millivolts above the rising VDD and forward-biases its p-well to deep
  n-well junction. With the kit's parasitic pw2dn model ngspice stalled 460 ns
  into the ramp and never finished. The kit's pw2nd diode in its place let the
  ramp finish but slowed every transient about 14 times (the stability deck
  took over 25 minutes a run). The junction was then stood in by its 88 fF
  as a plain capacitor. The follower is now a PMOS in its own n-well with no
  deep n-well, so the core holds no such stand-in, and the extracted layout
  brings the n-well's own junction. Start-up settles in 540 ns at fast_cold
  (``signoff sim signoff/prelna.toml startup --corner fast_cold``, commit
  a9006b5).

Tuning range short of the corners.
  Tuning one transconductor's current moved its gm only as the square root
  of the current, and codes 1 to 30 spanned 1.30. The DAC now steers slices
  of one density and one gate bias, so gm at X follows the number of units,
  and codes 1 to 30 span 1.69 to 1.72 at every corner (core_tank).

Slices' DC demand at X moving with the code.
  Steering the slices between X and a dump made X's DC demand follow the
  code. A pull-up mirrored from the old DAC's current missed it by 10% at tt
  and 40% at ss, -40 C, because DAC units of W=1 and slices of W=3 per finger
  differ by the narrow-width threshold shift, and X moved by up to 0.4 V over
  the codes. The dump current is now mirrored back to X, so X carries all
  slices' current at every code, and the pull-up is a diode for DC only. With
  the dump mirror at a ratio of one X moves by under 3 mV from code 0 to 31
  at tt and ss, 85 C (core_dc).

Dump mirror noise on X.
  The first dump mirror filtered only its PMOS gate, and its NMOS stage
  (1:8) carried its own noise straight to X: XMDN and XMDX together cost
  about 3.7 of F - 1 at tt. Each mirror gate now has its own 1 ns RC.

Constant-gm reference off its design point.
  With XMR1 and XMR2 at L=0.15 the DIBL of XMR2, whose drain moves with
  VDD, changed the effective ratio of 4 with the corner, and the CG's
  gm_t ran from 19 mS at ss, 85 C to 28 mS at ff, -40 C. At L=0.5 the spread
  is 19 to 26 mS, and most of what is left is the poly corner, since gm
  follows 1/XRR.

Reference stuck at start-up.
  At ss, -40 C a start-up device of W=1, L=0.15 between PG and NA held both
  nodes together in a second operating point with no current. The injecting
  device is now long (L=2) and its release device wide (W=10), so the
  reference leaves that state at every corner (core_dc, startup bench).

Output conductance at X.
  The X pull-up at L=0.15 carried the slices' 2 to 3 mA with an output
  conductance of about 2 mS, which, transformed to LOAD by C_L/C_X, was the
  largest loss of the tank and held Q_L near 1.4 at tt. At L=0.3 it is a
  third of that.

Follower starved at slow_cold.
  The constant-gm current falls about 20% with the poly at slow_cold, and
  the follower, which also passes the cascode's and XM1B's DC into LOAD, kept
  only 0.62 mA; P1dB was -30.9 dBm there. Its source current is now a
  mirror of IREF and the follower keeps 1.2 to 1.5 mA at every corner
  (P1dB -25.9 dBm at slow_cold).


Buffer gain against input capacitance.
  The follower's gain into 50 ohm is 0.31 at 39 fF of input capacitance
  (``benches/blocks/buf_ac.spice``). A gain of 0.5 needs about 95 fF on LOAD,
  which would cost more in Q and gain than it returns, so S21 is lower than
  the architecture's estimate.

Detector with too little gain.
  A source-follower peak detector gives only about a^2/(4 n^2 Vt) for small
  tones, so the detector has three gain stages (29 dB at tt) ahead of it, with
  PMOS loads at L=0.15 so that they keep their current at ss, -40 C.

Results at the corners
----------------------

From ``signoff sim signoff/prelna.toml BENCH --corner CORNER`` on the
schematic of commit 280ca96. The rf bench trims with the test mode first and
measures at the code it chose.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - trimmed code (rf bench)
     - 10
     - 23
     - 23
     - 5
   * - S11 max, 2.40 to 2.48 GHz (dB)
     - -10.6
     - -10.6
     - -9.7
     - -10.6
   * - S21 at 2.44 GHz (dB)
     - 7.8
     - 9.1
     - 8.9
     - 8.8
   * - noise figure (dB)
     - 10.7
     - 8.5
     - 10.5
     - 9.9
   * - input P1dB (dBm)
     - -20.9
     - -25.7
     - -26.0
     - -24.1
   * - gain of the -40 dBm transient (dB)
     - 7.8
     - 9.0
     - 8.9
     - 8.7

The trim bench at tt chose code 10 with a code error of 0, and over ten
mismatch samples codes 7 to 15 with a code error of at most 1. The
detector's settling is 99.9 ns at tt (missed). The kicked decay over 25, 50
and 100 ohm is at most 13.3 ns at tt, 9.2 ns at slow_cold, 10.0 ns at
slow_hot and 14.2 ns at fast_cold, and 14.3, 9.6, 13.2 and 14.9 ns over the
mismatch samples. The worst case is the jump to code 16, where every bit of
the slice switches flips. Start-up settles in 651 ns at tt, 949 ns at
slow_cold and 540 ns at fast_cold (commit a9006b5), and the power at tt,
code 31 is 24.8 mW.

Rows still missed, and the attempts on them
--------------------------------------------

Each attempt names what changed and the figure before and after at the
worst corner, from ``signoff sim signoff/prelna.toml rf --corner CORNER``
on the schematic.

S21 and the -40 dBm gain at tt (at least 10 dB), best 10.9 dB, now 7.8 dB.
  1. Pair current up 17%: 7.9 to 8.9 dB at tt, but P1dB at slow_hot fell
     from -30.2 to -31.8 dBm.
  2. Offset from 24 to 12 units with 30% more current a unit, which moved
     the tt trim to code 15: 10.9 dB at tt, but slow_hot ran out of codes
     (31) at a P1dB of -32.2 dBm.
  3. Follower source current up 14%, pair down 14%, XRDEG from 270 to 240
     ohm, to hold P1dB: 8.0 dB at tt, P1dB at slow_hot -27.2 dBm.

  S21 is 2 Abuf Rp a/(Rs + Rin), where a is the share of the CG's signal
  that passes the cascode. The buffer passes 0.31 into 50 ohm (about
  -10 dB), and DCG keeps a third of the signal, since the CG's output
  conductance (2.3 mS at its low Vds) and about 140 fF stand against the
  cascode's 6 to 8 mS. Q_L was about 2 at tt but 3 to 4 at the slow corners
  while the follower was starved there, so every step that raised the gain
  at tt broke P1dB at slow_hot first. With the follower's current raised,
  Q_L is 1.7 to 1.95 at code 13 at every corner and the gain is 7.8 to
  9.1 dB. The buffer at its planned gain of 0.6 adds 5.7 dB at every corner
  without moving the core's compression, which the rf bench shows 5 to 9 dB
  above the limit.

S11 at slow_hot (at most -10 dB), best -9.8 dB, now -9.7 dB.
  1. CG from 150 to 120 um with more cascode current: -9.6 to -10.2 dB at
     tt, -8.7 to -9.1 dB at slow_hot.
  2. Coupling capacitor from 74 to 90 um square: -9.6 to -9.7 dB at tt
     (worse), since its bottom plate adds to RFIN's shunt capacitance.
  3. Sink from 75 to 50 um: -9.6 to -9.0 dB at tt (worse), the sink near
     triode.

  The match is held by shunt capacitance (Input match), and gm_t Rs falls
  to 0.93 at slow_hot, where the poly is high.

Noise figure (at most 7 dB), best 8.5 dB at slow_cold, now 10.7 dB at tt.
  1. The dump mirror's NMOS gate filtered as well as its PMOS gate, the
     pair's tail made a poly resistor and the reference moved to L=0.5: 12.1
     to 9.4 dB at tt.
  2. X pull-up at L=0.3 with the slices' offset and current retuned: 10.1
     to 9.8 dB at tt.
  3. CG and sink at 75 rather than 100 times the reference, for power: 10.6
     to 11.2 dB at tt, taken back (10.5 dB).

  The X node costs about 4 of F - 1 (Noise). Its capacitance must grow with
  the slices' gm to bring that down, which the power row does not allow
  with the buffer's 5.8 mA.

Detector settling (at most 15 ns), 99.9 ns at tt.
  No attempt on the core's side changed it once X held its level (Design
  failures, Slow detector after a code change).

Not run yet
-----------

Start-up at slow_hot, the trim bench at corners other than tt (the rf bench
trims at each corner itself), the rf bench at the crossings, and the trims
with RFOUT open, RFIN open and the tone 6 dB lower have not been run on the
reworked core.
