cruisefilter datasheet
======================

cruisefilter is a fully differential Butterworth low-pass filter for the
channel of a low-power receiver, on IHP SG13G2 at 1.2 V. Its default response
is second order with a 2 MHz cutoff and 0 dB of passband gain, and two pins
select a 1 MHz cutoff (bw) and a third-order response (order). One Rauch
(multiple-feedback) biquad of rppd resistors and cap_cmim capacitors sits
around one fully differential two-stage Miller op-amp, a floating capacitor
in the middle of its input resistor adds the third-order pole, and a 3-bit
capacitor trim takes out the process spread. A small sequencer wakes the
filter from power-down in 1.34 to 2.24 us, depending on the response. The
main figure is the integrated output noise over the channel.

Every figure here names the bench of ``signoff/cruisefilter.toml`` that made
it and its view: the extracted leaves or a schematic, the real-number
model, or cf_seq as RTL, synthesised or routed netlist. Every filter and
macro run simulates all five analog leaves as drawn and extracted, with the
wiring between them still estimated in spice/cf_filter.spice. The results
tables, the layout section and the coupling table are of the drawn leaves.
The sections on noise by device, the real-number model's parameters, the
wake-up timing and the plots were made with the passive leaves as
schematics and were not rerun, so their figures differ from the tables by a
few per cent. The wake and
function benches co-simulate cf_seq's RTL, and the idle and active benches
simulate its routed netlist as transistors. The runs
are ``signoff sim signoff/cruisefilter.toml BENCH --corner CORNER`` of each
bench on the commit that carries this page, the same decks that ``signoff
run`` judges in CI. The corners are tt (1.2 V, 27 C), slow (ss, rppd and
cap_cmim wcs, 1.14 V, -20 C), fast (ff, bcs, 1.26 V, 85 C), and two crossings,
ss_bcs_hot (ss, bcs, 1.14 V, 85 C) and ff_wcs_hot (ff, wcs, 1.26 V, 85 C).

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
   * - bw
     - in
     - 1 MHz cutoff when high, 2 MHz when low. Sampled with the trim code,
       so a change takes effect at the next wake-up.
   * - order
     - in
     - Third-order response when high, second order when low. Sampled with
       the trim code, like bw.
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
     - High a number of clock cycles after en rises that depends on the
       response (54 to 90, see the wake-up timing), when the output has
       settled. It is a count and does not monitor the bias.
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
divider (100 kohm per side from the input pins) loads the 1 kohm source by 1%,
so with an ideal op-amp C1/C2 would be 4.02 rather than 4, with R3/R2 at 0.5.
The op-amp's finite GBW adds phase in the loop and lifts Q from 0.707 to
0.735, so C1/C2 was drawn at 3.63 (18.26 pF against 5.03 pF per side at
nominal) on the schematic leaves. Q goes as the square root of C1/C2, and the
product C1 C2 was set so that code 3 lands on 2.0 MHz at tt. The drawn leaves
add capacitance at node A, so C1's fixed part now gives up 0.52 pF floating
(C1/C2 of 3.43 at code 3, counting drawn capacitors alone). R1 is tapped at
node M, about 40% of the way from the input, where the third-order capacitor
C3 hangs.

Every resistor is two parallel strings of equal rppd segments (6.97 um long,
2 um wide, 0.938 kohm at tt), so every ratio of the section is a ratio of
counts. bw cuts one string
of each with an NMOS switch where the swing is least: at node A for R1 and
R2, at the summing node for R3. The second R1 string has its own tap, joined
to M by a switch of 0.1% of the string, because M carries about half the
output swing. The 1 kohm source does not double with the rest, so the first
R1a string is 2 R1a plus the source rather than 2 R1a.

.. list-table::
   :header-rows: 1

   * - Element
     - Strings (segments)
     - 2 MHz
     - 1 MHz
   * - R1a, input to M
     - 10 and 8
     - 4.17 kohm
     - 9.38 kohm
   * - R1b, M to A
     - 13 twice
     - 6.10 kohm
     - 12.20 kohm
   * - R2
     - 24 twice
     - 11.26 kohm
     - 22.5 kohm
   * - R3
     - 12 twice
     - 5.63 kohm
     - 11.26 kohm

The counts were chosen together for the gain (R1 with the source equals R2
within 0.02% in the 2 MHz modes and 0.2% in the 1 MHz modes), the tap at M
(45.8% of R1 with the source, against 45.7% before the strings were cut into
segments) and the product R2 R3, which moved by less than 0.1%. Each segment
carries two contact resistances (35 ohm of its 0.938 kohm at tt, with a TC1
of -950 ppm/K against the body's +170), so the trimmed cutoff now moves by
about -1.4% from -20 to 85 C instead of -1.8%. The CM sense divider is 8
segments of 24.34 um at 0.5 um width on each side.

The string switches are LV NMOS of 0.25 um length in 10 um fingers, sized at
ss, 1.14 V and -20 C, where they have about 0.2 V of overdrive: 160 um at M
(19 ohm), 50 um for R1b and 30 um for R2 at A, 60 um for R3 at the summing
node (each under 0.5% of its string). A thick-oxide inverter in cf_rcnet
turns bw into their gate drive.

The capacitors are C(code) = C(nominal) (0.80 + 0.065 code), single-ended
values per side (a floating capacitor between the halves counts twice).
C1's fixed part is the exception: it was drawn 7% smaller (45.80 instead of
49.16 um long) once the leaves were drawn, because their capacitance at
node A, the trim bank's released plates above all, lifted Q by 1.5 to 3%
(see the design failures). The rule holds for every other part:

