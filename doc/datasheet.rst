prelna datasheet
================

prelna is a low-noise amplifier for the 2.40 to 2.48 GHz band on SKY130,
built at transistor level from nfet_01v8 and pfet_01v8 with the PDK's MIM
capacitors and poly resistors, and no inductor. A common-gate stage matches
the 50 ohm input with its own transconductance, which a constant-gm reference
holds over the corners. Its load is an active inductor, a gyrator made of a
sliced transconductor and a PMOS follower, whose loss a cross-coupled pair
cancels, so the load node is a resonator that a 5-bit code tunes. A follower
with a shunt-feedback sink drives 50 ohm. A test mode lets a tester centre
the amplifier on 2.44 GHz with a CW tone and a DC voltmeter, and the code it
finds is then applied in normal mode.

The core (input stage, active inductor and pair) is drawn, and every figure
marked extracted comes from its capacitance-only extraction, with the other
blocks as schematics with estimated wire loads.

Block diagram
-------------

::

   RFIN --[cin: 11 pF]--+-- IN --[core: CG, degenerated sink]-- LOAD --[core: slices G3 -> X -> PMOS follower, pair]
                        |                                         |                 ^ code steering
   TEST_IN --[inj: switch, 18.6 fF]                               +--[buf: follower, shunt-feedback sink]-- RFOUT
   TEST_EN ---'                                                               |
   IREF --[bias: constant-gm reference, replicas]                             +--[det: 3 gain stages, peak detector]-- DET_OUT
                          CODE4..CODE0 --[dac: inverters, switch drives]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - one supply, 1.62 to 1.98 V
   * - RFIN
     - input
     - RF input, 50 ohm, AC-coupled on chip
   * - RFOUT
     - output
     - drives 50 ohm in parallel with 200 fF of pad, DC-blocked off chip
   * - IREF
     - input
     - 10 uA reference current sunk by the chip (buffer, detector, the follower's source current and the X pull-up's level shift)
   * - CODE4 to CODE0
     - input
     - tuning code, static CMOS levels, CODE4 is the MSB
   * - TEST_EN
     - input
     - high selects test mode
   * - TEST_IN
     - input
     - test tone, 50 ohm
   * - DET_OUT
     - output
     - detector level, for a load of 1 pF and 1 Mohm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current into IREF
     - 10 uA
   * - RF source and load
     - 50 ohm, with 200 fF of pad on RFIN and on RFOUT
   * - Code pins
     - 0 or VDD, static in normal mode

The specification's rows are judged at four corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - fast_cold
     - ff
     - 1.98 V
     - -40 C
     - low

Electrical characteristics
--------------------------

Every row is judged at the code that the amplifier's own test-mode trim chose
at that corner. Each cell gives schematic / extracted / model where the row has
all three, and a dash where a run does not give the figure. The runs are:

- schematic: ``signoff sim signoff/prelna.toml rf trim stability startup power
  model --schematic --samples 0`` at commit ebe6e9b, every leaf a schematic
  and no wiring on the core;
