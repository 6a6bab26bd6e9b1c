cruisefilter datasheet
======================

cruisefilter is a fully differential second-order Butterworth low-pass filter
for the channel of a low-power receiver, on IHP SG13G2 at 1.2 V. It has a
2 MHz cutoff and 0 dB of passband gain. One Rauch (multiple-feedback) biquad of
rppd resistors and cap_cmim capacitors sits around one fully differential
two-stage Miller op-amp, and a 3-bit capacitor trim takes out the process
spread. A small sequencer wakes the filter from power-down in 1.35 us. The main
figure is the integrated output noise over the channel.

Every figure here names the bench of ``signoff/cruisefilter.toml`` that made
it and whether the op-amp in it was the extracted layout or the schematic.
The network, the trim banks and cf_seq are schematic in every run. The runs
are ``signoff sim signoff/cruisefilter.toml BENCH --corner CORNER`` of each
bench on the commit that carries this page, the same decks that ``signoff
run`` judges in CI. The corners are tt (1.2 V, 27 C), slow (ss, rppd and cap_cmim wcs,
1.14 V, -20 C) and fast (ff, bcs, 1.26 V, 85 C).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - Differential input, 0.45 V common mode, driven through 1 kohm per side
   * - outp, outn
     - out
     - Differential output, 0.45 V common mode, for a 2 pF sampling capacitor
       per side
   * - en
     - in
     - Enable, high is active, asynchronous to clk. Must be held low until
       vdd is valid and for at least 10 ns after.
   * - trim0, trim1, trim2
     - in
     - Capacitor trim code, sampled while en is low and held from the bias
       release
   * - clk
     - in
     - 40 MHz clock, which may run during power-down
   * - iref
     - in
     - 10 uA reference current sunk by the macro, sourced from VDD outside.
       It must be present before en rises. The pin sits at 0.6 to 0.85 V, so
       the source needs 0.3 V of headroom at slow.
   * - ready
     - out
     - High 54 clock cycles after en rises, when the output has settled.
       It is a count and does not monitor the bias.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.14 to 1.26 V

Because ready is a count from en, it says nothing about the bias. With no
reference current it still rises at 1.34 us, over an unbiased op-amp whose
output is then 81.6% from its final value and which draws 17 uA from vdd.
Without a clock ready stays low and the macro draws 0.014 uA. The reference
must therefore be running before en rises.

The flops of the sequencer start in any state at power-up. With en held low
they are cleared. A part powered up with en already high can raise ready
without the bias sequence and with an unsampled trim code, which is why en
must stay low until the supply is valid.

Filter
------

The half circuit has R1 from the input to node A, R2 from A to the opposite
output, R3 from A to the summing node, C1 at A and C2 from the summing node to
the opposite output. The gain is R2/R1 and w0^2 = 1/(R2 R3 C1 C2). The cmref
divider (100 kohm per side from the input pins) loads the 1 kohm source by
1%, so with an ideal op-amp C1/C2 would be 4.02 rather than 4, with R3/R2 at
0.497. The op-amp's finite GBW adds phase in the loop and lifts Q from 0.707
to 0.735, so C1/C2 is drawn at 3.72. Q goes as the square root of C1/C2, and
the product C1 C2 was set so that code 3 lands on 2.0 MHz at tt. A fit of the
trimmed response from 10 kHz to twice the cutoff (shape bench,
``scripts/biquad_fit.py``) gives Q = 0.706 at tt, 0.709 at slow and 0.705 at
fast on the extracted op-amp.

.. list-table::
   :header-rows: 1

   * - Element
     - Device
     - Value at tt
   * - R1
     - rppd 2/78.295 um
     - 10.153 kohm on chip, plus the 1 kohm source
   * - R2
     - rppd 2/86.815 um
     - 11.254 kohm
   * - R3
     - rppd 2/43.055 um
     - 5.599 kohm
   * - C1 (between A+ and A-)
     - 7.46 pF fixed, 1.22 pF units to vss per side
     - 9.36 pF at nominal
   * - C2 (per side)
     - 4.02 pF fixed, 0.327 pF units
     - 5.03 pF at nominal

Trim procedure
--------------

The trim scales C1 and C2 together as C(code) = C(nominal) (0.80 + 0.065 code),
so Q holds and only w0 moves. The procedure runs the filter at 27 C and 1.2 V
at the part's process, measures the -3 dB frequency at each of the eight
codes, and keeps the code whose cutoff is nearest 2.0 MHz. The code is then
held over supply and temperature. Every bench whose figure depends on the
capacitors runs this search first (``benches/inc/trim_search.inc``).

