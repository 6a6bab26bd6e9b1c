Design failures
===============

Each entry is a first attempt that failed, with what caused it and what
fixed it. Figures are from ngspice runs at the corner named, on the
schematic network and the op-amp as it was at the time.

Filter gain short with the planned R1
-------------------------------------

R1 was first set to R2 less the 1 kohm source. The cmref divider (two 100 kohm
rppd) loads the input pins, so the source looks like 0.990 kohm behind a loss
of 0.990, and the passband gain came out at -0.09 dB. With C1/C2 held at 4 no
real R2 restores the gain at Q = 0.707. We moved C1/C2 to 4.02, set R3/R2 to
k/(1 + k) with k = 0.990, and R1 to k R2 less 0.99 kohm. The gain is now within
0.001 dB at tt with an ideal op-amp.

C2 trim switch weaker than sized
--------------------------------

The C2 switch was sized from a sweep of a 10 um device (2.83 kohm um at
0.45 V, ss, -20 C). At 2 um fingers the narrow-width effect raises this to
3.73 kohm um, which put the switch pole at 263 MHz. Fingers of 3 um bring the
switch to 1.17 kohm and the pole to about 400 MHz at ss.

Trim inverters leaking in sleep
-------------------------------

Thin-oxide inverters for the bank gate signals leaked 1.5 nA each at ff and
85 C, about 14 nA for the nine in the filter. Thick-oxide inverters of
minimum size leak 0.02 nA each.

Footer under the whole op-amp ground
------------------------------------

With the thick-oxide footer under every NMOS, the second stage's current
through the footer's 12 ohm formed a positive loop with the first-stage
common mode (return ratio -28 at DC). The footer now serves only the bias and
the CMFB (60 uA, 3 mV). An LV PMOS header of 400/0.13 um feeds every PMOS, so
each sleep path still meets two off devices in series or the thick-oxide
footer. The header leaks enough that its rail sits only 10 mV below vdd at ff,
so in practice the tail and output-source leakage set the 0.11 uA of the
op-amp asleep at ff.

Sleeping op-amp leaking into the outputs
----------------------------------------

With the footer alone, the floating internal ground rose to 0.461 V, above the
outputs at 0.451 V. The tail leakage then flowed through the second stage into
the network, and the output PMOS leaked into it as well. The header above
removes the PMOS path.

CMFB loop with 18 degrees of margin
-----------------------------------

An RC from pgate2 to vdd as the CMFB integrator placed its zero at 16 MHz and
gave 18 degrees. Small common-mode Miller capacitors from pgate2 to each
output (0.38 pF, which cancel for the differential signal), 0.6 pF across the
sense resistors and a 2.4 pF capacitor across the 26 kohm error-pair
degeneration bring the CM loop to about 66 degrees at 9 MHz.

First-stage sense capacitors too large
--------------------------------------

3.75 pF across each first-stage sense resistor loaded the first-stage outputs
differentially, which cut the GBW to 42.6 MHz and the differential margin to
48.7 degrees. 1.2 pF keeps that loop above 5 MHz with 86 degrees.

Op-amp gain short of 60 dB
--------------------------

NMOS output resistance is low in this PDK (31 to 38 kohm for the 125 uA loads
even at 8 um), and the gain was 58.5 dB at tt and 56.9 dB at ff. A
cross-coupled pair of 2.4/4 um NMOS on the first-stage outputs adds 6 to
7.5 dB.

Flicker corner above 100 kHz
----------------------------

A 400/1 um input pair gave a flicker corner of 112 kHz in .noise. The pair is
now 640/1.25 um (corner 60 to 79 kHz over the corners).

Slow start-up tail at ss
------------------------

300 kohm output sense resistors against the 0.13 pF gate of the CMFB pair held
back 7% of the step with a 195 ns time constant, and the load gates recharged
slowly through 300 kohm. The sense resistors are now 100 kohm and the
first-stage sense resistors 150 kohm.

Bias deadlock at wake
---------------------

