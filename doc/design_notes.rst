Design notes
============

These notes explain prelna after its load node was redesigned on the third
revision of the budgets (next section); the sections after it describe the
closed design of commit 373e7bb where they are not replaced. Every row of the amplifier now simulates prelna_core from the
capacitance-only extraction of ``layout/prelna_core.py`` and the other leaves
from their schematics with estimated wire loads. Each figure says whether it
comes from the extracted core or from the schematic, and each table names the
run that made it. The tables of DC margins, branch currents, the tank by code
and the noise shares are from the schematic of commit 280ca96, before the
core was closed; the section Closing on the extracted core gives the figures
that replace them where they moved. "The closing commit" is f472ffb, whose layout later commits leave unchanged. The sink's bias replica in prelna_bias was matched to the sink after it (commit 64bec09, Crossings and the tester's trims), and the README's table gives the figures of that circuit. The block testbenches in ``benches/blocks/`` are
run with ``benches/blocks/run DECK CORNER TEMP VDD PASSIVES`` (for example
``benches/blocks/run benches/blocks/core_dc.spice ss -40 1.62 high``) and
are not part of CI.

Third revision: the load node budgeted by line
----------------------------------------------

The core now follows the third revision of the budgets, which counts every
source behind LOAD as a noise conductance at LOAD, split into lines: the
follower path, the X node, the pair and tail, the cascode, and the bleed
with every other bias feed. The model bench prints these lines beside its
shares by node (``load_line_LINE_ms`` and ``load_line_LINE_share``), from
the same .noise run, so CI records them at every corner.
``prelna/noise_parts.py`` assigns each extracted device to a line by the
nets it touches. Where the older sections below describe the bleed's
mirror, the dump mirror, XR3 or the MOS sink, they describe the closed
design of commit 373e7bb, which this section replaces.

What changed against the closed design, each for a line:

- X node: the dumped slices' current goes straight to VDD, so the dump
  mirror and its 2.3 mA at code 0 are gone, and the slices' common
  degeneration XR3 is gone. The slices are 2 um a unit at about 0.1 mA, for
  gm/I near 6: the X node's signal current reaches the steered slices' DC
  current near the input P1dB, so this ratio sets P1dB at 1.62 V. The
  pull-up carries only the steered current, so X falls by 0.27 V
  (fast_cold) to 0.60 V (slow_hot) from code 0 to code 31 (schematic). Its
  level shift XMXS mirrors IREF, so the shift does
  not grow at ff and with temperature, where XMPX would leave saturation.
- follower path: XRDEG is two pieces of high-value poly in parallel, about
  290 ohm with their heads, for Gm2 near 1.6 mS. This poly spreads 1.39 over
  the corners against generic poly's 1.51, which keeps the trimmed codes
  inside 1 to 30. An 850 ohm feed from VDD carries most of the cascode's
  current into LOAD, so XRDEG carries little DC, and XMFS is twice as wide
  at the same current, with SF 0.34 V (slow_cold) to 0.56 V (fast_cold)
  under VDD.
- bleed: a 2 kohm resistor from VDD to DCG, with no device capacitance on
  DCG.
- sink: a poly resistor of about 250 ohm on the CG replica's level, so the
  CG current is a fixed multiple of the replica's. It has no drain junction
  on IN, and its conductance lifts the input's real part at slow_hot.
- pair: about 0.4 mA, a quarter of its former current, since the gyrator's
  own loss fell. Its bias replica's feed XMPP is saturated, so the current
  follows the constant-gm reference rather than VDD (Loss at fast
  transistors, low resistors and 1.62 V).
- XM31 is two single fingers: the kit's model bin for an nfet of W=6 with
  nf=2 carries a tenth of the current of two 3 um fingers and fails its
  parameter check at ff, -40 C, so bit 1 was nearly dead on the schematic.

Noise by line
~~~~~~~~~~~~~

Shares of F - 1 and noise conductances at LOAD from the model bench on the
extracted core (``signoff sim signoff/prelna.toml model --corner CORNER``).
The closed design's column comes from the run at commit 373e7bb, regrouped
with this line table, with conductances taken as the share times the
source's own noise conductance at LOAD (about 4.2 mS at tt and 3.6 mS at
slow_hot). The columns of the present circuit come from the run at commit
9477e04 (``signoff sim signoff/prelna.toml ... model``, extracted).

.. list-table::
   :header-rows: 1

   * - Line
     - Closed, tt: share / mS
     - Closed, slow_hot
     - Now, tt (code 10)
     - Now, slow_hot (code 17)
     - Budget at slow_hot (mS)
   * - follower path
     - 2.14 / 9.0
     - 2.43 / 8.7
     - 1.13 / 4.01
     - 1.45 / 4.14
     - 1.5
   * - X node
     - 5.27 / 22.1
     - 5.12 / 18.4
     - 1.85 / 6.58
     - 2.41 / 6.88
     - 3.0
   * - pair and tail
     - 1.04 / 4.4
     - 1.40 / 5.0
     - 0.53 / 1.88
     - 0.84 / 2.41
     - 1.5
   * - cascode
     - 0.31 / 1.3
     - 0.61 / 2.2
     - 0.24 / 0.85
     - 0.50 / 1.42
     - 1.2
   * - bleed, bias and DAC feeds
     - 0.68 / 2.9
     - 0.80 / 2.9
     - 0.39 / 1.39
     - 0.48 / 1.38
     - 1.2
   * - load node in all
     - 9.44
     - 10.36
     - 4.14
     - 5.69
     - 8.4 mS
   * - CG device
     - 1.56
     - 2.22
     - 1.92
     - 2.76
     - 1.46 (share)
   * - IN and buffer
     - 0.37, 0.84
     - 0.38, 0.80
     - 0.23, 0.24
     - 0.23, 0.20
     -
   * - NF (model)
     - 11.2 dB
     - 11.7 dB
     - 8.77 dB
     - 9.95 dB
     - 6.6 dB

Fits at every corner, model bench at commit 9477e04:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - trimmed code
     - 10
     - 15
     - 17
     - 5
   * - gm_t (mS) and gm_t Rs
     - 18.7, 0.94
     - 18.1, 0.90
     - 15.2, 0.76
     - 23.2, 1.16
   * - L (nH), Rs (ohm)
     - 11.86, 17.6
     - 11.23, 11.7
     - 11.51, 16.2
     - 12.65, 20.6
   * - Gp (mS), Cp (fF)
     - 1.84, 335
     - 1.17, 343
     - 1.05, 351
     - 2.41, 321

gm1, Gm2, C_X and G_X are not fitted by the model, which sees the tank from
LOAD only. A scratch schematic run with the extraction's wiring added
(outside the project) gave at tt's trimmed code C_X near 315 fF, G_X near
0.73 mS, gm1 near 17 mS and Gm2 near 1.6 mS, so r = w0 Cp / gm1 is near
0.3, against 0.66 on the closed design.

DC at slow_hot
~~~~~~~~~~~~~~

From ``benches/blocks/core_dc.spice`` (schematic, ss, 85 C, 1.62 V, high
passives, circuit of commit 9477e04), margin over saturation in mV at code 0 /
code 31: XMCG 46 / 46, XMCAS 227 / 227, the slices 217 to 243 / 150 to 156,
the steered switches (XMSO, XMX4) 511 / -51, the X pull-up 221 / 511, XMFS
202 / 202, XM1B 314 / 314, and XMXS, the pull-up's level shift, 281 / -98.
At code 31 X is at its lowest (0.53 V) and the switches and XMXS sit inside
triode; the trimmed code at slow_hot is 17, where the extracted core leaves
the switches 269 mV and XMXS 42 mV above saturation (scratch operating
point, extracted core of ebe6e9b). gm_t Rs is 0.88 at slow_hot on the schematic, 1.10
at tt and 1.44 at fast_cold (the same deck). The supply draws 13.1 and 13.0
mA at tt (schematic, codes 0 and 31).

Rows on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/prelna.toml trim rf stability power power_codes
startup model`` with the mismatch samples, at commit 9477e04: S11 -11.86 /
-12.13 / -11.55 / -10.43 dB, S21 13.77 / 17.39 / 16.07 / 12.77 dB, NF 8.70 /
7.63 / 9.82 / 7.33 dB, P1dB -21.4 / -27.7 / -27.9 / -22.0 dBm (tt /
slow_cold / slow_hot / fast_cold), trimmed codes 10 / 15 / 17 / 5 with code
error 0, trimmed codes 7 to 13 over the samples with code error at most 1,
kicked decay at most 13.5 ns (14.5 ns over the samples), start-up at most
1647 ns, power 23.3 mW at code 31 and at most 23.5 mW over codes 0, 15 and
31, model within 0.15 dB. The detector settles after the jumps in 79 ns at
tt and 75 ns at fast_cold and not within the trim bench's 100 ns window at
slow_cold and slow_hot, against 16 to 56 ns on the closed core, because X's
level moves with the code.