Op-amp
------

The input pair is 640/1.25 um PMOS on a 250 uA tail, with 80/4 um NMOS loads,
so the loads' flicker noise is referred to the input by the square of the
length ratio. The first stage sets its own output common mode with 150 kohm
rppd into the load gates. The second stage is NMOS common source with PMOS
sources whose gate is driven by the CMFB, so a high output common mode always
pulls the outputs down. The Miller capacitors are 4.4 pF (four 1.1 pF units a
side) with 1.04 kohm nulling resistors.

In power-down the reference switch opens, the gates are clamped and the
outputs are released, so the network rests at the input common mode. Every
path from vdd or from the inputs to vss then passes two off devices in
series or the thick-oxide footer. The PMOS header (400/0.13 um) feeds every
PMOS source, the thick-oxide footer serves the bias and the CMFB, and an
80/0.13 um NMOS (MOUTFOOT) sits under the second-stage NMOS. Without
MOUTFOOT the input source drove 2.30 uA into the sleeping outputs at the
fast corner.

Bias tree
~~~~~~~~~

The 10 uA reference enters through two series switches into a cascoded NMOS
diode (MREF with MREFC), and the NMOS copy that makes the PMOS bias line is
cascoded the same way (MMIR with MMIRC), so the two NMOS branches see the
same drain voltage. The PMOS copies (the first-stage tail MTAIL and the CMFB
tails MCMTA and MCMTB) are not cascoded. The tail drives the input pair's
common source, which sits about 0.22 V below the supply at slow, 1.14 V and
-20 C, and a cascode needs another saturation voltage there. The CMFB tails
share the same bias line and face the same limit. Their margins on the
extracted op-amp at slow, from the operating point of the stability bench:

.. list-table::
   :header-rows: 1

   * - Device
     - Vsd (V)
     - Vdsat (V)
     - Margin (mV)
   * - MTAIL (each finger)
     - 0.219
     - 0.126
     - 93
   * - MCMTA
     - 0.178
     - 0.126
     - 53
   * - MCMTB
     - 0.181
     - 0.126
     - 56

The extraction holds capacitance only, so these figures carry no wiring
drop. The CMFB tails draw 20 uA through Metal2 and Metal3 of a few ohms,
which costs well under 1 mV.

Layout
~~~~~~

The op-amp is drawn by ``layout/cf_opamp.tcl`` with Magic's sg13g2 device
generators (``make layout``). The core holds the input pair, loads, second
stage and Miller network, and the bias and CMFB cell (``layout/cf_opamp_bias.tcl``)
sits 10 um to its left. The input pair is a two-dimensional common centroid
(rows ABBA, BAAB, BAAB, ABBA) with dummies at both ends of every row, in an
n-well tied to the tail. The loads with the cross-coupled pair, the
second-stage NMOS and PMOS, the CMFB pair with its loads and the bias mirrors
each sit in one orientation with dummies. The MIM capacitors lie over the
devices, with the P side on the left of the pair's axis and the N side on the
right, and each Miller capacitor has its bottom plate on the output. The
bounding box is 208 x 175.4 um (36,483 um2).

.. image:: cf_opamp_layout.png

Results
-------