A wide-swing cascode bias took ncas from pbias while pbias needed ncas, and it
stayed off at wake at tt. A plain cascode diode stack replaced it. NMOS iref
switches then starved iref, since their sources sat near 0.6 V (the pin rose
to 1.15 V), so the switches are PMOS.

Sequencer sleep current above its share
---------------------------------------

The power budget gave the logic 0.2 uA in sleep, counting clock energy only.
At ff and 85 C the 52 cells of cf_seq leak 0.40 uA with the clock running
(flops 19 nA each, latches 16 nA, the clock gate 17 nA). The running clock
costs only about 4 nA, since the first cell is a NAND2 with en. No logic
change recovers this, and the macro stays inside the specification's 1 uA
(0.52 uA at fast in the idle bench). A supply cut for the sequencer is the way
down if the margin is needed.

Icarus and the kit's cell models
--------------------------------

Icarus stops at the specify blocks of the kit's Verilog cells (ifnone on edge
paths). The test copies the models without their specify blocks, which hold
only zero delays. Icarus 13 also reported ``$isunknown`` as true for a known
concatenation of variables and nets, so the testbench tests for unknowns with
a reduction XOR.

Source offset lost in transients
--------------------------------

The bench source gave its DC value in the operating point but dropped it in
the transient, because a SIN source takes its offset from its own first
argument. The wake bench then saw no differential input. The offset now sits
in the SIN term.

Macro transients stopping with timestep too small
-------------------------------------------------

The macro benches (cf_seq as kit-cell transistors with a 40 MHz clock, and the
filter) stopped at 0.2 to 1.4 us with 'timestep too small' at the input or
reference nodes, with trapezoidal and with gear integration, and with or
without a maximum step. ``abstol=1e-10 chgtol=1e-15 vntol=1e-5`` on those
benches lets them finish. The idle bench keeps the default tolerances,
because it reads currents of a few hundred nA.

Kit cells missing from the sequencer netlist
--------------------------------------------

signoff supplies the kit's cell netlist to a deck that instantiates kit cells,
not to a netlist that it includes as it is. The synthesised cf_seq netlist
therefore includes the kit's cell file itself.

Operating point of the sleeping macro at slow
---------------------------------------------

At ss, 1.14 V and -20 C the operating point of the whole macro asleep (the
kit-cell sequencer and the filter) failed in gmin stepping, source stepping
and the transient start, with the twin filter for the trim search powered or
not. The macro benches now start their transient from zero (uic), so the
supply steps up at t = 0 with en low and en rises 300 ns later. The wake
figures at slow were the same with en at 100 ns and at 300 ns (ready 1.342 us,
error 0.044% and 0.046%).

Sleeping outputs drained by the second-stage NMOS
-------------------------------------------------

Asleep at ff, 1.26 V and 85 C, the 0.45 V input source delivered 2.30 uA
through R1 and R2 into the op-amp outputs, and MOUTNP and MOUTNN (96/2 um,
gates clamped to vss, threshold about 0.11 V) passed it to vss. The outputs
sagged to 0.427 V. The supply figure of the idle bench never saw it, because
the current comes from the input source. An LV NMOS of 80/0.13 um (MOUTFOOT,
gate on en) now sits under both MOUTN sources, so that path meets two off
devices in series. It carries only the second stage, so it closes no loop
with the first stage's common mode. The idle bench prints the input current
as iin_ua, which fell to 0.061 uA at fast on the schematic.

Q lifted by the op-amp's finite GBW
-----------------------------------

With C1/C2 at 4.02, a fit of the response from 10 kHz to twice the cutoff
gave Q = 0.735 at tt (0.737 at slow, 0.734 at fast) on the extracted op-amp,
against 0.707. The MFB section's Q rises with the op-amp's excess phase. Q
goes as the square root of C1/C2, so C1 was scaled by 0.931 and C2 by 1.006
(C1/C2 = 3.72), which also moves the cutoff at code 3 back to 2.0 MHz. The
fitted Q is now 0.707 at tt, 0.709 at slow and 0.706 at fast (shape bench).

Differential margin at fast before the layout
---------------------------------------------

