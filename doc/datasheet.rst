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
     - 10 uA reference current sunk by the chip (buffer, detector and the follower's source current)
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
  model --schematic --samples 0`` at commit b74e8a6, every leaf a schematic
  and no wiring on the core;
- extracted: ``signoff sim signoff/prelna.toml trim rf stability power
  power_codes startup model`` at commit 189cd5d (the same circuit and
  layout), with the mismatch samples, which is what CI judges;
- model: the model bench in that extracted run, the model fitted at each
  corner from block AC benches on the extracted core (Model, below).

Mismatch rows fold their 10 samples and stability rows their three source
resistances into the worst figure. The schematic resonates above the drawn
core, whose wiring the centring assumes, so its trim lands near code 0
(trim code 0 at tt and fast_cold is a miss of the schematic only).

Supply power in normal mode at tt is 22.0, 22.0 and 21.9 mW at codes 0, 15
and 31 (power_codes bench, extracted core, commit 189cd5d), so about 22 mW
at the trimmed code 11, and 23.2 mW at code 31 in the power bench of the
same run with its longer settling.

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
     - -11.99 / -11.83 / -11.71
     - -12.19 / -11.97 / -11.95
     - -12.06 / -11.83 / -12.04
     - -10.62 / -10.39 / -10.12
   * - s21
     - at least 10 dB
     - 11.69 / 12.86 / 12.77
     - 14.26 / 16.21 / 16.1
     - 12.25 / 14.05 / 13.92
     - 10.87 / 12.19 / 12.15
   * - nf
     - at most 7 dB
     - 9.148 / 8.805 / 8.881
     - 8.033 / 7.675 / 7.774
     - 10.1 / 9.835 / 9.955
     - 8.107 / 7.546 / 7.583
   * - p1db
     - at least -30 dBm
     - -17.27 / -20.89
     - -22.63 / -28.55
     - -21.51 / -26.12
     - -17.42 / -21.02
   * - trim_code
     - at least 1 and at most 30
     - 0 / 11
     - 2 / 15
     - 3 / 19
     - 0 / 5
   * - code_error
     - at most 1
     - 0 / 0
     - 1 / 0
     - 0 / 0
     - 0 / 0
   * - detector_settle
     - at most 15 ns
     - 72.59 / 100
     - 72.38 / 100
     - 99.93 / 100
     - 42.63 / 100
   * - stability
     - at most 20 ns
     - 13.46 / 14
     - 7.295 / 8.524
     - 13.47 / 14.33
     - 13.06 / 13.37
   * - power
     - at most 25 mW
     - 23.22 / 23.23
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
     - - / 0
     - - / -
     - - / -
     - - / -
   * - stability_mismatch
     - at most 20 ns
     - - / 15.11
     - - / -
     - - / -
     - - / -
   * - function_tt
     - at least 10 dB
     - 11.68 / 12.85
     - - / -
     - - / -
     - - / -
   * - function
     - at least 10 dB
     - 11.68 / 12.85
     - 14.24 / 16.15
     - 12.23 / 14.04
     - 10.87 / 12.16
   * - startup
     - at most 2000 ns
     - 909.9 / 905.1
     - 1359 / 1356
     - 1665 / 1696
     - 766 / 764.9
   * - model
     - at most 1 dB
     - 0.035 / 0.087
     - 0.066 / 0.119
     - 0.053 / 0.134
     - 0.015 / 0.044
   * - nf_stretch
     - at most 5.5 dB
     - 9.148 / 8.805 / 8.881
     - 8.033 / 7.675 / 7.774
     - 10.1 / 9.835 / 9.955
     - 8.107 / 7.546 / 7.583
   * - s21_stretch
     - at least 14 dB
     - 11.69 / 12.86 / 12.77
     - 14.26 / 16.21 / 16.1
     - 12.25 / 14.05 / 13.92
     - 10.87 / 12.19 / 12.15

Missed rows
~~~~~~~~~~~

- Noise figure, at most 7 dB: missed at every corner, 7.5 to 9.8 dB
  (extracted), after the redesign of the load node and three recorded
  attempts. At slow_hot the CG device at gm_t Rs 0.77 carries 2.8 of F - 1,
  which the input's shunt capacitance holds down through S11, and the load
  node 5.6, mostly its X node and follower path (design notes, Third
  revision).
- Detector settling after a code change, at most 15 ns: missed. The
  detector does not settle within the trim bench's 100 ns window, because
  the X node's level now moves with the code. The trim still ranks the
  codes (code error 0 at every corner and sample).
- The stretch noise figure of 5.5 dB is missed at every corner, and the
  stretch S21 of 14 dB at tt and fast_cold. They gate nothing.

Margins are thinnest in P1dB at slow_cold (-28.5 dBm against -30 dBm) and
S11 at fast_cold (-10.39 dB against -10 dB).

Crossings
~~~~~~~~~

The corners that CI leaves out were run with ``make crossings`` (extracted
core, trim and rf benches). Matching the sink's bias replica to the sink
mended S11 at the two fast crossings (ff with high passives -10.32 dB, ff at
85 C and 1.62 V -10.16 dB). Two crossings still miss S21 and stand in the
project's list of open items: ff, 85 C and 1.62 V with 9.20 dB, and ff, 85 C,
1.98 V with low passives, a crossing that ``make sweep`` pointed to, with
7.83 dB (7.78 dB in the model at its best code) and a code error of 2 between
two codes whose S21 differs by 0.025 dB. At ff the loss at the gyrator's X
node doubles from -40 to 85 C and the tank's Q falls to about 1.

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

Fitted at each corner's trimmed code (model bench, extracted core, commit cab251c):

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
7.8 dB at 85 C, where no code does better (the crossing above).

Test mode and trim
------------------

The tester trims each part once, in test mode:

1. Terminate RFIN and RFOUT in 50 ohm. RFOUT's load sets the buffer's input
   capacitance and so the centre frequency: an open RFOUT moves the trim by
   two codes.
2. Drive IREF with 10 uA and VDD at the operating supply, set TEST_EN high,
   and apply a 2.44 GHz tone of 0.1 V peak from 50 ohm (about -16 dBm
   available) at TEST_IN.
3. Step CODE4..CODE0 through 0 to 31, holding each code for 20 ns, and record
   DET_OUT with a voltmeter loaded by at most 1 pF and 1 Mohm.
4. Take each code's level as the mean of DET_OUT over the last 5 ns of its
   20 ns step, and keep the code with the highest level.
5. Set TEST_EN low and apply that code.

Within the sweep the code moves by one step at a time and the levels settle
inside the 20 ns hold: the trim lands on the S21 peak code at every corner
(code error 0, extracted, also across the mismatch run). After a jump across
the code range (to 0 or 31 and back), DET_OUT needs up to 56 ns (tt,
extracted) to settle within half the level step two codes from the peak, so
a tester that reads single codes must wait that long after each change.

``make trim RECORD=FILE`` runs the same routine (``prelna/trim.py``) on a
tester's record: a table with a header line naming time, v(code4) to
v(code0) and v(det_out), as the test-mode sweep writes it. It prints the
chosen code and each code's level, and a missing, truncated or garbled
record stops it with an error and a non-zero exit. ``VDD=1.62`` gives the
supply at which the code pins were recorded and ``STEP`` the hold time.

Layout
------

.. image:: prelna_core_layout.png

The core is 313.9 by 85.0 um (26,685 um2), drawn by ``layout/prelna_core.py``
(``make layout-png`` redraws the picture). The pair and the 43 slices sit in
common centroid with dummy fingers, and the follower has its own n-well on
its source. It passes DRC in KLayout and Magic and LVS in netgen
(``signoff run signoff/prelna_core.toml``).