.. list-table::
   :header-rows: 1

   * - Part
     - Where
     - In
     - Nominal
   * - C1
     - 6.75 pF floating between A+ and A- in cf_rcnet, 1.187 pF units to vss
       per side in cf_c1bank (the fixed part is 7% under the rule, see below)
     - always
     - 18.26 pF
   * - C1's 1 MHz addition
     - 0.43 pF floating in cf_rcnet, not trimmed
     - bw high
     - 0.87 pF
   * - Summing-node capacitor CS
     - 1.2 pF floating between the summing nodes in cf_rcnet, not trimmed
     - bw high
     - 2.4 pF
   * - C1's third-order addition
     - 3.17 pF floating and 0.258 pF floating units in cf_order
     - order high
     - 7.92 pF
   * - C2, third-order part
     - 2.24 pF per side in cf_rcnet, 0.182 pF units in cf_c2bank
     - always
     - 2.80 pF
   * - C2, second-order part
     - 1.78 pF per side and 0.145 pF units in cf_order
     - order low
     - 2.23 pF
   * - C3 at M
     - 13.40 pF floating and 1.090 pF floating units in cf_order
     - order high
     - 33.5 pF

A switched part of C1, C3 or CS has a switch at each plate, and its unused
plates are held at cmref (the input common mode), so that the open switches
see no drain-source voltage. The parts of C2 are switched at the summing
node, and an unused one is shorted to its output.

Responses
---------

.. list-table::
   :header-rows: 1

   * - bw
     - order
     - Response
     - Cutoff
   * - 0
     - 0
     - second-order Butterworth (default)
     - 2 MHz
   * - 0
     - 1
     - third-order Butterworth
     - 2 MHz
   * - 1
     - 0
     - second-order Butterworth
     - 1 MHz
   * - 1
     - 1
     - third-order Butterworth
     - 1 MHz

bw doubles every resistor and keeps the capacitors, the trim and the op-amp,
so the loop's feedback at high frequency, the load and the trim code stay
those of the 2 MHz mode. The op-amp lifts Q less at 1 MHz, though: with the
2 MHz predistortion the 1 MHz mode came out at Q = 0.704 against 0.724 at
2 MHz (design failures). bw therefore adds 4.8% to C1, which puts the fitted
Q of both bandwidths within 1% of 0.707 at every corner.

bw also switches 1.2 pF between the summing nodes (CSA and CSB in cf_rcnet),
for the differential loop's margin. With R3 doubled, the feedback network
loads the summing node less and gives the loop less phase lead, so the loop
crossed higher (33.9 against 32.2 MHz at tt) and pm_dm of the 1 MHz
second-order response fell to 52.0 degrees at fast and 50.2 degrees at ss
devices, bcs passives, 1.14 V and 85 C. CS adds 2.4 pF per side at the
summing node, which lowers the loop's feedback factor from 0.47 to 0.39 and
its crossover to 27.9 MHz at tt. It sits at a virtual ground, so the ideal
response does not change. Each plate reaches its summing node through a
2/0.25 um switch, whose on-resistance (1.2 kohm at tt) puts a zero near
55 MHz and adds about 3 degrees of lead at the crossover. A 10 um switch
gave 3.6 degrees less at ss devices and bcs passives. In the 2 MHz modes the
plates are held at cmref, and the default response's figures move by less
than 0.01%. The lower loop bandwidth lifts Q by 0.5%, which the smaller C1
addition above takes back. We chose this over more Miller capacitance or a
lower first-stage current in the 1 MHz modes, because either would need a
switch and a bias change inside the drawn op-amp, and with them a new layout
and extraction, while the network was still a schematic leaf. CS costs about
800 um2 of MIM and no current.

order makes the section 1/((1 + s/wc)(1 + s/wc + (s/wc)^2)). C3 at M with the
input part of R1 gives the real pole, and the biquad's Q rises to 1 with C1
raised to 26.2 pF and C2 lowered to 2.80 pF per side. The values were solved
from the node equations around a one-pole op-amp fitted to the extracted
op-amp at tt, for the least departure from the ideal response in both
bandwidths, and then checked on the transistors. The shape bench's third-order
fit (``scripts/butter3_fit.py``) compares the trimmed response with the ideal
one at the measured cutoff from 0.1 fc to fc, and reads the attenuation at
10 fc.

In third order the feedback factor C2/(C2 + Csum) falls, so the differential
margin rises, while R3's noise returns to the output through the smaller C2
and the op-amp's noise gain rises to about 3. The third-order noise is
therefore the modes' thinnest row, and it does not reach the 90 uVrms stretch.
In the 1 MHz modes the resistor noise density doubles over half the band, so
the noise stays near the 2 MHz figure.

Trim procedure
--------------