With the wire loads gone from the schematic and MOUTFOOT added, pm_dm at
fast was 53.8 degrees, which left little for the drawn op-amp's wiring. The
nulling resistors went from 6 to 8 um (780 to 1040 ohm), which puts the zero
nearer the output pole. pm_dm at fast rose to 58.3 degrees on the schematic
and is 57.3 degrees on the extracted op-amp. Longer resistors (10 and 12 um)
gave more at fast but less at slow (52.6 degrees at 12 um).

Layout: resistors missing from extraction
-----------------------------------------

Magic writes rppd without the EXTBlock layer (111/0), so the kit's deck and
Magic reading the GDS back do not see the resistors. The layout script adds
EXTBlock over every rppd body in the GDS. Within one Magic session, writing
the GDS before extracting also lost the resistors, so extraction runs from
the written GDS.

Layout: open drains and sources found by LVS
--------------------------------------------

Three opens were found by LVS of the core alone and fixed in the script. The
first-stage Metal4 lines stopped below the upper two rows of the input pair,
the outn line started above the output PMOS row's drain bar, and a vss bar
ended 0.9 um short of a clamp's source contact.

Layout: shorted dummies in a plain netgen run
---------------------------------------------

A plain netgen run of the bias cell reported its ten dummies as extra
devices, because netgen does not drop shorted devices by itself. The
stand-alone check of that cell listed the dummies in its reference netlist.
signoff's LVS drops them.

Macro benches too slow on the extracted op-amp
----------------------------------------------

Magic writes every finger of a multi-finger device as a device of its own,
so the extracted op-amp had 355 MOS against the schematic's 46. The function
bench at tt did not finish within its 30-minute time-out, and the active
bench took 7.3 minutes against 4.2 on the schematic. ``make extract`` now
merges fingers that share gate, bulk, length and channel nets into one
device with the summed width, finger count and junction areas, as the
schematic has them, and keeps every wiring capacitor. That leaves 53 MOS,
the schematic's 46 and the dummies. The active bench then took 5.0 minutes. The merged netlist gives pm_dm of 57.17 degrees at fast
against 57.13 with the fingers apart. The op-amp's own configuration still
simulates Magic's netlist as it is.

Wake-up at slow stopping on the extracted op-amp
------------------------------------------------

With the merged extracted op-amp the wake bench at slow stopped with
'timestep too small' at 1.341 us, at the node between the bench's reference
mirror and the iref pin. A 50 fF load on that node moved the stop to
0.428 us in the sequencer, and a 2 ns step limit moved it to 0.416 us at the
input, so the run is fragile rather than wrong at one node. Gear
integration finished (ready 1.342 us, 0.051% at slow) and the wake bench now
uses it. That run took 15.6 minutes with six runs sharing the machine.

Stock power grid on a small core
--------------------------------

The first floorplans of cf_seq had 40 um and then 50 um cores, sized from the
cells. The platform's power grid places TopMetal straps at a 75.6 um pitch
with a 13.6 um offset, and pdngen stopped with PDN-0185 on both. The core is
now 60.48 um square, about five times what the cells need.

Clock gates without supplies
----------------------------

The entry NAND2 and the clock gate were marked dont_touch before the power
grid was built, and global_connect then skipped them (ODB-0383), so the
routed netlist had both cells without VDD and VSS. The flow's hook now runs
global_connect before it sets dont_touch.

Routed sequencer leaking more than the synthesised one
------------------------------------------------------

With the flow's defaults the routed cf_seq drew 0.610 uA asleep at fast in
the idle bench, against 0.514 uA with the synthesised netlist. The flow had
buffered all six output ports and mapped the RTL afresh. DONT_BUFFER_PORTS
brought it to 0.577 uA. Area-oriented mapping (ABC_AREA) gave 0.608 uA and
was dropped. The rest is the leakage of the fanout buffers, the clock-tree
buffers behind the clock gate and the flow's own latch cell, since nothing
but the entry gate sits on clk.

Fill placed after routing
-------------------------

The flow places fill after detailed routing by default, so the router's
DRC count never saw it. The fill is now placed before detailed routing.

Model without the summing-node capacitance
------------------------------------------