- extracted: ``signoff sim signoff/prelna.toml trim rf stability power
  power_codes startup model`` at commit 9477e04 (the same circuit, with the
  core's drain buses reordered), with the mismatch samples, which is what CI
  judges;
- model: the model bench in that extracted run, the model fitted at each
  corner from block AC benches on the extracted core (Model, below).

Mismatch rows fold their 10 samples and stability rows their three source
resistances into the worst figure. The schematic resonates above the drawn
core, whose wiring the centring assumes, so its trim lands near code 0
(trim code 0 at tt and fast_cold is a miss of the schematic only).

Supply power in normal mode at tt is 23.48, 23.42 and 23.31 mW at codes 0,
15 and 31 (power_codes bench, extracted core, commit 9477e04), and 23.31 mW
at code 31 in the power bench of the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - s11
     - at most -10 dB
     - -12.02 / -11.86 / -11.72
     - -12.23 / -12.13 / -11.96
     - -11.88 / -11.55 / -11.99
     - -10.62 / -10.43 / -10.05
   * - s21
     - at least 10 dB
     - 12.41 / 13.77 / 13.68
     - 15.01 / 17.39 / 17.26
     - 13.64 / 16.07 / 15.92
     - 11.26 / 12.77 / 12.73
   * - nf
     - at most 7 dB
     - 9.072 / 8.695 / 8.771
     - 7.967 / 7.626 / 7.733
     - 10.12 / 9.82 / 9.949
     - 7.898 / 7.325 / 7.359
   * - p1db
     - at least -30 dBm
     - -17.78 / -21.43
     - -22.66 / -27.65
     - -22.73 / -27.93
     - -18.04 / -21.98
   * - trim_code
     - at least 1 and at most 30
     - 0 / 10
     - 2 / 15
     - 3 / 17
     - 0 / 5
   * - code_error
     - at most 1
     - 0 / 0
     - 1 / 0
     - 0 / 0
     - 0 / 0
   * - detector_settle
     - at most 15 ns
     - 65.5 / 79.33
     - 74.54 / 100
     - 78.78 / 100
     - 48.56 / 75.34
   * - stability
     - at most 20 ns
     - 12.6 / 12.9
     - 5.115 / 5.696
     - 12.97 / 13.5
     - 12.43 / 12.3
   * - power
     - at most 25 mW
     - 23.3 / 23.31
     - - / -
     - - / -
     - - / -
   * - trim_code_mismatch
     - at least 1 and at most 30
     - - / 7
     - - / -
     - - / -
     - - / -
   * - code_error_mismatch
     - at most 1
     - - / 1
     - - / -
     - - / -
     - - / -
   * - stability_mismatch
     - at most 20 ns
     - - / 14.47
     - - / -
     - - / -
     - - / -
   * - function_tt
     - at least 10 dB
     - 12.4 / 13.76
     - - / -
     - - / -
     - - / -
   * - function
     - at least 10 dB
     - 12.4 / 13.76
     - 15 / 17.41
     - 13.62 / 16.03
     - 11.26 / 12.74
   * - startup
     - at most 2000 ns
     - 889.5 / 883.6
     - 1331 / 1327
     - 1585 / 1647
     - 746 / 744.3
   * - model
     - at most 1 dB
     - 0.035 / 0.088
     - 0.065 / 0.13
     - 0.059 / 0.143
     - 0.008 / 0.042
   * - nf_stretch
     - at most 5.5 dB
     - 9.072 / 8.695 / 8.771
     - 7.967 / 7.626 / 7.733
     - 10.12 / 9.82 / 9.949
     - 7.898 / 7.325 / 7.359
   * - s21_stretch
     - at least 14 dB
     - 12.41 / 13.77 / 13.68
     - 15.01 / 17.39 / 17.26
     - 13.64 / 16.07 / 15.92
     - 11.26 / 12.77 / 12.73

Missed rows
~~~~~~~~~~~

- Noise figure, at most 7 dB: missed at every corner, 7.3 to 9.8 dB
  (extracted), after the redesign of the load node and three recorded
  attempts. At slow_hot the CG device at gm_t Rs 0.76 carries 2.8 of F - 1,
  which the input's shunt capacitance holds down through S11, and the load
  node 5.7, mostly its X node and follower path (design notes, Third
  revision).
- Detector settling after a code change, at most 15 ns: missed. After a
  jump across the code range the detector settles in 79 ns at tt and 75 ns
  at fast_cold and not within the trim bench's 100 ns window at slow_cold
  and slow_hot, because the X node's level moves with the code. The trim
  still ranks the codes: code error 0 at every corner and at most 1 across
  the mismatch run.
- The stretch noise figure of 5.5 dB is missed at every corner, and the
  stretch S21 of 14 dB at tt and fast_cold. They gate nothing.

Margins are thinnest in S11 at fast_cold (-10.43 dB against -10 dB) and
P1dB at slow_hot (-27.9 dBm against -30 dBm).

Crossings
~~~~~~~~~

One crossing of the supply, temperature and passive ranges is judged in CI
beside the four corners, in ``signoff/prelna_crossings.toml``: ff at 27 C and
1.62 V with low passives, where S21 at the trimmed code 7 is 10.60 dB, S11
-11.39 dB, NF 8.92 dB and P1dB -18.7 dBm with code error 0 (extracted,
commit 9477e04).

Five more were run once with the trim and rf benches on the extracted core
(``signoff sim benches/crossings.toml trim rf``, commit 9477e04): ff at 85 C
and 1.62 V with typical and with low passives, ff at 85 C and 1.98 V with low
passives, ss at 27 C and 1.8 V with low passives, and ff at 27 C and 1.8 V
with high passives, each with code error 0:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trimmed code
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - ff, 85 C, 1.62 V, typical passives
     - 13
     - 10.64
     - -11.77
     - 9.93
   * - ff, 85 C, 1.62 V, low passives
     - 7
     - 9.20
     - -11.56
     - 10.15
   * - ff, 85 C, 1.98 V, low passives
     - 5
     - 10.12
     - -11.50
     - 9.66
   * - ss, 27 C, 1.8 V, low passives
     - 7
     - 13.18
     - -11.14
     - 9.02
   * - ff, 27 C, 1.8 V, high passives
     - 15
     - 13.73
     - -12.03
     - 8.51

ff at 85 C and 1.62 V with low passives still misses S21 and stands in the
project's list of open items. With low passives at ff, S21 at the best code
falls under 10 dB above about 50 C at 1.62 V and above about 75 C at 1.8 V
(scratch AC runs on the extracted core), because the loss at the gyrator's X
node grows with temperature.

Curves
------

The curves and the model's sweep below are of the closed design (commits
54d19cb and c70b673), before the load node's redesign, and were not redrawn
for the present circuit. The tables above are of the present circuit.