The trim scales C1 and C2 together as C(code) = C(nominal) (0.80 + 0.065 code),
and the switched parts of the modes with them, so Q holds and only w0 moves.
The procedure runs the filter at 27 C and 1.2 V at the part's process, in the
response that will be used, and keeps the code whose -3 dB frequency is
nearest 2.0 MHz (1.0 MHz with bw high). The code is then held over supply
and temperature. The cutoff falls as the code rises, so the search bisects:
three measurements find the first code whose cutoff is at or below the
target, and the code below it is measured too if it was not on the way,
which takes four or five measurements in all. Every bench whose figure
depends on the capacitors runs this search first
(``benches/inc/trim_search.inc``).

As an example, take a slow part (ss devices, wcs rppd and cap_cmim) in the
default response. At 27 C and 1.2 V the search reads these cutoffs (cutoff
bench at slow, extracted op-amp, in the order measured):

.. list-table::
   :header-rows: 1

   * - Code
     - Cutoff (MHz)
     - Error from 2.0 MHz
   * - 4
     - 1.539
     - -23.1%
   * - 2
     - 1.757
     - -12.1%
   * - 1
     - 1.892
     - -5.4%
   * - 0
     - 2.049
     - +2.5%

Code 0 is nearest, so it is kept. The part then runs at 1.14 V, and its
cutoff moves to 2.062 MHz at -20 C and 2.026 MHz at 85 C, inside the
1.84 to 2.16 MHz window. Note that the slow part uses the end of the bank,
and a fast part (code 7) the other end, so the trim has no spare step. In
the 1 MHz third-order response the same slow part reads 1.060 MHz at code 0
and 0.978 MHz at code 1, and keeps code 1.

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

The passive leaves are drawn by one short script each (``layout/cf_rcnet.tcl``,
``cf_c1bank.tcl``, ``cf_c2bank.tcl``, ``cf_order.tcl``), which share the
drawing helpers of ``layout/draw.tcl`` with the op-amp. Each ends SIGNOFF
PASS in its own configuration, with zero DRC errors in the kit's deck, an
LVS match and the trimmed cutoff of the default response on its extracted
netlist at tt, slow and fast.

In cf_rcnet the resistor segments of both halves alternate column by column
(P on even columns, N on odd) in five rows of 50 columns, with a vss dummy
column at each end of every row and the spare slots tied to vss. From south
to north the rows hold R3A and R3B (broken in the middle, where the summing
nodes and the R3 switch ends drop to the switches below), R2A, R2B, R1A1 with
R1B1, and R1A2 with R1B2. At each column boundary one half joins on a raised
Metal2 level and the other on Metal3 over the pads, and the two take turns,
so each half gets half of each kind. Each bw switch sits beside the end of
its string, and the CM sense divider is its own interleaved pair of 8 + 8
segments with two dummies. The full and wide lines run in Metal1 under a vss
Metal2 shield for their whole length. C1A and C1B lie over the resistor rows,
C2P and C2N over the switch band, with their bottom plates (Metal5) on the
outputs. The band under them (the R3 and CS switches, the summing-node and
r3end bars and the plate holds) is mirrored about the gap between the two C2
plates, so each half's switch and lines sit under its own plate.

.. image:: cf_rcnet_layout.png

cf_c1bank is a 4 x 4 checkerboard of 28.08 um units (7 on ap, 7 on an and 2
vss dummies), the an side the mirror of the ap side, with bit 2 on the
diagonals and bit 1 point-symmetric about the centre, so both share the
array's centre. A single unit cannot sit at the centre of a 4 x 4 array, so
bit 0 of each side is one unit off it. cf_c2bank is a 3 x 3 array of 10.95
um units with bit 2 at the corners, bit 1 at the left and right middles,
bit 0 at the centre and two vss dummies. cf_order holds C3 with its bank
(2 x 4 units, bits 1 and 2 about the centre, bit 0 half a pitch off it), C1's
addition with its bank (3 x 3) and C2's second-order parts with their banks
(rows ordered 2 1 2 0 2 1 2, an exact common centre). Every unit has its
switches under or beside it, every dummy MIM has both plates on vss, and a
narrow dummy MIM strip, one unit gap away, rings each bank (on the east and
west sides only in cf_order), so an outer unit sees the same edge as an
inner one. The trim and mode lines run beside vss lines or under vss where
they pass a signal net.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size, um
     - Area, um2
     - MIM, um2
   * - cf_rcnet
     - 178.0 x 93.15
     - 16,581
     - 8,568
   * - cf_c1bank
     - 127.72 x 126.52
     - 16,159
     - 13,589
   * - cf_c2bank (two in the core)
     - 47.65 x 45.25
     - 2,156
     - 1,407
   * - cf_order
     - 170.81 x 165.61
     - 28,288
     - 22,505

The twin nets of the network couple alike. ``make coupling`` reads Magic's
netlist of cf_rcnet (before any coupling is moved to ground) and sets each
coupling of a half's net beside its twin's, naming the other net from the
first half's side (ap to sump against an to sumn). Every row is within 0.5
fF or 10% of its twin's, with no exception, and the largest difference is
1.50 fF of the 34 fF from node A to vss. Nets that Magic leaves unnamed are
summed, and couplings under 0.1 fF on both sides are left out:

.. code-block:: text

        net           to       fF       twin           to       fF    diff  verdict
        inp    (unnamed)     0.51        inn    (unnamed)     0.59   -0.08  met
        inp           an     0.38        inn           ap     0.02    0.36  met
        inp           ap     0.05        inn           an     0.17   -0.12  met
        inp          vss     3.69        inn          vss     3.27    0.42  met
         ap    (unnamed)    22.30         an    (unnamed)    20.87    1.44  met
         ap         full     2.58         an         full     2.37    0.21  met
         ap          inn     0.02         an          inp     0.38   -0.36  met
         ap          inp     0.05         an          inn     0.17   -0.12  met
         ap           mn     5.49         an           mp     5.35    0.13  met
         ap          mn2     2.41         an          mp2     2.35    0.06  met
         ap           mp     0.98         an           mn     0.53    0.45  met
         ap          mp2     0.45         an          mn2     0.70   -0.25  met
         ap         outn     0.26         an         outp     0.24    0.02  met
         ap         outp     0.70         an         outn     0.54    0.16  met
         ap       r1endn     0.14         an       r1endp     0.59   -0.46  met
         ap       r1endp    10.85         an       r1endn    10.85    0.00  met
         ap       r2endn     0.70         an       r2endp     0.37    0.32  met
         ap       r2endp     6.94         an       r2endn     7.42   -0.48  met
         ap         sumn     0.06         an         sump     0.30   -0.24  met
         ap         sump     0.80         an         sumn     1.10   -0.31  met
         ap          vss    32.27         an          vss    33.77   -1.50  met
         ap          w1n     0.01         an          w1p     0.14   -0.13  met
         ap          w1p     0.45         an          w1n     0.42    0.02  met
         ap         wide     0.17         an         wide     0.19   -0.02  met
         ap          wsn     0.16         an          wsp     0.03    0.13  met
         ap          wsp     0.18         an          wsn     0.33   -0.15  met
         mp    (unnamed)     1.46         mn    (unnamed)     1.62   -0.16  met
         mp           an     5.35         mn           ap     5.49   -0.13  met
         mp           ap     0.98         mn           an     0.53    0.45  met
         mp         full     3.77         mn         full     3.74    0.02  met
         mp          mn2     0.93         mn          mp2     1.17   -0.24  met
         mp          mp2    35.59         mn          mn2    34.92    0.67  met
         mp          vss     3.83         mn          vss     3.38    0.45  met
       sump    (unnamed)     0.90       sumn    (unnamed)     0.83    0.07  met
       sump           an     0.30       sumn           ap     0.06    0.24  met
       sump           ap     0.80       sumn           an     1.10   -0.31  met
       sump         full     1.45       sumn         full     1.45   -0.00  met
       sump         outn     4.59       sumn         outp     4.61   -0.02  met
       sump         outp     0.11       sumn         outn     0.13   -0.02  met
       sump       r3endn     0.00       sumn       r3endp     0.22   -0.22  met
       sump       r3endp    13.55       sumn       r3endn    13.37    0.18  met
       sump          vss     5.05       sumn          vss     5.05   -0.00  met
       sump         wide     0.19       sumn         wide     0.20   -0.00  met
       sump          wsn     0.19       sumn          wsp     0.17    0.02  met
       sump          wsp     1.42       sumn          wsn     1.42   -0.00  met
       outp    (unnamed)    17.93       outn    (unnamed)    18.39   -0.46  met
       outp           an     0.24       outn           ap     0.26   -0.02  met
       outp           ap     0.70       outn           an     0.54    0.16  met
       outp        cmref     1.00       outn        cmref     1.01   -0.01  met
       outp         full     0.47       outn         full     0.47    0.00  met
       outp       r3endn     1.84       outn       r3endp     1.93   -0.10  met
       outp       r3endp     0.20       outn       r3endn     0.00    0.20  met
       outp         sumn     4.61       outn         sump     4.59    0.02  met
       outp         sump     0.11       outn         sumn     0.13   -0.02  met
       outp          vss    14.33       outn          vss    14.67   -0.35  met
       outp         wide     0.13       outn         wide     0.38   -0.26  met
       outp          wsn     0.96       outn          wsp     1.01   -0.05  met
       outp          wsp     1.84       outn          wsn     1.87   -0.03  met
   worst_ff = -1.500 (ap to vss against an to vss)
   rows = 58, missed = 0

The MIM column includes the dummies. The passive leaves take 65,340 um2 in
all, with both cf_c2bank. With the op-amp's 25,000 um2 budget and cf_seq's
8,900 um2 that leaves 20,760 um2 of the 0.12 mm2 floorplan for the wiring
channels and the supply straps between the leaves.

Results
-------