Crossings and the tester's trims
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block testbenches ran at the three crossings of ``make crossings``
without a failure (``benches/blocks/run``, schematic, circuit of 9477e04),
and the trim and rf benches on the extracted core (``signoff sim
benches/crossings.toml trim rf --corner ... --samples 0`` at commit 9477e04)
gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - code, code error
     - S11 (dB)
     - S21 (dB)
     - NF (dB)
     - P1dB (dBm)
   * - ff, 85 C, 1.62 V, typical passives
     - 13, 0
     - -11.77
     - 10.64
     - 9.93
     - -21.0
   * - ff, 85 C, 1.62 V, low passives
     - 7, 0
     - -11.56
     - 9.20
     - 10.15
     - -17.5
   * - ff, 85 C, 1.98 V, low passives
     - 5, 0
     - -11.50
     - 10.12
     - 9.66
     - -17.3
   * - ss, 27 C, 1.8 V, low passives
     - 7, 0
     - -11.14
     - 13.18
     - 9.02
     - -19.9
   * - ff, 27 C, 1.8 V, high passives
     - 15, 0
     - -12.03
     - 13.73
     - 8.51
     - -24.4

On the circuit of 922acd8 the first three gave 9.29 dB (typical passives),
7.57 dB and 6.73 dB (low passives). ff at 85 C and 1.62 V with low passives
still misses S21 and stays listed; at ff
with low passives S21 at the best code falls under 10 dB above about 50 C at
1.62 V and above about 75 C at 1.8 V (scratch AC runs, extracted core). The
crossing of ff, 27 C, 1.62 V with low passives is a corner of CI (next
section). The trims of a careless tester at tt (``signoff sim
benches/crossings.toml trim_cases --corner tt --samples 0``, commit 9477e04)
chose code 10, the nominal one, with RFIN open and with the tone 6 dB low,
and code 9 with RFOUT open (detector swings 26.3, 59.4, 7.9 and 37.7 mV over
the sweep).

Loss at fast transistors, low resistors and 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing of ff, 27 C and 1.62 V with low passives missed S21 on the
circuit of 922acd8: 9.52 dB at the trimmed code 7 (``signoff sim
signoff/prelna_crossings.toml trim rf``, extracted core, commit b59162e,
whose circuit is that of 922acd8). No CI corner held it, so it is now the
corner fast_room_low_supply of ``signoff/prelna_crossings.toml``, which CI
runs with the trim and rf rows. The load node's impedance there was 280
ohm, against 386 ohm at tt.

We split the load node's conductance at 2.44 GHz by element, with 1 A of AC
current into LOAD and each element's own conductance cancelled at AC only by
a controlled source through a DC block, so the operating point does not move
(a scratch deck outside the project, extracted core, at each corner's
trimmed code). Each figure is what the element adds to the real part of
LOAD's admittance, in mS:

.. list-table::
   :header-rows: 1

   * - Element
     - crossing, before
     - crossing, now
     - slow_cold, before
     - slow_cold, now
     - tt, before
     - tt, now
   * - load node in all
     - 3.63
     - 3.21
     - 1.82
     - 1.52
     - 2.63
     - 2.36
   * - load feed XRLF
     - 1.64
     - 1.35
     - 1.26
     - 1.04
     - 1.40
     - 1.15
   * - follower source XMFS
     - 0.53
     - 0.55
     - 0.46
     - 0.44
     - 0.45
     - 0.42
   * - follower XMF
     - 0.39
     - 0.41
     - 0.30
     - 0.31
     - 0.34
     - 0.34
   * - X pull-up XMPX
     - 0.31
     - 0.28
     - 0.22
     - 0.25
     - 0.36
     - 0.29
   * - cascode XMCAS
     - 0.20
     - 0.21
     - 0.08
     - 0.08
     - 0.13
     - 0.13
   * - switches and slices on X
     - 0.37
     - 0.42
     - 0.57
     - 0.53
     - 0.45
     - 0.41
   * - pair's M1B output conductance
     - 0.09
     - 0.07
     - 0.04
     - 0.04
     - 0.07
     - 0.06

What is left over (XRDEG's part of the follower's loss, the buffer, the
pair's negative conductance) is 0.09 mS at the crossing before and -0.07 mS
now. The load feed was the largest part at every corner, and it grows by a
seventh at low resistors.

Two faults made the crossing worse than it needed to be. The pair's bias
replica was fed by XMPP at W=25, which sat in triode, so VPAIR was 45 mV
under VDD at every corner and the pair's current followed the supply: 0.41
mA at tt and at the crossing, 0.59 mA at fast_cold, 0.29 mA at slow_cold.
XMPP is now W=9 and saturated (68 mV at slow_hot, the least), with the tail
at 44 um, and the pair carries 0.42, 0.44, 0.44 and 0.31 mA (tt, crossing,
fast_cold, slow_cold), following the constant-gm reference as the loss
does. The X pull-up's level shift XMXS mirrored NG, a current that grows at
ff and with temperature, where XMPX then came near the edge of saturation;
it now mirrors IREF 1:1 (NB is a new port of the core).

Any change that raises the tank's Q everywhere costs P1dB at slow_cold
first: there the load node's conductance is half that of the crossing, so
its S21 rises about twice as fast in dB, and slow_cold's P1dB falls dB for
dB with its S21. Scratch runs on the extracted core at 922acd8, S21 at the
S21 peak code:

.. list-table::
   :header-rows: 1

   * - Change alone
     - S21 at the crossing (dB)
     - slow_cold S21 (dB), P1dB (dBm)
     - Kept
   * - none
     - 9.52
     - 16.22, -28.55
     -
   * - XRLF 20% longer
     - 10.14
     - 17.28, -29.91
     - no, P1dB margin 0.09 dB
   * - pair tail 15% shorter (more current)
     - 9.78
     - 16.71, not run
     - no
   * - cascode at L=0.25
     - 9.27
     - 16.09, not run
     - no, NF 0.3 to 0.6 dB worse
   * - XMF at L=0.18 (less Gm2)
     - 10.19
     - 16.26 at code 19, -30.86
     - no, X swings past its margin (DR35)
   * - XMXS from IREF
     - 9.56
     - 16.14, -27.92
     - yes
   * - XMPP saturated (W=8.6, tail 50 um)
     - 9.64
     - 16.13, not run
     - yes

slow_cold's P1dB was set by XMFS under SF's upward swing (SF reached 1.47
V at -29 dBm with VDD at 1.62 V), so XRVR went from 32 to 38 um, which
lowers SF by 50 to 75 mV and gives slow_cold about 1 dB of P1dB back. With
that room, the load feed went from 14 to 17 um and the bleed from 35 to 40
um, which also lowers the feeds' noise. In the drawing XRLF moved beside
the pair, because the shorter tail left the cascode's LOAD riser no room.

The circuit was first committed with XMXS at W=1.1 (commit c18d2ce). There
the trim at tt, mismatch sample 8, chose code 11 against an S21 peak at 9:
the two codes' detector levels differed by 6 uV and their S21 by 0.046 dB,
with code 10 below both. On that sample's mismatch, XMXS at W=1 and XRLF at
16 um each gave code error 0, and XCXF at 14 um square (a faster PXG) also
did but cost 0.4 dB of S21 at tt. XMXS at W=1, a 1:1 mirror of IREF, was
kept, which cleared every sample but left the nominal tt trim on code 11
against an S21 peak at 9, with S21 at the two codes 0.004 dB apart (signoff
sim at ebe6e9b).

Those ties came from a step in the tank's loss at every change of bit 0.
The tank's frequency moved evenly by about 52 MHz a code, but turning bit 0
on lowered the load node's conductance by about 0.065 mS against 0.045 mS
per unit for the other bits, so every even code's S21 fell under its odd
neighbours near the peak. In the drawing the bit-0 drain bus was the top bus
over the slice row, beside a VSS strip, with about 4.5 fF to VSS for one
unit: more phase lag through its switch per unit, and so more loss
cancellation, than the wider bits. The drain buses of a row now go outside
in by their strip count, so the one- and two-strip buses lie between the
other bits' drain buses. The step is gone (0.044 to 0.055 mS a code from
code 8 to 11 at tt), and the S21 of the peak code beats that of the code two
above it by at least 0.067 dB at every corner, the crossing and every
mismatch sample (scratch AC runs, extracted core), against 0.004 dB before.
The detector favours the code two up by about 0.05 dB of S21 (at mismatch
sample 8 a margin of 0.046 dB went to the upper code and one of 0.054 dB did
not), so a smaller margin gives a code error of 2. The upward sweep's
unsettled levels would explain that bias, which was not measured apart.