The first model read 1.9% low at tt (1.958 against 1.997 MHz), below even
an ideal op-amp on the same network (1.990 MHz). The 640/1.25 um input pair
puts 5.5 pF on each summing node, more than C2, and with a finite GBW that
capacitance raises the cutoff. The model now takes it as CSUM_F, measured
by the model bench from the op-amp's input admittance, and reads 0.31% low.

Q of the model's testbench read against the wrong phase
-------------------------------------------------------

The model's testbench took Q at the -90 degree point relative to the
10 kHz phase (-0.34 degrees), so that point read 0.4% high and Q 0.5% low.
The Butterworth known-answer test caught it, and the search now uses the
absolute phase.

Model outputs NaN in Icarus
---------------------------

The model first tested its control inputs with $isunknown of a
concatenation, which Icarus 13 returns as 1 for known values, so every
output was NaN and the first logic bench counted 684 failures. A reduction
XOR now makes that test. Because a comparison with NaN is always false, the
logic bench also latches any NaN it sees into its bounds, so that it fails
every check that uses them.

Function bench stopping at slow on the routed sequencer
-------------------------------------------------------

With the routed cf_seq in place of the synthesised one, the function bench
at slow stopped at 0.64 us, near the release of cmrst, with 'timestep too
small' at the input node. The bench used trapezoidal integration. With gear
integration, as the wake bench already had, it finishes at every corner in
about 19 minutes and gives the same gain (0.062 dB at slow, -0.013 dB at tt
to five digits, -0.101 dB at fast).

Q of the two bandwidths apart
-----------------------------

With the C1/C2 predistortion moved to a compromise between the bandwidths
(C2 2% smaller), the shape bench at tt gave Q = 0.724 in the 2 MHz mode and
0.704 in the 1 MHz mode, on the extracted op-amp. The lift from the
op-amp's finite GBW differs by 0.020 between the bandwidths, against about
0.013 by hand, and no single predistortion holds both within 1% of 0.707.
C2 went back to 5.03 pF, and bw now switches in 5.8% more C1 (C1WA and C1WB
in cf_rcnet). Q is 0.707 in both modes at tt, and within 0.702 to 0.713
at every corner. The addition is 4.8% since the 1 MHz modes gained their
summing-node capacitor, which lifts Q by 0.5%.

Differential margin of the 1 MHz response
-----------------------------------------

With R3 doubled, the 1 MHz second-order response had pm_dm of 52.0 degrees
at fast and 50.2 degrees at ss devices, bcs passives, 1.14 V and 85 C,
against 57.3 and 55.9 in the default response. The doubled R3 moves the
feedback network's lead pole from about 2.7 to 1.35 MHz, so the lead at the
crossover halves, and it loads the summing node less, so the feedback
factor and the crossover rise (33.9 against 32.2 MHz at tt). bw now switches
1.2 pF between the summing nodes (CSA and CSB in cf_rcnet), which brings
the crossover to 27.9 MHz at tt and pm_dm to 58.7 degrees at fast and 58.2
at ss devices with bcs passives. A 10 um plate switch put its zero with CS
far above the crossover and gave 3.6 degrees less than the 2 um switch that
was kept. CS alone lifted the response's Q to 0.718 at slow, and 0.09 pF
less of C1's 1 MHz addition put it back.

Cutoff low after the switches went in
-------------------------------------

With the string switches, the order capacitors' switches and the new C2
split in place, the default mode's cutoff at tt and code 3 fell from 1.997
to 1.941 MHz, 2.8% low, from about 0.1 pF of switch junctions on each of
A, M and the summing nodes and the restored C2. Every capacitor was scaled
by 0.9735, which brought it to 1.995 MHz and the other responses within 1.7%
of their cutoff at code 3.

Unused order capacitors leaking from the input
----------------------------------------------

The plates of an unused C3 or C1 addition were first held at vss. The open
plate switches then saw 0.45 V from drain to source, and asleep at fast the
input source delivered 1.64 uA into the filter (0.016 uA without them). The
keepers now hold those plates at cmref, the input common mode, so the open
switches see no voltage.