Every leaf in these figures is its extracted layout (capacitance only, ``make
extract``): the op-amp with its fingers merged into the schematic's devices,
the network with its couplings between inner nets moved to ground at both
ends (see the design failures), and the trim banks and cf_order as Magic
writes them. The wiring between the leaves is the estimate in
spice/cf_filter.spice until the core is assembled. The wake
and function benches co-simulate cf_seq's RTL, and the idle and active
benches simulate its routed netlist as kit transistor cells. Each figure
comes from ``signoff run signoff/cruisefilter.toml`` in CI on a clean clone
of e4a4c00 (later commits change documents only), with each bench at each corner after its own trim search at
27 C and 1.2 V. Beside the locked corners the configuration has two
crossings of the specification's ranges: ss_bcs_hot (ss devices, bcs rppd
and cap_cmim, 1.14 V, 85 C) and ff_wcs_hot (ff devices, wcs rppd and
cap_cmim, 1.26 V, 85 C). The model row compares the real-number model with
the transistor filter at the same corner. The default response (bw and
order low) holds every row of the specification:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - slow
     - fast
     - ss_bcs_hot
     - ff_wcs_hot
   * - Output noise, 1 kHz to 2 MHz (noise), uVrms
     - <= 120
     - 60.8
     - 58.2
     - 64.0
     - 64.3
     - 70.4
   * - Cutoff at -20, 27, 85 C (cutoff), MHz
     - 1.84 to 2.16
     - 2.001, 1.991, 1.974
     - 2.071, 2.061, 2.043
     - 2.061, 2.051, 2.034
     - 2.057, 2.047, 2.031
     - 2.075, 2.064, 2.046
   * - Trim code
     -  
     - 3
     - 0
     - 6
     - 6
     - 0
   * - Fitted Q (shape)
     - 0.707 +- 2%
     - 0.702
     - 0.706
     - 0.703
     - 0.703
     - 0.712
   * - HD3, 200 kHz, 0.6 Vpp out (hd3), dBc
     - <= -60
     - -102.3
     - -107.8
     - -96.6
     - -98.0
     - -95.7
   * - Differential phase margin (stability), deg
     - >= 50
     - 63.4
     - 68.2
     - 57.9
     - 56.5
     - 69.7
   * - Common-mode phase margin (stability), deg
     - >= 50
     - 70.7
     - 71.5
     - 69.0
     - 67.5
     - 72.7
   * - Start-up from either rail (startup), us
     - <= 1
     - 0.133
     - 0.215
     - 0.136
     - 0.137
     - 0.245
   * - Enable to ready (wake), us
     - <= 1.5
     - 1.341
     - 1.341
     - 1.341
     - 1.341
     - 1.341
   * - Output error at ready (wake), %
     - <= 1
     - 0.018
     - 0.035
     - 0.009
     - 0.008
     - 0.038
   * - Gain at 400 kHz after wake-up (function), dB
     - +-0.5
     - -0.106
     - -0.028
     - -0.191
     - -0.185
     - -0.019
   * - Power-down current (idle), uA
     - <= 1 at fast
     - 0.025
     - 0.004
     - 0.780
     - 0.025
     - 0.780
   * - Active current (active), mA
     - <= 1.2 at tt
     - 0.816
     -  
     -  
     -  
     -  
   * - Model cutoff against transistors (model), %
     - <= 3
     - 0.78
     - 0.65
     - 1.06
     - 1.23
     - 0.98

The power-down row is the specification's at fast. The other corners'
figures come from the same bench through a stretch row that gates nothing.

The three other responses have rows of the project's own, with the same
benches in that mode. Each cell gives tt / slow / fast / ss_bcs_hot /
ff_wcs_hot. Every response wakes on the macro at every corner.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - 2 MHz, 2nd order
     - 2 MHz, 3rd order
     - 1 MHz, 2nd order
     - 1 MHz, 3rd order
   * - Output noise, 1 kHz to the cutoff (noise), uVrms
     - at most 120
     - 60.8 / 58.2 / 64.0 / 64.3 / 70.4
     - 96.3 / 90.9 / 101.0 / 101.5 / 113.3
     - 59.6 / 57.5 / 62.3 / 62.5 / 69.2
     - 94.0 / 91.4 / 99.0 / 99.4 / 111.0
   * - Cutoff at 27 C (cutoff), MHz
     - nominal within 8%
     - 1.991 / 2.061 / 2.051 / 2.047 / 2.064
     - 2.002 / 2.074 / 2.046 / 2.033 / 1.924
     - 0.998 / 1.035 / 1.025 / 1.025 / 1.036
     - 1.012 / 0.970 / 0.979 / 0.976 / 0.972
   * - Cutoff over -20 to 85 C at every corner (cutoff), MHz
     - nominal within 8%
     - 1.974 to 2.075
     - 1.906 to 2.086
     - 0.989 to 1.041
     - 0.962 to 1.017
   * - Fitted Q (shape)
     - 0.693 to 0.721
     - 0.702 / 0.706 / 0.703 / 0.703 / 0.712
     -  
     - 0.701 / 0.709 / 0.699 / 0.699 / 0.712
     -  
   * - Largest departure from the ideal, 0.1 fc to fc (shape3), dB
     - at most 0.5
     -  
     - 0.10 / 0.14 / 0.09 / 0.09 / 0.20
     -  
     - 0.01 / 0.03 / 0.04 / 0.04 / 0.09
   * - Attenuation at 10 fc (shape3), dB
     - at least 57
     -  
     - 59.8 / 60.5 / 59.1 / 58.5 / 60.4
     -  
     - 60.3 / 60.7 / 59.7 / 59.6 / 60.8
   * - HD3, fc/10, 0.6 Vpp out (hd3), dBc
     - at most -60
     - -102.3 / -107.8 / -96.6 / -98.0 / -95.7
     - -99.4 / -88.7 / -95.8 / -93.3 / -95.0
     - -103.8 / -104.6 / -100.1 / -99.7 / -99.2
     - -102.1 / -94.1 / -98.5 / -96.8 / -97.8
   * - Differential phase margin (stability), deg
     - at least 50
     - 63.4 / 68.2 / 57.9 / 56.5 / 69.7
     - 79.0 / 85.7 / 72.8 / 71.4 / 83.3
     - 67.5 / 75.3 / 59.3 / 58.8 / 73.2
     - 81.2 / 88.7 / 71.7 / 71.5 / 84.3
   * - Common-mode phase margin (stability), deg
     - at least 50
     - 70.7 / 71.5 / 69.0 / 67.5 / 72.7
     - 69.9 / 71.1 / 66.9 / 65.9 / 72.1
     - 69.8 / 70.3 / 68.1 / 66.3 / 71.5
     - 67.7 / 69.7 / 62.5 / 61.9 / 70.3
   * - Enable to ready on the macro (wake), us
     - 1.5 (2 MHz), 2.5 (1 MHz)
     - 1.341 at every corner
     - 1.391 at every corner
     - 1.591 at every corner
     - 2.241 at every corner
   * - Output error at ready on the macro (wake), %
     - at most 1
     - 0.018 / 0.035 / 0.009 / 0.008 / 0.038
     - 0.178 / 0.120 / 0.190 / 0.170 / 0.079
     - 0.217 / 0.191 / 0.218 / 0.206 / 0.279
     - 0.097 / 0.192 / 0.210 / 0.205 / 0.348
   * - Gain after wake-up at fc/5 (function), dB
     - within 0.5
     - -0.106 / -0.028 / -0.191 / -0.185 / -0.019
     - -0.086 / -0.010 / -0.176 / -0.170 / 0.005
     - -0.129 / -0.081 / -0.179 / -0.178 / -0.075
     - -0.117 / -0.076 / -0.173 / -0.172 / -0.066
   * - Model cutoff against transistors (model), %
     - at most 3
     - 0.78 / 0.65 / 1.06 / 1.23 / 0.98
     - 0.07 / 0.31 / 0.38 / 0.12 / 0.21
     - 0.22 / 0.22 / 0.20 / 0.18 / 0.27
     - 0.22 / 0.27 / 0.29 / 0.56 / 0.12

