Design notes
============

These notes explain the first cut of prelna as it stands at the typical
corner. Every figure here comes from the schematic (estimated wire loads, no
layout), at tt, 1.8 V and 27 C unless its table names other corners. Each
table names the testbench that made it;
the block testbenches in ``benches/blocks/`` are run with
``benches/blocks/run DECK tt 27 1.8`` and are not part of CI.

How the core works
------------------

The common-gate device XMCG (W=96, 1.1 mA) matches RFIN through the 11 pF
coupling capacitor. Its drain current goes through the cascode XMCAS to the
load node LOAD. A degenerated PMOS mirror, the bleed XMBL, returns about
0.7 mA of the CG current into the cascode's source, so only 0.4 mA of DC
reaches LOAD.

The load is a gyrator. XM3 senses LOAD through a 100 fF capacitor and drives
node X through its own cascode. X is a small capacitance (the follower's gate
network, XM3C's drain and a 8 fF trim capacitor) with RX and the PMOS mirror
XMPX as its DC load. The follower XMF senses X through 0.8 pF and drives LOAD
through the degeneration resistor XRDEG, so LOAD sees an inductance
L = C_X / (Gm2 gm3) in parallel with the follower's loss Gm2. The follower
sits in an isolated p-well with its body on its source, which keeps it clear
of body effect and lets LOAD sit at 0.79 V with the follower's gate at VDD.

The source-coupled pair XM1A/XM1B cancels part of the loss. XM1A senses LOAD,
XM1B's drain is on LOAD, so the pair returns a current that rises as LOAD
falls: a negative conductance. Its tail and the follower's own sink are both
mirrors of NB, and the DAC tunes only XM3. The cancelled share therefore does
not move with the code.

The DAC sinks (14 + code) units of about 9 uA from ITUNE. The core mirrors
that current into XM3 (4 times) and into the X pull-up (3.5 times), so the
gyrator's transconductance and the centre frequency follow the code.

DC operating point
------------------

From ``benches/blocks/core_dc.spice`` at tt, whole chip, code pins all low
(code 0) and all high (code 31). Node voltages in V, currents in mA.

.. list-table::
   :header-rows: 1

   * - Node or device
     - Code 0
     - Code 31
   * - IN
     - 0.235
     - 0.235
   * - DCG (CG drain, cascode source)
     - 0.533
     - 0.533
   * - LOAD
     - 0.790
     - 0.790
   * - SF (follower source)
     - 1.077
     - 1.077
   * - X
     - 1.253
     - 1.219
   * - D3 (XM3 drain)
     - 0.590
     - 0.524
   * - TAIL (pair)
     - 0.310
     - 0.310
   * - ITUNE
     - 0.858
     - 0.648
   * - VG, VCAS, VPAIR
     - 1.059, 1.408, 1.082
     - same
   * - CG current
     - 1.098
     - 1.098
   * - cascode current (to LOAD)
     - 0.395
     - 0.395
   * - bleed (balancing) current
     - 0.703
     - 0.703
   * - follower current
     - 1.134
     - 1.134
   * - follower's own sink
     - 0.630
     - 0.630
   * - XM3 current
     - 0.497
     - 1.253
   * - X pull-up current
     - 0.301
     - 1.045
   * - pair, XM1A / XM1B
     - 0.233 / 0.109
     - same
   * - chip supply current
     - 9.82
     - 10.81

The follower carries 1.13 mA at both codes, above the floor of 1.0 mA. The
smallest margins over saturation are the sink on IN (Vds 0.234 V against
Vdsat 0.182 V) and the cascode (0.257 V against 0.098 V). The DC level of LOAD
does not move with the code. The pair is unbalanced (XM1A carries twice
XM1B's current) because XM1A's drain is at VDD and XM1B's at LOAD, so its
negative conductance is about 1.0 mS rather than the 1.4 mS of a balanced
pair. The other corners are not tabulated yet. A hand estimate at ss, -40 C
and 1.62 V puts LOAD near 0.51 V, which leaves the cascode about 30 mV above
saturation, so this DC scheme will need rework for slow_cold.

Load-node tank
--------------

From ``benches/blocks/core_tank.spice`` at tt: a 1 A AC current into LOAD
with RFIN and RFOUT terminated, C_L = (dB/dw)/2 at the frequency where the
susceptance B crosses zero, Rp = 1/G there, and Q_L = w C_L Rp.

.. list-table::
   :header-rows: 1

   * - Code
     - f0 (GHz)
     - C_L (fF)
     - Rp (ohm)
     - Q_L
   * - 1
     - 1.976
     - 182
     - 1050
     - 2.37
   * - 13
     - 2.293
     - 182
     - 996
     - 2.62
   * - 30
     - 2.560
     - 180
     - 908
     - 2.63

C_L is inside the budget of 200 fF. It is made of the buffer's input
(39 fF from ``benches/blocks/buf_ac.spice``), XM3's gate through its 100 fF
coupling capacitor, the pair's gate and XM1B's drain, the cascode's drain, the
follower's source side through XRDEG and 25 fF of estimated wiring. This
split is by device size; only the total was simulated.

The load-node resonance sits about 0.15 GHz below the S21 peak, because the
input network and the buffer shape the response too: S21 at 2.44 GHz peaks at
code 13 (trim bench, tt), where the tank alone resonates at 2.29 GHz.

Codes 1 and 30 span 2.560/1.976 = 1.30 in centre frequency. That is below the
1.7 that the temperature range needs (second review, case 4): XM3's gm rises
only from 6.9 to 13.1 mS while its current rises 2.5 times, because it runs
near strong inversion. This is listed with the trimmed-code rows.

The pair's cancellation ratio m, the tank's loss over its net conductance, is
measured by ``benches/blocks/core_pair.spice`` at code 13 (schematic, run with
``benches/blocks/run`` at each corner): the real part of the load node's
admittance at the tank's own f0, once as built (G_net) and once with the pair's
sensing gate G1 shorted to ground for AC by 1 nF, which leaves its DC point and
M1B's output resistance in place (G_loss).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - G_loss (mS)
     - G_net (mS)
     - m
   * - tt, 27 C, 1.8 V
     - 2.29
     - 1.86
     - 1.00
     - 1.85
   * - ss, -40 C, 1.62 V
     - 2.16
     - 2.11
     - 1.13
     - 1.86
   * - ss, 85 C, 1.62 V
     - 1.80
     - 2.61
     - 1.78
     - 1.47
   * - ff, -40 C, 1.98 V
     - 2.85
     - 2.22
     - 1.10
     - 2.03

m stays between 1.5 and 2.0, below the loaded Q of about 2.7 at which the
noise floor of the inductor and pair is lowest, and it falls at slow_hot,
where the loss grows faster than the pair's conductance (DR4). The operating
point alone had suggested 2.7 with the follower as the only loss; the other
losses (XM3's gate network, the cascode's output, the series loss at X) make
up the difference.

Noise
-----

From ``benches/blocks/core_noise.spice`` at tt, code 13, with the 50 ohm
source at 290 K and the output load noiseless; the shares are of F - 1,
from ``benches/blocks/noise_table.py`` (``python3 -m benches.blocks.noise_table
RUN_LOG``). The noise figure is 9.65 dB, the
same as the rf bench's 9.65 dB at tt in the last CI run.

.. list-table::
   :header-rows: 1

   * - Device
     - Share of F - 1
   * - XMCG, the CG device
     - 2.20
   * - XM3, the gyrator's transconductor
     - 1.30
   * - XMSINK, the sink on IN
     - 0.97
   * - XRDEG, the follower's degeneration
     - 0.52
   * - XMPX, the X pull-up
     - 0.50
   * - XRBL, the bleed's degeneration
     - 0.38
   * - XMCAS, the cascode
     - 0.36
   * - XM1B and the tail XMT
     - 0.36 and 0.29
   * - XMBL, the bleed
     - 0.24
   * - the buffer's sink, XMF, XM1A, XMSF
     - 0.23, 0.23, 0.17, 0.11

The CG device alone costs more than the architecture's budget of 1.0, and
with its sink gives F - 1 of about 3.2 before the active inductor is counted.
In this PDK's model the channel noise of the short devices corresponds to a
gamma near 2, not the 1 that the budget assumed. The row is out of reach with
this input stage. The routes to try next are a longer CG device at lower
current density, a sink with more overdrive (which needs headroom that 1.62 V
does not give), and a larger C_X with a larger gm3, since XM3's share falls as
(w C_L)^2/gm3.

Design failures and their fixes
-------------------------------

Gyrator Vgs stack does not fit 1.62 V.
  The classic gyrator (NMOS transconductor on LOAD, NMOS follower from X back
  to LOAD) needs X near two gate-source voltages. We AC-couple both the
  transconductor and the follower and put the follower in an isolated p-well,
  which frees every gate to sit where its own bias wants.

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
  bypassed. The noise figure is now 9.6 dB.

Bias mirror noise through undecoupled gates.
  The bleed's mirror gate and ITUNE carried the noise of their diodes straight
  into the bleed and the X pull-up. Both are now bypassed by MIM capacitors
  to VDD.

Slow detector after a code change.
  The follower's gate is AC-coupled from X through 0.8 pF and biased through
  21 kohm; X's DC level moves with the code, so the follower's gate took
  tens of nanoseconds to settle and so did the detector. Cutting the gate
  resistors to 3.5 kohm settled X in 10 ns but loaded the gyrator so much that
  Q and the detector swing collapsed (8 mV over all codes). The follower's
  gate resistor is now 9 kohm (7 ns). The detector still settles in more than
  15 ns after the jumps to codes 0 and 31, because neighbouring codes near the
  peak differ by less than 1 mV, so the band is a fraction of a millivolt.
  The row stays open.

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
  took over 25 minutes a run). The junction is now its 88 fF as a plain
  capacitor, since it stays reverse-biased in operation; start-up then
  settles in 211 ns at fast_cold and 456 ns at tt
  (``signoff sim signoff/prelna.toml startup --corner fast_cold``).

DAC into a weak load.
  A PMOS diode of W=20, L=0.5 needs about 1.5 V of gate drive at 400 uA,
  which pulled ITUNE below the DAC's working floor. The core's ITUNE diode is
  L=0.15 (ITUNE at 0.86 to 0.65 V at tt). At ss, -40 C it is at 0.32 V at
  code 31, below the 0.4 V the DAC was designed for; this waits for the
  corners.

Buffer gain against input capacitance.
  The follower's gain into 50 ohm is 0.31 at 39 fF of input capacitance
  (``benches/blocks/buf_ac.spice``). A gain of 0.5 needs about 95 fF on LOAD,
  which would cost more in Q and gain than it returns, so S21 is lower than
  the architecture's estimate.

Detector with too little gain.
  A source-follower peak detector gives only about a^2/(4 n^2 Vt) for small
  tones, so the detector has three gain stages (29 dB at tt) ahead of it, with
  PMOS loads at L=0.15 so that they keep their current at ss, -40 C.

Not run yet
-----------

The corners and crossings outside CI, the trims with RFOUT open, RFIN open
and the tone 6 dB lower, the DC table at the other corners, and a direct
measurement of m have not been run.