The rows before (circuit of 922acd8: ``signoff sim`` at 189cd5d and, for the
crossing, at b59162e) and now (commit 9477e04), extracted core, each at its
trimmed code:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - crossing
   * - S21 (dB)
     - 12.86 / 13.77
     - 16.22 / 17.39
     - 14.06 / 16.07
     - 12.19 / 12.77
     - 9.52 / 10.60
   * - NF (dB)
     - 8.81 / 8.70
     - 7.68 / 7.63
     - 9.84 / 9.82
     - 7.55 / 7.33
     - 9.03 / 8.92
   * - S11 (dB)
     - -11.83 / -11.86
     - -11.97 / -12.13
     - -11.83 / -11.55
     - -10.39 / -10.43
     - -11.34 / -11.39
   * - P1dB (dBm)
     - -20.9 / -21.4
     - -28.5 / -27.7
     - -26.1 / -27.9
     - -21.0 / -22.0
     - -17.6 / -18.7

Power at tt is 23.3 mW at code 31 and at most 23.5 mW over codes 0, 15 and
31 (23.2 and 23.4 before), the trimmed codes are 10, 15, 17 and 5, and the
code error is 0 at every corner and at most 1 over the mismatch samples. At
slow_hot the pair's line rose from 1.83 to 2.41 mS, since the pair now
carries 0.39 mA there against 0.28 mA, and the feeds' line fell, so NF
there moved by -0.02 dB. The margins that shrank are P1dB at slow_hot (3.9
to 2.1 dB) and S11 at slow_hot (1.83 to 1.55 dB).

Attempts on the noise figure at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. The redesign above, with 3 um slices at 80 uA (commit be1ce09): 11.55 to
   9.79 dB at slow_hot, but P1dB fell to -31.7 dBm there and -33.7 dBm at
   slow_cold, since X's signal current now reached the slices' DC current.
   The switch rail lowered by 0.15 V and SF by 0.08 V (commit d2855c0) gave
   -30.2 and -32.8 dBm. The slices at 2 um and 0.1 mA a unit (commits
   93d20ff and 189cd5d) gave -26.1 and -28.5 dBm at 9.84 dB.
2. The CG and its sink 1.5 times wider at the same densities, for gm_t Rs
   of 1.2 at slow_hot (scratch schematic with the extraction's wiring,
   outside the project): NF at tt fell to 7.68 dB on the redesigned load
   node, but S11 at tt rose to -8.5 dB. The CG costs about 2.6 fF per um of
   width at IN, against about 1 fF of its own Cgs, because its output
   conductance couples DCG's capacitance into the input, and the coupling
   capacitor's 6 ohm turns the extra susceptance into more mismatch. With
   the pad's 310 fF, -10 dB needs the input's susceptance under about 0.6
   (0.77 pF at 2.48 GHz), which leaves no room for a wider CG. Not kept.
3. A MOS sink in place of the poly sink gave 8.94 dB at slow_hot but S11
   -9.71 dB there, and a poly resistor in parallel with the MOS sink gave
   S11 -9.04 dB at fast_cold (scratch schematic). Not kept.

The lines still over their budget at slow_hot are the CG (2.76 at gm_t Rs
0.76 against 1.46 at 1.2), which the input's capacitance holds down through
S11, the X node (6.9 mS against 3.0) at trimmed codes that the band row and
P1dB keep low, and the follower path (4.1 mS against 1.5), whose Gm2 the
tank's centre sets once C_X is fixed. Reaching 7 dB needs a CG whose input
capacitance does not grow with gm_t, and an X node that carries more
current at the same gm1. The row stays open in ``signoff/pending``.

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
branch. XMCG has 80 times the W/L of XMR1 and runs at 87 to 93 times its
current, so its gm follows 1/XRR rather than the mobility. The sink's gate
NS comes from a replica of one sink finger over 8 times the sink's resistor,
whose drain a CG replica on VGB (XMSC) holds near IN's level, so the sink
carries 7.8 to 8 times the replica's current at every corner (Crossings and
the tester's trims). The CG gate VG
from a replica of the CG at 1/80 of its width and 1/100 of its current,
stacked on a resistor, which puts IN near 0.4 V. The IREF pin still feeds
NB, which the buffer, the detector and the follower's source current use.

The load is a gyrator. Its transconductor is 43 slices of one unit (W=3, L=0.15) that share their gate G3, their
source S3 and one degeneration resistor XR3. G3 is AC-coupled from LOAD by
XCC3 (30 um square, about 1.8 pF, so G3 sees 0.89 to 0.92 of LOAD) and biased from VB3, a one-slice replica in prelna_bias, so every
slice carries the same current at every code. Each slice's drain goes
through a switch to X or to the dump node DM. Twelve slices always go to X;
the code steers the other 31 in binary groups (1, 2, 4, 8 and 16). The gm
that reaches X is therefore (12 + code) units, while the slices' current,
their gate capacitance on LOAD and the level of their drains do not change
with the code. The switch gates swing between VSS and VSW. VSW comes from a
switch replica in prelna_bias that runs at the switches' own current density
and stands on about 0.45 V of poly, so each slice's drain sits near 0.4 V in
both states, which keeps the slices saturated with G3's swing on top at
slow_hot.

X's DC balance must not depend on the code, since the follower's gate is
AC-coupled from X. The current dumped into DM is mirrored twice (XMDD, XMDM,
XMDN, XMDX with the cascode XMDC) and sunk from X again, so X always carries
all 43 slices' current. The pull-up XMPX is a diode for DC through XRXF and a
current source at RF; its gate is shifted down by XMXS to lift X. Both
mirror gates in the dump path have an RC of about 1 ns, which passes a code
change and keeps the dumped slices' signal and the mirrors' noise off X.
The sink at X, XMDX, carries about 0.2 V of degeneration at code 0, as much
as the room under the switch rail allows.

The follower XMF is a PMOS in its own n-well with its body on its source
SF. It senses X through XCCF (30 um square) and drives LOAD through the
degeneration XRDEG (about 125 ohm), which sets the loss Gm2 and with it the
tank's centre.
Its source current comes from XMFS, a degenerated PMOS mirror of IREF, and
its gate bias VGF comes from a 1/40 replica of the follower hung about 0.5 V
under VDD (XRVR), so SF sits at that drop at every corner and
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
The drawn core adds about 66 fF of wiring on X, 30 fF on LOAD, 37 fF on G3,
30 fF on GF and 23 fF on IN at the closing commit (Layout gives the table).
Much of X's share lies between the interleaved drain and source strips of the
pull-up XMPX and over the ring, so it goes with the device rather than the
routing.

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
of 1.16 mA (1.26 mA at fast_cold since the sink's replica was matched, Crossings and the tester's trims). The X pull-up carries all slices' current at both codes, and the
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

The noise by line, at tt and slow_hot, for the closed design and the
present one, is in Third revision (Noise by line). The per-device table of
the schematic of commit 280ca96 that stood here described the closed design
and was taken out.

Output buffer
-------------

The buffer is an NMOS follower (W=48, L=0.15) in an isolated p-well with its
body on RFOUT, AC-coupled from LOAD through about 530 fF with its gate at
0.9 VDD from a poly divider. Its drain current flows through about 130 ohm of
poly from VDD, and that node drives the gate of the RFOUT sink (W=128,
L=0.15, 2 um fingers) through about 2.5 pF, so the sink pulls harder as
RFOUT rises. At 2.44 GHz the sink carries about three times the follower's
signal current, which brings the output impedance to about a quarter of the
follower's own. The follower's gate sits directly on the coupling
capacitor, whose bottom plate is on GF. The follower's lagging output gives
LOAD a negative input conductance of about -55 uS at tt, which the tank's
loss budget absorbs (Design failures and their fixes). The follower's p-well to deep n-well junction stays reverse-biased by
about 1.2 V, also through the supply ramp (``benches/blocks/buf_ramp.spice``),
and a 40 fF capacitor stands in for it, because the kit's pw2dn model stalls
the chip's operating point at slow_cold.

From ``benches/blocks/buf_ac.spice`` on the schematic, typical passives,
with RFOUT loaded by 50 ohm, 200 fF and the detector in normal mode (commit
1b15598):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C, 1.62 V
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.98 V
   * - Gain LOAD to RFOUT at 2.44 GHz
     - 0.684
     - 0.708
     - 0.649
     - 0.701
   * - Input capacitance at LOAD (fF)
     - 41.0
     - 39.5
     - 42.5
     - 40.2
   * - Input conductance at LOAD (uS)
     - -55.1
     - -57.1
     - -63.8
     - -40.2
   * - Compression at 250 mV peak on LOAD (dB)
     - 0.12
     - 0.15
     - 0.29
     - 0.06
   * - Supply current (mA)
     - 4.68
     - 4.16
     - 4.62
     - 4.72
   * - Sink drain capacitance on RFOUT (fF)
     - 73
     - 81
     - 83
     - 64