The sequencer's rows hold at one corner, since no process corner bears on
a logic simulator or on the flow's own slow and fast Liberty:

==============================================================  ==========  ========  ==============================
Figure (bench)                                                  Limit       Value     View
==============================================================  ==========  ========  ==============================
Failures around the filter model (logic)                        0           0         RTL, synthesised, routed
Outputs unknown after reset (reset)                             0           0         RTL, synthesised, routed
Routing violations (flow)                                       0           0         routed
Worst slack at slow, 5% derate (flow), ns                       >= 0        0.31      routed (hold; setup 22.59)
Worst slack at fast, 5% derate (flow), ns                       >= 0        0.13      routed (hold; setup 24.00)
==============================================================  ==========  ========  ==============================

The macro benches co-simulate cf_seq's RTL, and ``signoff/cf_views.toml``
checks that it wakes the filter as the routed netlist's transistor cells do.
One wake at tt holds both views on the same drives, in the 2 MHz third-order
response at code 6 (110, so a reversed code vector would read 3), with en
rising half a clock period from the clk edges that the flops count:

.. list-table::
   :header-rows: 1

   * - Figure (wake_views)
     - Limit
     - Value
   * - Largest difference of the enable, cmrst and ready edges, ns
     - at most 2
     - 0.76 (co-simulated view early)
   * - Output difference 4 cycles after cmrst falls, % of final
     - at most 0.5
     - 0.124
   * - Output difference 8 cycles after cmrst falls, % of final
     - at most 0.5
     - 0.065
   * - Output difference 16 cycles after cmrst falls, % of final
     - at most 0.5
     - 0.058

Over 8 mismatch samples at tt the cutoff stays within 1.983 to 1.986 MHz and
HD3 below -102.0 dBc. Asleep at fast the input source delivers 0.013 uA
into the filter (idle bench). Before the modes were added, the same benches with the
schematic op-amp (``--schematic``) gave pm_dm of 65.1, 70.0 and 58.2 degrees
against 63.9, 68.7 and 57.2 on the extracted one, so the layout costs about
1 degree of margin.

The default response at every trim code, and the four responses after trim,
at tt (response and shape benches, extracted op-amp):

.. image:: response.png

.. image:: modes.png

.. image:: wake.png

Noise by device
---------------

From the noise bench at tt on the extracted op-amp (``make noise-split``).
Each device's share is the integrated output noise from 1 kHz to the cutoff
that its own noise sources give, summed from the per-source entries of
ngspice's .noise, and each resistor is summed over its strings. The
extracted devices keep the names of the merged fingers (X11 and X6 are the
input pair, X1 and X36 the NMOS loads).

.. list-table::
   :header-rows: 1

   * - Device, each side (uVrms)
     - 2 MHz, 2nd order
     - 2 MHz, 3rd order
     - 1 MHz, 2nd order
     - 1 MHz, 3rd order
   * - R3
     - 31.0
     - 54.1
     - 31.4
     - 54.4
   * - R2
     - 17.9
     - 22.0
     - 17.9
     - 22.0
   * - R1 (both parts)
     - 17.2
     - 24.2
     - 17.6
     - 24.3
   * - Input pair
     - 14.2
     - 22.3
     - 11.5
     - 17.8
   * - NMOS loads
     - 7.9
     - 12.5
     - 6.4
     - 9.9
   * - Source resistors (bench)
     - 5.4
     - 5.5
     - 3.8
     - 3.9
   * - Switches
     - below 1.3
     - below 2.3
     - below 1.8
     - below 3.0
   * - Total, both sides
     - 61.3
     - 96.9
     - 60.2
     - 94.7