Thin wake-up margin in the 1 MHz third-order mode
-------------------------------------------------

The counts were first set from cf_filter's 1% settling at fast and 85 C plus
about 15%. In the 1 MHz third-order mode the macro's wake bench at fast then
read 0.79% at ready (count 80, 1.99 us), since the ringing of the Q = 1
section decays slowly and the peaks near ready stay close to 1%. The count
is now 90 (2.24 us).

Final values lost between analyses
----------------------------------

The wake and settle benches first took their final values from vectors made
after the twin's operating point. ngspice keeps such vectors in the plot of
that analysis, so the transient that followed could not see them and every
error figure failed. The values now pass through control variables.

Trim search without a target
----------------------------

The trim search compares each code's cutoff with the mode's target,
mode_fc. A deck without it printed ngspice errors and still finished with
trim_code = -1. The search now stops with an error when no code was chosen,
and a known-answer case (tests/cases/trim_no_target.sp) must fail.

Macro wake-up at slow in the 2 MHz third-order response
-------------------------------------------------------

The macro's wake bench at slow in the 2 MHz third-order response (``make
wake-modes``) stopped at 1.228 us with 'timestep too small' at the trim pin
t0, behind its 200 ohm driver. The same bench finishes in the other
responses at slow and in every response at tt and fast, and the settle bench
on cf_filter at slow gives 0.120% at the counted ready. It is not mended
yet. Gear integration and the tolerances of the other macro benches are
already in place, and the earlier stops of this kind moved from node to node
with small changes, so the fix was left open.

The macro benches of the filter's behaviour now co-simulate cf_seq's RTL
through d_cosim instead of its 95 kit cells as transistors, and the same
wake at slow finishes in 59 s (ready 1.391 us, error 0.123%). The stop came
from the transistor cells' edges on the trim pins beside the sleeping
filter, and the co-simulated outputs drive those pins through 2 kohm with
100 ps edges.

Co-simulated outputs lost after a reset
---------------------------------------

ngspice's Verilator shim, which vlnggen builds into the library, keeps the
last value of each output in a static table and sends an output only when it
differs from that table. A ``reset`` builds a new Verilator model and
restarts the XSPICE nodes at 0, but the table survives. An output that ended
one transient at 1 and starts the next at 1 is therefore never sent, and its
node stays at 0 for the whole run. In a test deck with two transients (code
0, then code 1 after ``alterparam`` and ``reset``), order_held and the code
bits that stayed at 1 read 0 for the whole second run, while ready still
counted the 56 cycles of the third order. The trim search's AC analyses do
not trigger it, but any deck with a transient before a reset would. The
wrapper (``benches/logic/cf_seq_cosim.v``) now holds every output at 0
until the first rising clk edge of each run, about 3.5 ns in and long before
en rises, so the table and the nodes both start each run at 0.

Sleeping macro's operating point at slow
----------------------------------------

With the modes in place, the trim search of the wake bench at slow failed at
code 5: gmin and source stepping and the transient operating point all
failed, ngspice kept the previous code's cutoff, and the error voided the
run. The macro benches now set rshunt = 1e12 (1 Tohm from every node to
ground), with which every code converges. It adds about 1 nA to the idle
figure at fast.

The idle bench kept the operating point, so it gave no power-down figure at
slow. It now starts from zero with the supply stepping up (uic), holds the
clock low for 10 us while the sleeping macro's leakage settles (0.19% drift
over the last 4 us at fast, 2.0% at slow, where the current is 4 nA), and then
reads ten cycles with the clock running. At fast this reads 0.780 uA against
0.749 uA from the operating point. The leakage falls from above during the
hold (0.814 uA at 2 to 4 us, 0.770 uA at 18 to 20 us in a 20 us trial), so
the transient figure errs high, and the running clock adds about 0.004 uA.

Start-up from the rail dropped at slow
--------------------------------------

The startup bench held the outputs at vdd with .ic. At slow the operating
point with the outputs at 1.14 V fell back to its transient form, which
drops the .ic, so the run started at the settled state and the measurement
found no recovery. A bench switch now holds the outputs at the rail through
the operating point and releases them at 1 ns. Recovery at slow is 0.215 us.