The buffer's noise referred to LOAD is a resistance of 133 ohm at tt (a
``.noise`` run of the buffer alone with LOAD held by a source), against
294 ohm with the former 150 ohm gate resistor, and the model bench puts the
buffer's share of F - 1 at 0.354 at tt and code 13 (0.845 before). What is
left is the follower itself (83 ohm of channel noise and 18 ohm that the
kit's model gives as flicker noise even at 2.44 GHz), its drain resistor
(16 ohm) and the sink (14 ohm). A wider follower at the same current lowers
its share only by adding capacitance at LOAD. At W=64 the noise falls to
113 ohm and LOAD's capacitance rises to 48 fF, and a smaller coupling
capacitor that holds the capacitance also gives back the noise (132 ohm at
46 fF). The drain resistor's line falls as 1/R, but at 150 to 170 ohm it
squeezes the follower's drain room and the noise stays at 133 ohm. So the
follower stays at W=48.

Detector
--------

RFOUT is AC-coupled into two common-source stages with PMOS loads and
shunt-fed gate bias (220 uA each), then a resistor-loaded stage at about
390 uA into 1.6 kohm, which puts the peak node's pole above 2.44 GHz. The peak
detector (W=8) is discharged by 20 uA into about 140 fF, a final time
constant near 0.35 ns, and a PMOS follower with its n-well on DET_OUT drives
the 1 pF and 1 Mohm of pad, probe and voltmeter.

The chain is powered only in test mode. A PMOS header of about 20 ohm joins
its rail VDDD to VDD while TEST_EN is high, and a 5 pF MIM keeps VDDD quiet
at RF. With TEST_EN low the header is open and every node of the chain is
pulled to VSS, so the detector draws about 11 uA, the current of XMNR, the
one device on NB. XMNR stays on in both modes because NB sits behind the bias
block's filter of about 40 ns and is shared with the buffer and the core, so
a mirror on NB that switched with TEST_EN would disturb all of them. XMNR
feeds a local reference (PR, then NL through the switch XMQS) from which
the loads' diode PL and the hold discharge are mirrored. At power-up the
diodes of PL and NL charge their gates from VSS at large overdrive, and PL
settles with a time constant under 1 ns because its diode runs at 240 uA.
In normal mode the power-down takes about 1.8 mW off the supply at every
code. The power_codes bench (tt, extracted core) gives 26.85, 25.15 and
22.66 mW at codes 0, 15 and 31, against 28.69, 26.98 and 24.49 mW with the
chain always on.

From ``benches/blocks/det_step.spice`` on the schematic, typical passives
(commit 1b15598). The bench steps the RFOUT
amplitude (off, A, 1.02 A, 0.3 A, A) for A of 4, 10 and 20 mV; settling is
the time until DET_OUT, after a four-period boxcar, stays within half the
level change that a 2% step makes. It then takes TEST_EN low for 40 ns
under a 5 mV tone and high again. The power-up error is the mean level over
the last 5 ns of the first 20 ns step after TEST_EN rises, less that of the
second step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, -40 C, 1.62 V
     - ss, 85 C, 1.62 V
     - ff, -40 C, 1.98 V
   * - Gain RFOUT to the peak detector (dB)
     - 30.7
     - 30.3
     - 29.5
     - 32.9
   * - DET_OUT change for +2% at 4 mV (mV)
     - 1.34
     - 1.26
     - 0.98
     - 2.02
   * - Worst settling over the 4, 10 and 20 mV steps (ns)
     - 6.2
     - 6.6
     - 6.1
     - 7.2
   * - Power-up error at 5 mV (mV)
     - -0.03
     - -0.02
     - -0.03
     - -0.03
   * - Supply current in test mode (mA)
     - 1.28
     - 0.98
     - 1.20
     - 1.35
   * - Supply current in normal mode (uA)
     - 11.4
     - 10.2
     - 11.1
     - 12.1

The detector's slope is lower than when the chain ran from VDD, whose 2%
change at 4 mV was 1.51, 1.76, 1.19 and 2.28 mV at these corners. The loads
run at a 1:1 ratio to the PL diode, whose Vsd of 1.2 V at slow_cold is well
above the loads' 0.73 V, so at L=0.15 they carry 165 uA rather than 220 uA
there, and the header takes another 25 mV of room.

Switching TEST_EN leaves the load node's resonance in place.
``benches/blocks/enable_tank.spice`` drives 1 A of AC current into LOAD with
both RF ports and TEST_IN on 50 ohm and finds the resonance, where the
imaginary part of LOAD's admittance crosses zero, at codes 12, 13 and 14
with TEST_EN low and high. At code 13 the shift is -0.012% of f0 on the
schematic (tt), 0.0065 of a code whose step is 1.85% there. The same deck
with the core's extraction in place of its schematic (a one-off run outside
the project's benches, commit 1b15598) gives:

.. list-table::
   :header-rows: 1

   * - Figure, code 13, extracted core
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Resonance in normal mode (GHz)
     - 2.547
     - 2.322
     - 2.208
     - 2.767
   * - One code's step (% of f0)
     - 1.89
     - 1.80
     - 1.81
     - 1.95
   * - Shift when TEST_EN rises (% of f0)
     - -0.008
     - -0.008
     - -0.009
     - -0.007

That is at most 0.005 of a code, far inside the third of a code allowed.

The chain has more than the plan's 25 dB because 120 mV at the peak detector
for 5 mV at RFOUT already needs 27.6 dB at slow_hot, and the peak detector
needs about 130 mV to give 1 mV per 2%. At fast_cold a 20 mV input
compresses by 1.3 dB, softly.

The injection path is unchanged: IN sees 23.3 to 23.5 fF in test mode
(``benches/blocks/inj_ac.spice``, four corners), and the isolation with
TEST_EN low is 61 to 90 dB.

Closing on the extracted core
-----------------------------

The drawn core resonates 23 to 24% below its own schematic (table below), so
the values that centred the schematic left the band row at 0.85 on the
extracted core (Design failures, Tank low on the drawn core). We moved the
tank up with the gyrator's coupling and its loss rather than with current,
because the X column has no room for more slice current at slow_hot: a 25%
larger slice current dropped f(28) at slow_hot from 2.11 to 1.93 GHz, as the
slices and the pull-up left saturation. The sensitivities quoted here come
from the extracted netlist of the core with one value edited at a time, with
the band bench's codes 3 and 28:

- XCC3 and XCCF from 16 to 30 um square. The coupling from LOAD to G3 rises
  from about 0.65 to 0.89 to 0.92, and from X to GF to 0.93 to 0.96 (extracted
  core, code 15, 2.44 GHz). At tt this alone raised f(28) by 9% and the tank's
  Q at code 28 from 2.85 to 4.06, since more of LOAD's swing reaches the
  slices and more of X's reaches the follower.
- XRDEG from 8.9 to 5.1 um (about 214 to 125 ohm). Gm2 rises by about
  a third, which lifts the centre as sqrt(Gm2) and spends the Q that the
  coupling gained.
- The pair's current up by a third (XRT 14.3 to 11 um, with its replica's
  XMPP and XRTR scaled) and XCC1 from 10 to 20 um square. This buys back
  part of that Q: S21 at tt rose from 11.1 to 11.6 dB and the trim's code
  error there fell from 2 to 0, because S21 over the codes near the peak had
  been flat within 0.05 dB.
- The switch rail and the follower's level moved for the review findings
  DR16 and DR18 (below). With the slices saturated at the slow corners the
  spread at a fixed code fell from 1.33 to 1.27 (fast_cold over slow_hot at
  code 3, extracted).

Load node's resonance at codes 3 and 28, in GHz, from
``signoff run signoff/prelna_core.toml`` (extracted) and ``signoff sim
signoff/prelna_core.toml band --corner ... --schematic`` (schematic), at the
closing commit:

.. list-table::
   :header-rows: 1

   * - Corner
     - f(3), extracted
     - f(28), extracted
     - margin, extracted
     - f(3), schematic
     - f(28), schematic
     - before closing, extracted
   * - tt
     - 2.00
     - 3.16
     - 1.22
     - 2.63
     - 4.10
     - 1.59 / 2.52
   * - slow_cold
     - 1.84
     - 2.86
     - 1.17
     - 2.40
     - 3.68
     - 1.35 / 2.12
   * - slow_hot
     - 1.74
     - 2.71
     - 1.11
     - 2.26
     - 3.48
     - 1.32 / 2.08
   * - fast_cold
     - 2.19
     - 3.50
     - 1.11
     - 2.88
     - 4.54
     - 1.75 / 2.80