In the default response the resistors and the source give 56.7 uVrms and
the op-amp 23.0 uVrms. In third order R3's share grows most, since its noise
returns to the output through the smaller C2 (2.8 against 5.0 pF), and the
op-amp's input pair follows with its noise gain of about 3. The switches
stay below 3.0 uVrms, the largest being CS's plate switches in the 1 MHz
third order. In the 1 MHz modes the resistors have twice the noise density
over half the band, so their share holds, while the op-amp's falls with the
band. CS raises the op-amp's noise gain near the cutoff, which costs about
0.4 uVrms (the 1 MHz second order read 59.8 uVrms before it).

The density below comes from the noise_density bench at tt on the extracted
op-amp in the default response (``make plots``), with each contributor
summed over both sides. In the passband R3 dominates, and below 10 kHz the
input pair's flicker noise takes over. Around the cutoff the op-amp's share
peaks, since its noise gain rises as the network's feedback falls.

.. image:: noise.png

Real-number model
-----------------

``model/cf_filter_rnm.sv`` is the filter as four half-circuit states (node
M, node A, the summing node and the output) around an op-amp of DC gain A0
with one pole at GBW/A0, stepped by the trapezoidal rule at a fixed 1 ns
step on real numbers. It takes the pins bw and order. In second order M has
no capacitor and R1a and R1b act as one resistor, so the section has three
states. The model takes R1a, R1b, R2 and R3 of each bandwidth, each
capacitor part with its step per code, the load, and the capacitance of each
summing node, which is mostly the input pair's gate capacitance (5.5 pF,
more than C2). Without it the model read 1.9% low at tt. Asleep the op-amp
drives nothing and the outputs rest on the network, and while cmrst is high
the outputs and the summing nodes are shorted.

The model bench (``benches/model.sh``) makes its own block runs at each
corner, in the response of its row: the trim search and cutoff of the
transistor filter, the extracted op-amp's gain, unity-gain frequency and
input capacitance with the network in place, R1a, R1b, R2 and R3 of both
bandwidths at the corner's temperature, and each capacitor part at code 0
and at the trim code. It then runs the model in Icarus and reads the model's
-3 dB point from its own response to tones.

.. list-table::
   :header-rows: 1

   * - Parameter (model bench)
     - tt
     - slow
     - fast
   * - Trim code, default response
     - 3
     - 0
     - 7
   * - Op-amp DC gain (dB)
     - 65.46
     - 66.68
     - 63.03
   * - Op-amp unity-gain frequency with the network (MHz)
     - 79.97
     - 90.71
     - 65.07
   * - Summing-node capacitance (pF)
     - 5.82
     - 5.77
     - 5.86
   * - R1a, R1b, R2, R3 at 2 MHz (kohm)
     - 4.11, 6.07, 11.27, 5.61
     - 4.49, 6.63, 12.31, 6.13
     - 3.74, 5.52, 10.25, 5.10
   * - C1, C2 at the code, half circuit (pF)
     - 18.50, 5.00
     - 16.39, 4.42
     - 20.98, 5.68
   * - Model cutoff (MHz)
     - 1.990
     - 2.061
     - 1.922
   * - Transistor cutoff (MHz)
     - 1.995
     - 2.062
     - 1.932
   * - Model error, default response (%)
     - 0.24
     - 0.04
     - 0.50
   * - Model error, 2 MHz third order (%)
     - 0.51
     - 1.00
     - 0.16
   * - Model error, 1 MHz second order (%)
     - 0.09
     - 0.17
     - 0.04
   * - Model error, 1 MHz third order (%)
     - 0.50
     - 0.61
     - 0.40

In third order at tt the bench reads C1 = 26.44 pF, C2 = 2.78 pF and
C3 = 34.18 pF per side at code 3. The model reads low in second order, and
its error grows with frequency, because the drawn op-amp's second pole adds
phase near the cutoff that the one-pole model lacks. In third order it reads
high by up to 1%. ``make model-sweep`` runs the model at every code over
supply and temperature at each process corner in every response, and its
results are in ``doc/records.rst``.

Wake-up timing
--------------

The sequencer counts falling edges of clk once en has passed its two-stage
synchroniser. It releases the bias at cycle 2 and cmrst at cycle 14 in every
response, and raises ready at the count of the response that it sampled
with the trim code. Times are from en at half supply.

.. list-table::
   :header-rows: 1

   * - Response
     - Ready cycle
     - Ready after en (us)
     - 1% settling of cf_filter at fast, 85 C (us)
     - Error at ready, macro at fast (%)
   * - 2 MHz, second order
     - 54
     - 1.34
     - 0.82
     - 0.010
   * - 2 MHz, third order
     - 56
     - 1.39
     - 1.19
     - 0.146
   * - 1 MHz, second order
     - 64
     - 1.59
     - 1.29
     - 0.204
   * - 1 MHz, third order
     - 90
     - 2.24
     - 1.64
     - 0.207