All curves in this section come from ``make curves``
(``signoff sim benches/curves.toml curves``) at commit 54d19cb on the
extracted core, each corner at its own trimmed code, drawn by
``doc/plot_curves.py``. The circuit is the one of the table above.

.. image:: s21_nf_frequency.png

S21 peaks at 2.50 to 2.58 GHz rather than at 2.44 GHz because the trim maximises
S21 at 2.44 GHz, and with a loaded Q near 2 the code that does so leaves the
tank's own peak above the band.

.. image:: s21_code.png

.. image:: detector_code.png

The detector's level follows S21 closely enough that the trimmed code is the
S21 peak code at every corner. The levels two codes from the peak differ by
0.3 mV (tt) to 1.9 mV (slow_cold), which is why the settling band of the detector row is narrow.

.. image:: compression.png

The compression curve is a transistor transient at every corner (the rf
bench's stepped input power, -40 to -10 dBm in 2 dB steps), not the model,
since the model is linear.

Model
-----

``prelna/model.py`` is a linear model of gain and noise. The load node is a
parallel resonator built from the active inductor:

.. math::

   L = \frac{C_X}{g_{m1} G_{m2}}, \quad R_s = \frac{G_X}{g_{m1} G_{m2}}, \quad
   G_p = G_{follower} - G_{pair}, \quad C_p = C_{LOAD}

.. math::

   Y_L = \frac{1}{R_s + j\omega L} + G_p + j\omega C_p

The input is a conductance and a shunt capacitance behind the coupling
capacitor, whose reactance is left out, and the CG passes G_t (gm_t with a
single pole) into the load node:

.. math::

   S_{21} = \frac{2 G_0}{G_0 + j\omega C_{pad} + G_{in} + j\omega C_{in}}
            \cdot \frac{G_t}{Y_L} \cdot A_{buf}

Each part's noise is a noise conductance at the node where it enters (IN, across
the CG, LOAD, and the buffer's input), referred to the source by the same
transfer functions, so F = 1 + sum(G_n |H_part / H_source|^2) / G_0.

The model bench (``benches/model.py``, row model) fits it at every corner
from block AC benches on the extracted core: the load node's admittance at
every code (1 A of AC current into LOAD, 45 points from 1.4 to 3.6 GHz,
fitted for L, Rs, Gp and Cp), RFIN's admittance and the CG's short-circuit
transfer with LOAD held at AC ground, the buffer's gain into its port with the
detector on RFOUT, and a .noise run at the trimmed code whose generators are
summed by part. It runs the test-mode trim itself and compares its S21 at
2.44 GHz with the transistors' at the trimmed code. The input measured with
LOAD at AC ground and the load node measured with RFIN in 50 ohm make the
chain exact for any linear two-port, so the model's error is that of its
fitted forms.

The two tables below are of the closed design at commit cab251c (trimmed
codes 13, 19, 23 and 7), before the load node's redesign, and were not
rerun for the present circuit; the present model row is in the table of
results above. Fitted at each corner's trimmed code (model bench, extracted
core, commit cab251c):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Trimmed code
     - 13
     - 19
     - 23
     - 7
   * - L (nH)
     - 10.68
     - 10.64
     - 10.34
     - 11.77
   * - Rs (ohm)
     - 16.2
     - 8.9
     - 11.8
     - 22.6
   * - Gp (mS)
     - 2.50
     - 2.26
     - 1.68
     - 2.70
   * - Cp (fF)
     - 363
     - 363
     - 372
     - 359
   * - Tank centre (GHz)
     - 2.545
     - 2.557
     - 2.562
     - 2.431
   * - G_t at DC (mS)
     - 17.9
     - 16.8
     - 15.7
     - 22.2
   * - Buffer gain A_0
     - 0.704
     - 0.748
     - 0.689
     - 0.699
   * - Model S21 (dB)
     - 11.75
     - 13.38
     - 13.66
     - 12.05
   * - Transistor S21 (dB)
     - 11.85
     - 13.49
     - 13.81
     - 12.13
   * - Model less transistors (dB)
     - -0.101
     - -0.114
     - -0.152
     - -0.087
   * - Model S11 max (dB)
     - -11.19
     - -10.97
     - -10.57
     - -10.70
   * - Model NF (dB)
     - 11.21
     - 9.81
     - 11.69
     - 9.93