The margin is the smaller of 2.44 GHz over f(3) and f(28) over 2.44 GHz
(the band row, at least 1). The last column is the drawn core with the values
of commit c4f7ee1 and the layout's riser fix only. The whole chip trims above
the tank's own crossing of 2.44 GHz, by under a code at fast_cold and about
six at slow_hot, because S21 at 2.44 GHz peaks where the tank's f0 is a few
percent above it and Rp grows with the code. The trim lands on codes 7 to 23
over the corners (Results at the corners), with tt at 13 between fast_cold's
7 and slow_hot's 23, which leaves four and five codes inside 3 to 28. The
schematic alone now resonates 30% high and misses the band row at tt and
fast_cold; only the extracted core is centred.

DC changes at slow_hot (``benches/blocks/core_dc.spice``, schematic, ss,
85 C, 1.62 V, high passives, code 0), before and after the closing:

.. list-table::
   :header-rows: 1

   * - Margin over saturation (mV)
     - before
     - after
   * - XM34, slices
     - 93
     - 140
   * - XMSO, offset switch
     - 237
     - 216
   * - XMPX, X pull-up
     - 356
     - 286
   * - XMDX, dump sink at X
     - 127
     - 116
   * - XMFS, follower source
     - -52
     - 45
   * - XMCAS, cascode
     - 344
     - 221
   * - XMCG, CG
     - 45
     - 50
   * - XMSINK, sink
     - 57
     - 47

XMD4 and XMD0, the dump switches, sit 78 mV inside triode at code 0 at
slow_hot, because DM is one PMOS Vsg under 1.62 V and the slice drains rose.
They still pass the dumped current, and the slices behind them stay 140 mV
above saturation. The cascode keeps 0.49 mA at fast_cold, 0.58 mA at
slow_cold, 0.69 mA at tt and 0.79 mA at slow_hot. Its larger current lowers
DCG, so XRCAS went from 10 to 11.5 um to raise VCAS: the CG and the sink then
share the stack's room at slow_hot with 50 and 47 mV, and VCAS's feed XMPC
sits about 50 mV inside triode there, as it did before (45 mV). At
slow_cold XMFS is still 29 mV inside triode (93 mV before), since its IREF
mirror carries 2.6 mA there.

Layout
------

``layout/prelna_core.py`` draws prelna_core from the kit's layers with
klayout.db, since the kit's KLayout device library does not load here. The
devices sit in two rows about a routing channel, each MOS device or matched
group in one diffusion row with a gate bar, li and met1 on its strips and
met2 buses. Every pin rises on met3 to its net's met4 track in the channel.
Poly resistors longer than 18 um are split into an odd number of series
segments joined in met1. The pair is one ABBA row with a dummy finger at each
end, and the 43 slices one row mirrored about its centre (only the single
unit-0 finger sits half a pitch off), also with end dummies; each dummy's
gate, source and drain are tied to the guard ring, so LVS drops them. Every
NMOS group has its own substrate ring to VSS, which is also its body tap,
and every PMOS group its n-well ring to VDD. The follower XMF has its n-well
and ring on SF. VSS is the only net that taps the substrate.

Most of the wiring capacitance first came from inside the devices: opposite
met1 strips 0.22 um apart couple about 94 aF per um of finger in Magic's
rules, so X carried 121 fF and IN 64 fF in the first drawing. Rows on RF
nets now leave met1 off their source and drain strips (met1 stays only as a
pad under each via, and on the sources of XMCG, the pair and the slices,
where a bare li strip's resistance would count), the buses are spread over
the fingers, the RF nets take the tracks on the channel's edges, and X's
devices sit together in the upper row. The bare li strips add a few ohm of
series resistance on some sources, which the capacitance-only extraction
does not see.

Wiring capacitance per node, summed from ``signoff extract
signoff/prelna_core.toml prelna_core`` at the closing commit (Magic,
capacitance only):

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - of it to VSS (fF)
   * - X
     - 65.8
     - 13.3
   * - LOAD
     - 30.2
     - 10.9
   * - IN
     - 22.9
     - 3.2
   * - G3
     - 37.0
     - 25.7
   * - GF
     - 29.5
     - 20.3
   * - G1
     - 16.9
     - 11.0
   * - SF
     - 60.2
     - 33.1
   * - DCG
     - 35.3
     - 6.3
   * - S3
     - 33.7
     - 15.0
   * - DM
     - 71.5
     - 11.9

The whole core carries 949 fF of wiring. The X node's part is mostly li to li
between X's strips and the opposite strips of its own devices (XMPX, XMSO,
XMDC and the switches), which only fewer or shorter fingers would cut, and
its track along the upper row. G3 and GF carry the bottom plates of the 30 um coupling
capacitors and their devices' gate bars.

Model of gain and noise
-----------------------

``prelna/model.py`` describes the amplifier as three linear pieces. The load
node is the active inductor's tank, L and Rs in series across Gp and Cp,
with L = C_X/(gm1 Gm2), Rs = G_X/(gm1 Gm2), Gp the follower's loss less the
pair's negative conductance, and Cp everything on LOAD, the buffer's input
included. RFIN is a conductance and a shunt capacitance (G_in + jwC_in)
behind the pad, and the CG passes G_t, gm_t with a single pole, into LOAD.
The buffer is a gain A_buf with a single pole into 50 ohm || 200 fF. S21 is
2 G0/(G0 + jwC_pad + Y_in) times G_t/Y_L times A_buf.

We fit these forms from block AC benches on the extracted core rather than
compute them from device parameters, because the extraction renames every
device. The model bench (``benches/model.py``) runs four decks at its corner:

- ``tank``: 1 A of AC current into LOAD at every code, RFIN in 50 ohm, 45
  points from 1.4 to 3.6 GHz, fitted for L, Rs, Gp and Cp (a linear solve
  for the start, then Gauss-Newton on the relative error of Y_L). The fit
  stays within 4% of |Y_L| over the whole span and within 0.16 dB at
  2.44 GHz at every code (the four corners, an early run of the bench), and
  a fit further off than 10% fails the bench.
- ``input``: RFIN driven from 50 ohm with LOAD held at AC ground through
  1 F, for RFIN's admittance and the CG's short-circuit transfer, 2.2 to
  2.7 GHz at code 15.
- ``buffer``: prelna_buf with prelna_bias and prelna_det, LOAD driven from a
  source, into the port and its 50 ohm.
- ``noise_CODE``: a .noise run of the whole amplifier at the trimmed code,
  whose generators (``print all`` in noise2) are summed by the node where
  they enter: IN (the sink, found by its nets IN and SSINK, also across
  resistor pieces of the extraction, the injection switch), across the CG
  (the devices with their gate on VG, and prelna_cin's gate feed), LOAD (the
  rest of the core, prelna_bias and prelna_dac) and the buffer (prelna_buf
  and prelna_det). ``prelna/noise_parts.py`` does the grouping.

Measuring the input with LOAD at AC ground and the load node with RFIN in
50 ohm makes the chain exact for any linear two-port, so the CG's output
conductance and its feedback through the cascode cost nothing, and the
model's error is that of its fitted forms. Its S11 uses the short-circuit
input admittance, which leaves out the load's effect on the input, and reads
up to 0.5 dB better than the transistors'. Its NF takes each part's noise
conductance from the trimmed code, so it equals the transistors' there to
within the S21 error and shows how the noise moves with frequency, code and
temperature.

Fitted at each corner's trimmed code (model bench, extracted core, run at
commit cab251c):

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

The X node sets the tank's Q: Rs is 9 to 22 ohm at the trimmed codes and
about doubles from -40 to 85 C at a fixed code (``make sweep``, code 7: 22
to 53 ohm at ff, 16 to 30 ohm at tt), while Gp moves by under 25%. Shares of
F - 1 by part at the trimmed code, from the same run:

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

The load node's parts (the gyrator, the pair, the cascode, the bleed and the
bias and DAC feeds) carry most of F - 1, which is the finding of the noise
section.