Each count is the filter's 1% settling at fast and 85 C, where the trimmed
filter settles last, plus about 15%, and 35% in the 1 MHz third order, whose
Q = 1 section rings longest (doc/records.rst). At slow the filter settles
sooner (0.71, 0.95, 1.13 and 1.60 us). While cmrst is high the outputs are
shorted to each other, and so are the summing nodes, so the settling after
the release starts near the final common mode instead of from 200%. The wake
bench powers the macro up from zero with en low, raises en 100 ns later with
0.3 V of differential input, and reads the output error when ready rises
against the final value of a twin filter that has been awake since the start
(wake.png above, default response at tt). The run ends six cycles after the
count. The wake bench co-simulates cf_seq's RTL (Verilator through
ngspice's d_cosim) with its outputs driven through 2 kohm and 100 ps edges,
so each response wakes on the macro at every corner in about a minute.

Sequencer
---------

cf_seq is synthesised RTL (``rtl/cf_seq.sv``) on the kit's standard cells.
The first cell on clk is a NAND2 with raw en on its other input, and a
count-enabled clock gate (lgcp) sits behind it, so asleep the free-running
clock stops at one gate. Its flops take the gated clock's rising edge, which
is the falling edge of clk. The trim code, bw and order are held in latches
that are open while the sequencer is held in reset and close when the bias
is released, so a mode moved while asleep takes effect at the next wake-up
and a mode moved while awake changes nothing.

The logic bench (``benches/logic.sh``, Icarus) drives the real-number model
of the filter from cf_seq's enable, cmrst, code and mode, with a
differential step at the source. It raises en at eight phases of clk in each
response, cuts en with low pulses of 0.2 to 3 ns at seven points of the
sequence, drops en for 40 to 600 ns in the middle of the count, and moves
the trim and mode pins while asleep and while awake, against a twin model
that keeps the sampled code and mode. Every wake-up must raise ready after
its response's count, within 1.5 us in the 2 MHz responses and 2.5 us in
the 1 MHz ones, and only when the model's differential and common-mode
outputs are within 1% of final. The bench runs 1,644 checks on each of the
RTL, the synthesised and the routed netlist, and none fails. With ready
taken from the release count instead (the planted logic fault), it counts
608 failures.

The reset test (``benches/reset.sh``) starts every flop unknown with en low
and clk running. Every output (enable, cmrst, ready, code, bw_held,
order_held) is known by the second falling edge of clk, on all three views.

The stock OpenROAD flow (``make flow``, ``flow/config.mk``) places and
routes cf_seq in a 94.08 um square with the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty and a 5% derate. The clock is defined at the
entry gate's output, both gates are kept as drawn in the RTL, and no port
gets a buffer. The routed design has 95 cells, no routing violation, and
these slacks from the flow bench (``benches/flow.sh``, OpenSTA on the routed
design with its parasitics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 22.59
     - 0.31
   * - fast
     - 24.00
     - 0.13

The worst slack at both corners is hold, on the one-flop hops of the
synchroniser and the counter, where every flop takes the same gated edge.
The idle and active benches and the transistor view of the views run
simulate the routed netlist in SPICE. The other macro benches co-simulate
the RTL, because the routed netlist raises ready two cycles early in
Verilator (it races at the clock gate and the synchroniser with zero delays),
while the RTL gives the transistor cells' counts.

Power
-----

The supply current is the current into vdd plus the reference current into
iref. The active figure comes from the active bench (whole macro awake, from
a transient) at tt, the power-down figure from the idle bench (en low, clk
running at 40 MHz), each with the extracted op-amp and the routed cf_seq as
transistor cells in the default response, from the run above. The idle
bench starts from zero with the supply stepping up, holds the clock low for
10 us while the leakage settles, and then averages ten clock cycles.

.. list-table::
   :header-rows: 1

   * - Mode
     - Figure
     - Limit
   * - Active, tt (mA)
     - 0.816
     - 1.2
   * - Power-down, fast (uA)
     - 0.780
     - 1
   * - Power-down, tt / slow / ss_bcs_hot / ff_wcs_hot (uA)
     - 0.025 / 0.004 / 0.025 / 0.780
     - 

Before the modes the power-down figure at fast was 0.577 uA. cf_seq grew from
64 to 95 routed cells for the mode latches, the four counts and a wider
counter, and its leakage makes up the rise, since the clock stops at its
first gate and the new switches and their thick-oxide drivers hold static
levels. The op-amp's own share was 0.11 uA (``make sleep-branches``). The
bench read 0.749 uA at fast from an operating point of the sleeping macro,
which fails at slow. From the transient it reads 0.780 uA, because the
leakage is still falling slowly at the end of the 10 us hold (0.770 uA
after 20 us). The row is stated at fast, where leakage is highest.

Area
----

The drawn op-amp is 208 x 175.4 um (36,483 um2), from its GDS
(``make layout``). cf_seq is routed in a 94.08 um square (8,851 um2) by the
stock flow, whose power grid sets that size rather than its cells. The
passive leaves, from their GDS, cover 65,340 um2 with both cf_c2bank (the
table in the layout section). The sum of the drawn blocks is 110,674 um2,
before the core is assembled and the op-amp is redrawn to its 25,000 um2
budget.