Shares of F - 1 by the node where the noise enters, at the trimmed code
(same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - IN (sink, injection)
     - 0.37
     - 0.26
     - 0.38
     - 0.35
   * - across the CG
     - 1.56
     - 1.30
     - 2.22
     - 0.88
   * - LOAD (gyrator, pair, cascode, bleed, bias)
     - 9.44
     - 6.47
     - 10.36
     - 7.12
   * - buffer and detector
     - 0.84
     - 0.54
     - 0.80
     - 0.48

The model's S11 ignores the load's effect on the input and reads up to
0.5 dB better than the transistors'. The model's NF comes from noise
conductances fitted at the trimmed code, so it agrees with the transistors'
there by construction and serves to show how the noise moves with frequency,
code and temperature.

``make sweep`` runs the model at every code and at -40 to 85 C in steps of
5 C (and at 27 C) at the three process and supply settings of the corners
(slow_cold and slow_hot share ss, 1.62 V and high passives, so one sweep
serves both), fitted anew at each point, and records ``doc/model_sweep.csv``
and the plots below (commit c70b673, no failed point). The trim at 27 C is
taken as the model's S21 peak code, which stands in for the test-mode trim
because the trim's code error is 0 at every corner.

.. image:: model_code.png

.. image:: model_temperature.png

At a fixed code the centre falls by 5 to 9% from -40 to 85 C. A part trimmed
once at 27 C holds S21 within 1.4 dB over temperature at tt and within
0.4 dB at ss, 1.62 V, but at ff, 1.98 V it falls from 12.0 dB at -40 C to
7.8 dB at 85 C, where no code does better. Those figures are of the closed
design; on the present circuit the transistors give 10.12 dB at ff, 85 C,
1.98 V with low passives (Crossings above).

Test mode and trim
------------------

The tester trims each part once, in test mode:

1. Terminate RFIN and RFOUT in 50 ohm; the trim is specified under that
   condition. With RFOUT open (pad kept) the trim at tt chose code 9 against
   code 10 (``signoff sim benches/crossings.toml trim_cases``, extracted,
   commit 9477e04).
2. Drive IREF with 10 uA and VDD at the operating supply, set TEST_EN high,
   and apply a 2.44 GHz tone of 0.1 V peak from 50 ohm (about -16 dBm
   available) at TEST_IN.
3. Step CODE4..CODE0 through 0 to 31, holding each code for 20 ns, and record
   DET_OUT with a voltmeter loaded by at most 1 pF and 1 Mohm.
4. Take each code's level as the mean of DET_OUT over the last 5 ns of its
   20 ns step, and keep the code with the highest level.
5. Set TEST_EN low and apply that code.

With the 20 ns hold the trim lands on the S21 peak code at the four corners
and within one code of it across the mismatch run (extracted, commit
9477e04). DET_OUT does not settle within the hold: after a jump across the
code range (to 0 or 31 and back) it comes within half the level step two
codes from the peak after 79 ns at tt and 75 ns at fast_cold, and does not
within the trim bench's 100 ns window at slow_cold and slow_hot. The trim is
specified only for the stepped sweep above; a level read at a single code
after a jump is not a settled level.

``make trim RECORD=FILE`` runs the same routine (``prelna/trim.py``) on a
tester's record: a table with a header line naming time, v(code4) to
v(code0) and v(det_out), as the test-mode sweep writes it. It prints the
chosen code and each code's level, and a missing, truncated or garbled
record stops it with an error and a non-zero exit. ``VDD=1.62`` gives the
supply at which the code pins were recorded and ``STEP`` the hold time.

Layout
------

.. image:: prelna_core_layout.png

The core is 228.4 by 82.6 um (18,866 um2), drawn by ``layout/prelna_core.py``
(``make layout-png`` redraws the picture). The pair and the 43 slices sit in
common centroid with dummy fingers, and the follower has its own n-well on
its source. It passes DRC in KLayout and Magic and LVS in netgen
(``signoff run signoff/prelna_core.toml``).