``make sweep`` refits the model at every code, at -40 to 85 C in steps of
5 C and at 27 C, at the three process and supply settings of the corners, and
records ``doc/model_sweep.csv`` with ``doc/model_code.png`` and
``doc/model_temperature.png`` (commit c70b673, 81 points, none failed). At a
fixed code the centre falls by 5 to 9% from -40 to 85 C. After one trim at
27 C (the model's S21 peak, which stands in for the test-mode trim) S21 holds
within 1.4 dB over temperature at tt and 0.4 dB at ss, but at ff it falls
from 12.0 dB at -40 C to 7.8 dB at 85 C, and no code does better there. That pointed to
the crossing fast_hot_high_supply, which the transistors confirmed (Crossings
and the tester's trims).

The model's fault, ``tests/faults/input_coupling_hundredth.patch``, types
the RFIN coupling capacitor 7.4 um square for 74 um (about 0.11 pF). Its
reactance then dwarfs the CG's input resistance, which the model's input form
leaves out, and the model row misses by 4.4 to 6.9 dB (signoff sim at tt,
slow_hot and fast_cold, commit d20c5e8, on the closed core). A capacitor at a tenth of its area (1.1 pF) moves
the model by only 0.44 to 0.94 dB, inside the row, so the row does not
catch that smaller slip.

Review findings
---------------

The third design review's findings on the built core and what became of each.
Figures are from the extracted core unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding
     - Outcome
   * - DR20
     - The dump-return sink XMDX puts its channel noise on X at low codes.
     - Fixed in part. XRDX and XRDN doubled (7.4 to 14.8 um), so XMDX carries
       0.15 V (tt) to 0.19 V (slow_hot) of degeneration at code 0 instead of
       0.07 to 0.09 V, and gm R goes from about 0.8 to 1.6, which cuts its
       noise conductance at X by about a third by hand. The 0.3 V that the
       finding asks for does not fit: DXD sits one XMDC Vgs under VSW, and
       XMDX keeps 116 mV over saturation at slow_hot with 0.19 V (schematic).
       Its share of F - 1 was not rerun by device.
   * - DR18
     - VSW puts the slices in triode at slow_hot.
     - Fixed. The switch replica XMSWR now runs at the switches' density
       (XMPW 19.2 to 38.4 um) on 0.45 V of poly (XRSWR 11 to 6 um), so the
       slices keep 140 to 250 mV over saturation at every corner (93 mV
       before at slow_hot). A full stack replica was not needed, since the
       switch's Vgs at its own density is what moved the drains.
   * - DR16
     - The follower's current source XMFS has no room for SF's swing.
     - Partly. XRVR 27 to 36 um puts SF 0.49 V under VDD at slow_hot, which
       gives XMFS 45 mV over saturation at DC (-52 before) and still leaves
       the cascode 221 mV. The 0.77 V that the finding asks for would put the
       cascode into triode at slow_hot, since LOAD follows SF, so SF's peaks still
       take XMFS into triode, and at slow_cold XMFS is 29 mV inside triode at
       DC. The lower XRDEG cuts SF's swing above LOAD, and P1dB holds at
       -22.1 and -22.9 dBm at the slow corners.
   * - DR17
     - The X pull-up leaves saturation, and the X column does not fit 1.62 V.
     - Fixed at DC. XRXF 50 to 57 um lifts X by about 60 mV at slow_hot,
       which shares the room between XMPX (286 mV over saturation at
       slow_hot) and the switches (XMSO 216 mV, XMDC 197 mV) after the switch
       rail rose for DR18. With Gm2 a third larger X swings less for the same
       LOAD swing.
   * - DR19
     - The coupling to G3 passes only 0.62 to 0.67 of LOAD.
     - Fixed. XCC3 at 30 um square gives 0.89 to 0.92 on the extracted core
       (tt, slow_hot, fast_cold at code 15).
   * - DR22
     - No floor on the cascode's current after the bleed.
     - Fixed. XMBN 5 to 4.5 um trims the bleed by a tenth, so the cascode
       keeps at least 0.49 mA (fast_cold), over the floor of 0.46 mA
       (schematic, core_dc). XRCAS 10 to 11.5 um gives the CG back the Vds
       that the larger cascode current took.
   * - DR21
     - The start-up device may keep drawing current.
     - XMS2 grounds SU once NA rises. In the operating point after
       start-up SU sits at 1.7 to 3.4 mV and XMS3 carries under 1e-19 A
       against a reference of 12.7 to 17.8 uA at the four corners, at codes 0
       and 31 (schematic bias, a DC run in the manner of core_dc).
   * - DR23
     - The slices' current no longer follows IREF.
     - Kept. The slices follow the constant-gm reference so that gm1, and
       with it the centre, does not follow the mobility. The departure goes
       into the design review.
   * - DR24
     - The pair is not cross-coupled.
     - Kept. The source-coupled cell with XM1A sensing LOAD through XCC1 is
       what fits the headroom at 1.62 V. The layout matches XM1A and XM1B in
       one ABBA row for their Vgs, and the departure goes into the design
       review.

Design failures and their fixes
-------------------------------

Sink replica off the sink's bias.
  The sink's gate came from a narrow diode-connected replica at 0.8 to 0.9 V
  of Vds against the sink's 0.2 V, so the sink ran at 45 times the
  replica's current at ff and 52 times at ss, and gm_t fell 8% at the fast
  corners (S11 -9.64 dB at ff with high passives). Fix: a whole sink finger
  as the replica, its drain held near IN by a CG replica (commit 64bec09).
  The redesign's poly sink replaced both.

Trim record cut inside its last number.
  read_table accepted a record whose last line ended in the middle of a
  number, and parsed it as a wrong level. Fix: the table must end in a line
  end, and a test feeds such a record (commit a13645b).

Two-unit slice dead on the schematic.
  XM31 was one device of W=6 with nf=2. The kit's model bin for that size
  carries a tenth of the current of two 3 um fingers and fails its
  parameter check at ff, -40 C, so bit 1 of the code did almost nothing on
  the schematic (S21 at code 2 under code 1). The extracted core splits the
  device into single fingers and was not affected. Fix: XM31A and XM31B,
  one finger each.

Compression at 1.62 V after the slices lost their degeneration.
  With XR3 gone and 3 um slices at 80 uA, gm1 per unit of current rose so
  far that X's signal current reached the steered slices' DC current near
  -32 dBm at slow_cold (P1dB -33.7 dBm, rf bench at be1ce09). Fix: 2 um
  slices at about 0.1 mA, for gm/I near 6 (-28.5 dBm at 189cd5d).

Pair bias on VDD, and too much loss at fast transistors and 1.62 V.
  The pair's bias replica was fed by XMPP at W=25, which wanted more current
  than the replica could take, so it sat in triode and VPAIR followed VDD
  45 mV under it at every corner. The pair's current then followed the
  supply, 0.59 mA at fast_cold against 0.41 mA at tt and at ff, 27 C,
  1.62 V, where the load feed's conductance had grown with the low
  resistors. S21 there fell to 9.52 dB, and no CI corner had that
  crossing. Fix: XMPP saturated with a shorter tail, the level shift of the
  X pull-up from IREF, a longer load feed and bleed, and SF lower for
  slow_cold's P1dB (Third revision, Loss at fast transistors, low resistors
  and 1.62 V). The crossing is a corner of ``signoff/prelna_crossings.toml``.

Even codes under their neighbours at the S21 peak.
  The bit-0 drain bus lay at the edge of the slice row's buses, beside VSS,
  so its node had about 4.5 fF to ground for one unit and bit 0 cancelled
  more loss than its share. Codes two apart then tied in S21 at the peak,
  and the detector picked the upper one (code error 2 at tt, signoff sim at
  ebe6e9b). Fix: drain buses ordered outside in by strip count in
  ``layout/prelna_core.py`` (commit 9477e04).

Detector never settles after a code change.
  The dump to VDD makes the X pull-up carry only the steered current, so X
  moves by about 0.35 V over the codes and the pull-up's gate, behind about
  60 kohm and 1.4 pF, re-settles after every code change. Not fixed: the
  trim still ranks the codes (code error 0), and settling stays open.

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

Model 0.4 dB under the transistors.
  The first single-pole fits of the CG's transfer and of the buffer took the
  slope of Im(1/H) against frequency from a line with an intercept, which
  put the CG's pole at 6.7 GHz instead of about 17 GHz and the model 0.35 to
  0.40 dB under the transistors at every code at tt. A single pole makes
  Im(1/H) a line through the origin, and the fit now draws it so: 0.05 to
  0.10 dB at tt.

Operating point refused after true gmin stepping.
  The benches counted every log line with "failed" as a failed run, so an
  operating point that ngspice found by true gmin stepping after its dynamic
  gmin stepping failed voided the run. That stopped the model bench's tank
  deck at slow_cold and, before, the schematic trim at slow_cold. The
  benches now accept exactly that hand-over when true gmin stepping
  completes (``benches/fixture.py``, with its tests), and still fail on any
  other failed step, error or singular matrix.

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

Tank low on the drawn core.
  With the values of commit c4f7ee1 the drawn core resonated at 1.59 and
  2.52 GHz at codes 3 and 28 at tt, and the band row missed at slow_hot with
  a margin of 0.85 (extracted). Adding 20 fF at a node of the extracted core
  shows C_X near 330 fF and C_L near 290 fF at tt, of which 63 and 25 fF are
  wiring. The rest is devices, and the X column cannot shed them: halving
  the pull-up or the switches, or adding slice current, put that column out
  of saturation at slow_hot. The fix was the gyrator's own coupling and
  loss, 30 um coupling capacitors and a 125 ohm degeneration (Closing on the
  extracted core).

No room for LOAD's riser.
  With the core's new sizes ``make layout`` stopped with "no room for a
  riser of LOAD between 54.26 and 64.66": the pair's LOAD bus fell under
  the cascode's and XCC3's LOAD risers in the upper row, and tank nets keep
  two pitches from every other net's riser. XRG1 now comes before the pair
  in the lower row, which moves the pair's risers 6.75 um to the right.

Buffer lost half its gain to its own sink.
  The first cut's follower had its body on VSS and a W=460, L=0.5 sink at the
  NB density, whose drain put several hundred fF on RFOUT, so it gave 0.31
  into 50 ohm. The follower now sits in an isolated p-well with its body on
  RFOUT, and the sink is a shunt-feedback sink at L=0.15 with about 80 fF of
  drain.

A pre-follower cost more gain than it saved.
  A 0.5 mA pre-follower kept LOAD at 17 fF, but it passed only 0.77 into the
  main follower's gate node and the two coupling capacitors cost another 12%
  (0.46 at tt in all). It was dropped for the shunt-feedback sink.

Sink current a third high.
  A W=0.5 diode mirrored into a sink of 6 um fingers gave 6.3 mA instead of
  4.8 mA, because of the narrow diode's threshold. The diode now has the
  sink's own 2 um finger width.

Negative input conductance from the buffer.
  The follower's output lags its gate, so its Cgs passes a current that leads
  the voltage at LOAD by more than 90 degrees: -55 uS at tt, which would raise
  the tank's Q and move the pair's ratio. About 150 ohm of poly in series with
  the gate brought it to -10 to -26 uS over the corners, but on the closed
  design that resistor cost 0.49 of F - 1 at tt (model bench, 0.845 with it
  and 0.354 without) and about 0.16 dB of NF. It is gone, and the kicked
  transient at fast_cold with 25, 50 and 100 ohm sources still decays within
  10.4 ns, as with the resistor.

The kit's p-well junction model stalls the chip.
  With the pw2dn model on the buffer's follower, the chip's operating point at
  slow_cold failed dynamic gmin stepping under KLU, and the kicked transient
  at fast_cold with a 100 ohm source stopped on a too-small timestep inside
  the junction. The junction stays reverse-biased by about 1.2 V, so a 40 fF
  capacitor stands in for it in the buffer's schematic.

Detector power-up held low by PL.
  With the detector powered down in normal mode, the first code step after
  TEST_EN rose read 4 mV low. PL's diode ran at 50 uA, and its gm against
  the 0.8 pF on PL left a 3 ns time constant. The diode now carries 240 uA
  and the loads mirror it 1:1, so the step reads within 0.03 mV at tt.

Detector power-up disturbed NB.
  The first power-down switched the NB mirrors' drains between VSS and their
  operating levels, and the charge that their gates took from NB held
  DET_OUT 5 mV low for about 100 ns, the time constant of NB's filter. Only
  XMNR now sits on NB, and it stays on in both modes, so power-up leaves NB
  alone.

Peak detector in moderate inversion.
  At 33 uA in W=8 the peak detector followed square law and gave only 0.70 mV
  per 2% at 4 mV at slow_hot. A wider device loaded the peak node and lost
  3.6 dB of chain gain. The discharge is now 20 uA, stage 3 runs at twice the
  current into half the load, and stages 1 and 2 at 220 uA, for 1.19 mV.

Results at the corners
----------------------

From ``signoff sim signoff/prelna.toml BENCH --corner CORNER --samples 0``
with the extracted core (the default), at the closing commit. The sink's matched replica (commit cab251c, README) later moved
S11 at slow_hot to -10.11 dB, S21 at tt and fast_cold to 11.85 and 12.13 dB,
power to 24.49 mW and the detector's settling at tt to 55.8 ns. The rf bench
trims with the test mode first and measures at the code it chose.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - trimmed code (rf bench)
     - 13
     - 19
     - 23
     - 7
   * - S11 max, 2.40 to 2.48 GHz (dB)
     - -10.8
     - -10.7
     - -10.1
     - -10.8
   * - S21 at 2.44 GHz (dB)
     - 11.6
     - 13.6
     - 14.0
     - 11.5
   * - noise figure (dB)
     - 11.3
     - 9.7
     - 11.5
     - 10.4
   * - input P1dB (dBm)
     - -17.1
     - -22.1
     - -22.9
     - -20.3
   * - gain of the -40 dBm transient (dB)
     - 11.6
     - 13.6
     - 14.0
     - 11.5

The power at tt and code 31 is 24.0 mW (power bench). Start-up settles in
1015 ns at tt, 1113 ns at slow_cold, 1378 ns at slow_hot and 632 ns at
fast_cold (startup bench). That is slower than the schematic before the closing
(540 to 949 ns). G3 and GF now charge about 1.8 pF each through their bias
resistors of roughly 230 and 210 kohm, time constants near 0.4 us, which is
the likely cause. The kicked
decay over 25, 50 and 100 ohm is at most 10.3 ns at tt, 7.4 ns at slow_cold,
9.0 ns at slow_hot and 10.7 ns at fast_cold (stability bench). The trim bench chose code 13 at tt, 19 at slow_cold, 23 at slow_hot and 7 at
fast_cold, each with a code error of 0. The detector's settling is 51 ns at
tt, 33 ns at slow_cold, 30 ns at slow_hot and 16 ns at fast_cold (missed;
99.9 ns at tt before).

S21 meets 10 dB at every corner with the reworked buffer (0.65 to 0.71 into
50 ohm), by 1.5 dB at fast_cold and tt, where the trimmed code and with it
the tank's Q are lowest: Q rises with the code, since gm1 does and C_X does
not. S21 over the codes is not quite monotonic near the peak at the binary
carries (code 8 below code 7 and code 12 below code 11 by 0.01 to 0.02 dB at
tt, trim bench), which matters only because the peak is flat.

Crossings and the tester's trims
--------------------------------

Three crossings that CI leaves out were run once with ``make crossings`` at
the closing commit, ff at 85 C and 1.62 V with typical passives, ss at 27 C
and 1.8 V with low passives, and ff at 27 C and 1.8 V with high passives:
every block bench on the schematic (``benches/blocks/run DECK PROCESS TEMP VDD
PASSIVES``), and the trim and rf benches on the whole chip with the extracted
core (``signoff sim benches/crossings.toml trim rf --corner ... --samples
0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.62 V, typical passives
     - ss, 27 C, 1.8 V, low passives
     - ff, 27 C, 1.8 V, high passives
   * - Trimmed code, S21 peak code
     - 19, 15
     - 7, 7
     - 19, 19
   * - S11 max (dB)
     - -9.69
     - -10.70
     - -9.64
   * - S21 at the trimmed code (dB)
     - 8.67
     - 11.50
     - 11.46
   * - Noise figure (dB)
     - 12.5
     - 11.2
     - 11.6
   * - Input P1dB (dBm)
     - -17.5
     - -16.2
     - -19.8
   * - Detector swing, tone off to the peak (mV)
     - 3.6
     - 17.6
     - 29.4
   * - CG gm_t Rs (core_dc, schematic)
     - 0.87
     - 1.24
     - 0.87
   * - Buffer gain into 50 ohm (buf_ac, schematic)
     - 0.628
     - 0.673
     - 0.682
   * - Detector change for +2% at 4 mV at RFOUT (det_step, schematic, mV)
     - 0.55
     - 1.53
     - 1.39
   * - Detector settling, worst step (det_step, schematic, ns)
     - 5.7
     - 6.4
     - 6.9

Two crossings miss rows, and both are listed in ``signoff/pending``:

- ff, 85 C, 1.62 V, typical passives. The detector's chain loses gain where
  the short devices' output resistance falls (0.55 mV per 2% at 4 mV), so the
  detector swings only 3.6 mV from tone off to the peak and the trim picks
  code 19 against an S21 peak at code 15 (code error 4). S21 at the chosen
  code is 8.67 dB and the -40 dBm transient gives 8.67 dB, under 10 dB, and
  S11 reaches -9.69 dB because gm_t Rs falls to 0.87.
- ff, 27 C, 1.8 V, high passives. S11 reaches -9.64 dB, because the poly is
  high and gm_t Rs falls to 0.87 (gm follows 1/XRR).

A fourth crossing, ff, 85 C, 1.98 V with low passives, was added after
``make sweep`` showed the model's S21 falling to 7.4 dB there (Model of gain
and noise). The trim and rf benches at commit 4eed30a (``signoff sim
benches/crossings.toml trim rf --corner fast_hot_high_supply --samples 0``,
extracted core) confirm it: the trim picks code 7, the S21 peak code, but S21
there is 7.44 dB and the -40 dBm transient gives 7.41 dB, under 10 dB. S11
is -10.46 dB, NF 12.2 dB and P1dB -15.8 dBm, and the detector does not
settle within its 100 ns window after the jumps. The loss at X that sets Rs
grows with temperature at every process and most at ff, so the tank's Q at
the trimmed code falls to about 1. It is listed in ``signoff/pending``.

After these runs the sink's gate replica was matched to the sink, which
mended S11 at both fast crossings. The old replica, one diode-connected
1.5 um finger at 0.8 to 0.9 V of Vds against the sink's 0.2 V, gave the sink
45 times its current at ff and 52 times at ss, so the CG ran at 77 to 79
times the reference's current at ff against 87 to 92 at ss, and gm_t fell to
17.3 mS at ff with high passives. It is now a whole sink finger over 8 times
the sink's resistor, with its drain held near IN by a CG replica on VGB
(XMSC), and the sink carries 7.8 to 8 times its current at every corner.
The attempts on the crossings, each run with ``signoff sim
benches/crossings.toml trim rf --corner CROSSING --samples 0`` on the
extracted core:

1. Matched replica alone (XMSR one sink finger, XRSR 8 times XRSINK, XMSC,
   XMPS from W=16 to W=108 to hold the sink's current at slow_hot). S11 at
   ff with high passives -9.64 to -10.30 dB, with every row of the four
   corners met, but detector settling at tt went from 51.0 to 73.2 ns,
   because the larger CG current at tt comes out of the follower through the
   cascode and moves the tt tank half a code up. Not kept.
2. The same with the follower's source mirror XMFN from W=4 to W=4.1, which
   returns those 80 uA. S11 at ff with high passives -10.32 dB and at ff, 85
   C, 1.62 V -10.16 dB, both met. At ff, 85 C, 1.62 V (typical passives) the
   S21 peak moved to code 19, where the trim lands, so the code error went
   from 4 to 0, and S21 rose from 8.67 to 9.20 dB, still under 10 dB. At ff,
   85 C, 1.98 V S21 rose from 7.44 to 7.83 dB, but the trim now picks code 9
   against a peak at 7 (code error 2): the two codes' detector levels differ
   by 7 uV and their S21 by 0.025 dB. The four corners stay met, with power
   24.49 mW and detector settling 55.8 ns at tt. Kept.

The detector chain was tried once against the code error at ff, 85 C,
1.62 V, before the replica was matched: XM1 and XM2 at L=0.18 (W=8), XM3 at
L=0.18 and XMP2's gate AC-coupled from D1 gave 28.5 dB of chain gain there
(25.8 before) and 0.91 mV per 2% (0.55), but the trim still picked code 19
against the peak at 15. S21 over codes 15 to 19 lay within 0.04 dB, and with
an ideal detector in a replay of the sweep the pick between 15 and 17 flipped
with a few fF of loading, so the code error there was set by the flat tank,
not by the detector. Not kept. The code changes also put a +57 mV step on
RFOUT's DC at the 15 to 16 change and -4 mV dips at single-bit changes, which
the chain amplifies at low frequency into DET_OUT steps of up to 250 mV; this
is the likely cause of the slow settling tail.

The loss at X was tried once on its own, with the replica unmatched: at ff,
85 C the X pull-up's gate shift (XMXS) and the follower's gate replica
(XMVN) draw a current that follows 1/(mobility R) from the constant-gm
reference, which dropped 0.85 V across XRXF and left XMPX 40 mV over
saturation, trebling its loss at X. Mirroring both from IREF (NB into the
core, XMXS at W=1 and XMVN at W=1.5) raised S21 at ff, 85 C, 1.98 V from
7.44 to 9.22 dB and at ff, 85 C, 1.62 V from 8.67 to 9.03 dB, still under
10 dB, and kept the four corners' rows met (S11 at slow_hot -10.08 dB), but
the detector's settling at slow_cold went from 33 to 66.9 ns. Not kept.

The buffer, the injection and the slices' DC stay in range at every
crossing. The tank bench's f0 at codes 1, 13 and 30 (schematic) is 2.19,
3.00 and 3.80 GHz at ff, 85 C, 1.62 V, 2.61, 3.52 and 4.44 GHz at ss with
low passives, and 2.20, 2.99 and 3.78 GHz at ff with high passives; the
schematic resonates about 30% above the extracted core, as at the corners.

The trims that a careless tester could run were made at tt on the extracted
core (``signoff sim benches/crossings.toml trim_cases --corner tt --samples
0``, ``benches/trim_cases.py``), each a full test-mode sweep:

.. list-table::
   :header-rows: 1

   * - Case
     - Trimmed code
     - Detector levels, highest less lowest (mV)
   * - RFIN and RFOUT in 50 ohm, tone 0.1 V (as specified)
     - 13
     - 15.2
   * - RFOUT open
     - 11
     - 23.0
   * - RFIN open
     - 13
     - 40.3
   * - tone 6 dB lower
     - 13
     - 4.1

On this closed design an open RFOUT moved the trim by two codes, as DR9
expected, and an open RFIN and a tone 6 dB lower left the code where it was;
the present circuit's trims are in Third revision, Crossings and the
tester's trims.

Rows still missed, and the attempts on them
--------------------------------------------

Each attempt names what changed and the figure before and after at the
worst corner, from ``signoff sim signoff/prelna.toml rf --corner CORNER
--samples 0`` on the extracted core unless it says schematic.

S11 at slow_hot (at most -10 dB), met at -10.08 dB with 0.08 dB to spare
(-10.11 dB since the sink's replica was matched).
  Three changes for other rows moved it first:

  1. Tank centred on the extracted core (XCC3, XCCF, XRDEG): -10.08 dB at
     slow_hot, trimmed to code 27.
  2. Switch rail, SF level, X level and the dump sink's degeneration
     (DR16 to DR18, DR20): -9.92 dB, trimmed to code 23.
  3. Bleed trimmed by a tenth for the cascode's floor (DR22): -9.84 dB.

  The larger cascode current had lowered DCG and left the CG 34 mV over
  saturation at slow_hot. XRCAS from 10 to 11.5 um raises VCAS and gives it
  back: -10.15 dB, and -10.08 dB after the pair's change. Before that fix
  the input at RFIN looked like 66 ohm in parallel with about 0.69 pF, so the
  match is held by the shunt capacitance of the pad, the coupling
  capacitor's bottom plate and IN, and by gm_t Rs near 0.93 where the poly
  is high. A CG conductance near 22 mS would give about -12 dB with that
  capacitance, but the CG and the sink share only about 100 mV of room over
  saturation at slow_hot, so more CG current does not fit without first
  moving IN.

Noise figure (at most 7 dB), on the closed design: best 9.7 dB at
slow_cold, 11.5 dB at slow_hot. The redesign's figures and attempts are in
Third revision (7.5 to 9.8 dB).
  The schematic's attempts (before the closing) stand: 12.1 to 9.4 dB with
  the dump mirror's gate filters, the pair's poly tail and the reference at
  L=0.5; 10.1 to 9.8 dB with the X pull-up at L=0.3; 10.6 to 11.2 dB with
  the CG and sink at 75 times the reference, taken back. On the extracted
  core the X node's wiring (63 fF) adds to C_X and the lower Rp makes every
  source behind LOAD count more: 10.7 to 11.3 dB at tt. The row needs C_X
  to grow with gm1 (Noise), which the power row does not allow, and a CG
  with a larger gm_t Rs, which the headroom at slow_hot does not allow.

Detector settling (at most 15 ns), on the closed design: 51 ns at tt (55.8 ns since the sink's
replica was matched), 33 ns at slow_cold, 30 ns
at slow_hot and 16 ns at fast_cold.
  1. No level behind a coupling capacitor or a large bias resistor moves
     with the code any more (G3, GF and G1 on fixed biases, X within 3 mV
     from code 0 to 31): still 99.9 ns at tt on the schematic, the window
     length, because the band stayed near 0.2 mV.
  2. The tank centred on the extracted core: 79.6 ns at tt.
  3. The pair's current up by a third and XCC1 at 20 um, for a sharper peak
     at the trimmed code: 51.0 ns.

  The band is half the level difference between the chosen code and a code
  two away, and that difference grows only with the tank's Q at the
  trimmed code, which the X node holds near 2 (Design failures, Slow
  detector after a code change).

Not run yet
-----------

The model's sweep over temperature was run without mismatch, and its noise
conductances were fitted at codes 0, 15 and 31 only. The noise table by device and the DC tables other than the slow_hot margins
in Closing on the extracted core were not rerun after the closing, so they
give the schematic of commit 280ca96. The crossings were run once, without
mismatch samples, and the one at ff, 85 C, 1.98 V only with the trim and rf
benches. The trims of a careless tester were run at tt only.