The op-amp in these figures is the extracted layout (capacitance only, its
fingers merged into the schematic's devices by ``make extract``), from
``signoff sim`` of each bench at each corner, after the trim search at 27 C
and 1.2 V.

=============================================  ==============  ====================  ====================  ====================
Figure (bench)                                 Limit           tt                    slow                  fast
=============================================  ==============  ====================  ====================  ====================
Output noise, 1 kHz to 2 MHz (noise)           <= 120 uVrms    61.1                  58.4                  64.1
Cutoff at -20, 27, 85 C (cutoff), MHz          1.84 to 2.16    2.010, 1.997, 1.975   2.067, 2.053, 2.031   1.968, 1.954, 1.933
Trim code                                                      3                     0                     7
Fitted Q (shape)                               0.707 +- 2%     0.706                 0.709                 0.705
HD3, 200 kHz, 0.6 Vpp out (hd3), dBc           <= -60          -100.8                -101.6                -96.3
Differential phase margin (stability), deg     >= 50           63.9                  68.7                  57.2
Common-mode phase margin (stability), deg      >= 50           63.7                  63.2                  63.3
First-stage CM loop margin (stability), deg                    87.6                  87.9                  87.0
DM loop gain at 200 kHz (stability), dB                        44.4                  44.4                  44.2
CM loop gain at 10 kHz (stability), dB         > 40            47.8                  46.9                  48.5
Start-up from either rail (startup), us        <= 1            0.136                 0.262                 0.132
Enable to ready (wake), us                     <= 1.5          1.341                 1.342                 1.341
Output error at ready (wake), %                <= 1            0.024                 0.051                 0.010
Passband gain after wake-up (function), dB     +-0.5           -0.013                0.062                 -0.101
Power-down current (idle), uA                  <= 1 at fast                                                0.514
Active current (active), mA                    <= 1.2 at tt    0.816
Op-amp DC gain (opamp_ac), dB                                  65.5                  66.7                  63.0
Op-amp GBW with the network (opamp_ac), MHz                    83.0                  94.0                  67.0
=============================================  ==============  ====================  ====================  ====================

Over 8 mismatch samples the cutoff stays within 1.990 to 1.997 MHz at tt,
2.060 to 2.067 MHz at slow and 1.927 to 1.934 MHz at fast, and HD3 below
-100.1, -101.4 and -94.6 dBc. The power-down current splits into 0.11 uA for
the op-amp (``make sleep-branches``, schematic op-amp) and 0.40 uA of cell
leakage in cf_seq. Asleep at fast the input source delivers 0.061 uA into
the filter.

The same benches with the schematic op-amp (``--schematic``) give pm_dm of
65.1, 70.0 and 58.2 degrees, noise of 61.1, 58.4 and 64.1 uVrms and a cutoff
at 27 C of 1.994, 2.050 and 1.952 MHz, so the layout costs about 1 degree of
margin and moves the cutoff by 0.15%.

.. image:: response.png

.. image:: wake.png

Noise by device
---------------

From the noise bench at tt on the schematic op-amp (``make noise-split``),
because the extracted op-amp's devices are renumbered and cannot be named.
The total with the extracted op-amp is 61.09 uVrms against 61.07 here. Each
device's share is the integrated output noise from 1 kHz to 2 MHz that its
own noise sources give, summed from the per-source entries of ngspice's
.noise.

==========================================  ===========  ===============
Device                                      uVrms        share of power
==========================================  ===========  ===============
R3, each side                               30.96        25.7%
R2, each side                               17.90        8.6%
R1, each side                               17.20        7.9%
Input pair, each side                       14.02        5.3%
NMOS loads, each side                       7.84         1.6%
Source resistors (bench), each side         5.35         0.8%
All other devices                           below 1.3    0.1%
Total                                       61.07
==========================================  ===========  ===============

The resistors and the source give 56.6 uVrms and the op-amp 22.8 uVrms. Of
an input device's 14.0 uVrms, 11.6 is channel thermal noise, 5.2 flicker
noise and 5.9 induced gate noise. The loads' flicker noise stays small
because they are 4 um long against the pair's 1.25 um.

Wake-up timing
--------------

The sequencer counts falling edges of clk once en has passed its two-stage
synchroniser. Times are from en at half supply, from the wake bench.

.. list-table::
   :header-rows: 1

   * - Cycle of 25 ns
     - Event
   * - 2
     - enable high, the bias is released
   * - 14
     - cmrst low, the output and summing-node shorts open
   * - 54
     - ready high, 1.34 us after en

While cmrst is high the outputs are shorted to each other, and so are the
summing nodes, so the settling after the release starts near the final common
mode instead of from 200%. The wake bench powers the macro up from zero with
en low, raises en 300 ns later with 0.3 V of differential input, and reads
the output error when ready rises (wake.png above, at tt). The outputs settle
about 0.5 us after cmrst falls, well ahead of ready.

Area
----

The drawn op-amp is 208 x 175.4 um (36,483 um2), from its GDS
(``make layout``). The network, the trim banks and cf_seq are not drawn yet.
Their MIM capacitors alone cover about 24,700 um2 (C1 fixed 4,960, C1 units
11,340, C2 fixed 5,350, C2 units 3,030), from the schematic's sizes, so the
macro should land near 0.08 mm2 once the network is drawn beside the op-amp.
This is an estimate, not a drawn figure.