Extracted network too slow for Sparse
-------------------------------------

With cf_rcnet drawn and extracted (268 rppd segments with the dummies and
3,590 capacitors), one cutoff run at tt took about 2 minutes instead of 6 s,
and the noise runs as long. ngspice's report put 25 of the 28 s of the first
trim analysis in Sparse's matrix factors (3,545 equations). The same deck
with KLU took 0.8 s, and with the network's schematic (the same segments,
no extracted capacitance) 0.9 s. KLU cannot run a noise analysis in ngspice
45, and ``option sparse`` inside a run does not switch back, so the noise
benches cannot use it.

The couplings are the cause. With every coupling of the network moved to
ground the factors took 0.23 s, with only those between two inner nets moved
10.5 s, and with only those between two ports (and to vss) kept 0.23 s. The
macro benches now simulate a netlist in which each coupling between two nets
that are not both ports of cf_rcnet is split into two capacitors to vss of
the same value (``scripts/ground_couplings.py``, ``make extract``).

The runs were still slow at some corners (a cutoff at slow and 85 C took 273
s in CI), because every operating point fell back to gmin and then source
stepping, with 'singular matrix' warnings at the resistors' inner nodes.
Magic gives each rppd body a net of its own, with capacitors and no device,
and the extraction ties each such net to ground through 1e15 ohm, which
leaves the matrix nearly singular. The kit's rppd model already holds the
body's capacitance to the substrate, so the script drops those nets' ties
and their capacitors to vss and to each other, and moves their couplings to
other nets to ground (of Magic's 1,567 fF it keeps 532 fF in place, moves
553 fF to vss and drops 482 fF). The op-amp's extraction has 48 such nets as
well, so every run of the drawn leaves now also sets rshunt = 1e12, as the
macro benches already did. A stability run at ff_wcs_hot went from 125 s to
14 s, and its margins moved by less than 0.001 degree.

Against Magic's whole netlist run with KLU (``signoff sim`` of cutoff and
stability at tt and fast in every response, 24 and 8 runs, with a copy of
the configuration in build/cmp that lists Magic's netlist and adds
``.options klu`` to the two decks), the simulated netlist raises the cutoff
by 0.01 to 0.28% and moves pm_dm by less than 0.1 degree, and it raises
pm_cm by 0.3 to 2.1 degrees (64.7 against 66.9 degrees in the 2 MHz
third-order response at fast), which the rows hold with more than 11 degrees
to spare.

The coupling table of the network is read from Magic's netlist before any
coupling is moved.

Q lifted by the drawn leaves
----------------------------

With all four passive leaves drawn and extracted, the fitted Q of the
second-order responses rose from 0.705 to 0.716 on the schematics to 0.718
to 0.736 (``signoff sim signoff/cruisefilter.toml shape``), and the Q row
(0.693 to 0.721) failed at slow and ff_wcs_hot in both bandwidths. Swapping
in one drawn leaf at a time at slow put nearly all of it on two leaves:
cf_rcnet lifted Q from 0.7125 to 0.7215, cf_c1bank to 0.7208, and cf_c2bank
and cf_order by less than 0.001. An AC test of cf_c1bank alone at code 3
gave 2.097 pF between ap and an against 1.961 pF for its schematic. The
difference is the plates of the units that are out: each is held at its own
A node, so the Metal5 bottom plate's capacitance to the substrate and to the
trim lines under it (69 fF for the four units of bit 2) loads node A. It
grows as the code falls, which is why slow and ff_wcs_hot (code 0) moved
most.

C1's fixed part is now 45.80 um long instead of 49.16 (6.75 pF floating
instead of 7.27), which centres Q on the drawn leaves: 0.702 to 0.712 in the
default response and 0.699 to 0.712 at 1 MHz over the five corners, with the
third-order shape rows better than before (0.20 and 0.09 dB worst). The
bank's pull on Q still follows the code. Units turned over, with the top
plate on the plate node and Metal5 on node A, would make that load the same
at every code, and are left for a redraw of the bank.
