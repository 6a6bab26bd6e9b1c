Recorded runs
=============

Runs that stay outside CI are recorded here with the command that made them,
and each says whether the op-amp in it was the schematic or the extracted
layout. The network, the trim banks and the order capacitors are schematic
in every run up to the section on the drawn passive leaves, which are
extracted from there on. The sections up to the model sweep are of the
default response before the modes were added.

cf_opamp asleep at the fast corner
----------------------------------

``make sleep-branches`` (``signoff sim signoff/cruisefilter.toml opamp_sleep
--corner fast --schematic``): ff, 1.26 V, 85 C, en low, cmrst high, the
10 uA reference source still connected, schematic op-amp with MOUTFOOT. The current is read from a transient, since a failed
operating point would silently become a transient one.

.. list-table::
   :header-rows: 1

   * - Branch from vdd
     - Current (uA)
   * - whole op-amp, vdd plus iref
     - 0.114
   * - PMOS header (feeds the tail and the output sources)
     - 0.109
   * - first-stage tail
     - 0.062
   * - output source, each side
     - 0.022
   * - CMFB tails, each
     - 0.0012
   * - gate clamps (pbias, cmpm, pgate2)
     - 0.0015, 0.0001, 0.0006
   * - enable inverter
     - 0.0007
   * - iref pin
     - 0.0003

The op-amp stays under its 0.2 uA share. The header leaks enough that its
rail sits near vdd, so the tail and the output sources set the figure.

Crossings of process, supply and temperature, first cut
--------------------------------------------------------

These runs are of the first cut's schematic, before MOUTFOOT, the longer
nulling resistors and the C1/C2 predistortion. The decks of four short benches, as ``signoff sim`` writes them at tt, were
run once more in plain ngspice with the model corners, supply and
temperature changed by hand. Each crossing ran its own trim search at 27 C
and 1.2 V. Every row held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - pm_dm (deg)
     - pm_cm (deg)
     - recover (us)
     - f3db (MHz)
     - HD3 (dBc)
   * - ff, bcs passives, 1.14 V, 85 C
     - 7
     - 54.5
     - 65.9
     - 0.10
     - 1.940
     - -94.8
   * - ss, bcs passives, 1.14 V, -20 C
     - 7
     - 54.7
     - 64.0
     - 0.20
     - 1.976
     - -102.0
   * - ff, wcs passives, 1.26 V, 85 C
     - 0
     - 67.7
     - 66.8
     - 0.25
     - 2.039
     - -94.6
   * - ss, wcs passives, 1.14 V, 85 C
     - 0
     - 66.1
     - 67.1
     - 0.18
     - 2.039
     - -94.6
   * - tt, 1.14 V, -20 C
     - 3
     - 63.0
     - 65.0
     - 0.16
     - 2.019
     - -101.3
   * - ff, bcs passives, 1.26 V, -20 C
     - 7
     - 56.8
     - 63.7
     - 0.12
     - 1.977
     - -103.1

The trim code follows the passives, and the fast passives need the top code,
so the trim has no spare step at that end.

Crossings of the drawn op-amp
-----------------------------

``make crossings`` runs the shortest bench of each block once more at
crossings that the specification's ranges allow. ``scripts/crossing.sh``
takes the deck that ``signoff sim`` writes at tt and reruns it in plain
ngspice with the model corners, supply and temperature changed, and each
crossing runs its own trim search at 27 C and 1.2 V. The op-amp is the
extracted layout with its fingers as Magic writes them (the netlist of
``parasitics = "c"``, before the fingers were merged). Every figure held its
row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - noise (uVrms)
     - ready (us)
     - error at ready (%)
     - op-amp gain (dB)
     - op-amp GBW (MHz)
     - op-amp current (mA)
   * - ss, bcs passives, 1.14 V, -20 C
     - 7
     - 52.9
     - 1.342
     - 0.0088
     - 65.5
     - 90.5
     - 0.730
   * - ff, bcs passives, 1.14 V, 85 C
     - 7
     - 64.2
     - 1.341
     - 0.0099
     - 62.7
     - 64.3
     - 0.859
   * - ff, wcs passives, 1.26 V, 85 C
     - 0
     - 70.8
     -
     -
     - 64.2
     - 67.8
     - 0.876
   * - ss, wcs passives, 1.14 V, 85 C
     -
     -
     -
     -
     - 64.1
     - 57.4
     - 0.786

The op-amp's lowest GBW (57.4 MHz, slow devices with wcs passives and hot)
stays above the plan's 45 MHz floor, and its lowest gain (62.7 dB) above
60 dB. The noise is highest with fast devices and wcs passives (70.8 uVrms),
where the trim sits at code 0 and the resistors are largest.

Mismatch of the loop margins at fast
------------------------------------

``signoff sim signoff/cruisefilter.toml stability --corner fast --samples 8``,
on the extracted op-amp with its fingers as Magic writes them. Fast is the
corner where pm_dm is smallest. Over the 8 samples pm_dm stays within 57.12
to 57.29 degrees, pm_cm within 62.53 to 63.23 degrees and the DM unity-gain
frequency within 29.6 to 30.5 MHz.

Mode changes
------------

``make mode-change``, on the extracted op-amp (fingers as Magic writes
them). ``benches/rewake.sp`` raises en at 0.3 us, lets the macro run awake
to 3.0 us, drops en for 200 ns and raises it again, and reads the second
wake-up. ``benches/sleep_after_wake.sp`` wakes the macro, puts it back to
sleep at 2.3 us with the clock still running, and averages the supply
current (vdd and iref) 1 to 2 us and 6 to 7 us after en falls.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
   * - Second wake-up after 200 ns of sleep
     - slow (ss, wcs, 1.14 V, -20 C), code 0
     - ready 1.342 us after en, output 0.0044% from final
   * - Sleep current after a wake-up, 1 to 2 us after en falls
     - fast (ff, bcs, 1.26 V, 85 C)
     - 0.608 uA
   * - Sleep current after a wake-up, 6 to 7 us after en falls
     - fast
     - 0.525 uA

The early figure is higher because the header's leakage is still charging
its rail. The settled figure is 2% above the 0.514 uA of the idle bench,
which starts asleep.

Model cutoff over process, supply and temperature
-------------------------------------------------

``make model-sweep`` (``scripts/model_sweep.py``) runs the model's block
simulations at each process corner (tt with typical passives, ss with wcs,
ff with bcs), supply (1.14, 1.2 and 1.26 V) and temperature (-20, 27 and
85 C) in each of the four responses: the extracted op-amp's gain,
unity-gain frequency and input capacitance, R1a, R1b, R2 and R3, and each
capacitor part at every code. It then runs the model at each of the 864
points. The trim code is the one that the transistor trim search picks at
27 C and 1.2 V in that response. None of the 864 points failed. The run took
50.2 minutes on two cores, niced beside a CI run, on this commit's circuit.

.. list-table::
   :header-rows: 1

   * - Response
     - Process
     - Code
     - Trimmed model cutoff over supply and temperature (MHz)
     - Largest model error at 27 C and 1.2 V, codes 0 to 7
   * - 2 MHz, 2nd order
     - tt / ss / ff
     - 3 / 0 / 7
     - 1.961-2.008 / 2.014-2.063 / 1.921-1.967
     - 0.46% / 0.24% / 0.75%
   * - 2 MHz, 3rd order
     - tt / ss / ff
     - 3 / 1 / 7
     - 2.001-2.045 / 1.911-1.954 / 1.945-1.986
     - 0.54% / 0.72% / 0.39%
   * - 1 MHz, 2nd order
     - tt / ss / ff
     - 3 / 0 / 7
     - 0.986-1.006 / 1.013-1.034 / 0.965-0.984
     - 0.13% / 0.17% / 0.11%
   * - 1 MHz, 3rd order
     - tt / ss / ff
     - 3 / 1 / 7
     - 1.011-1.028 / 0.964-0.981 / 0.984-1.002
     - 0.50% / 0.72% / 0.42%

Every trimmed cutoff stays inside 8% of its nominal. Supply moves the
cutoff by less than 0.05%, and temperature by about -2.2% from -20 to 85 C,
which is mostly the rppd temperature coefficient. In second order the model
reads low, and its error grows with the cutoff frequency, because the one-pole
op-amp lacks the drawn op-amp's second pole. In third order it reads high by
up to 0.72%. Before the modes the single-response sweep (216 points, 7.5
minutes) gave 0.92% at most.

Ready counts of the modes
-------------------------

The counts were set from the settle bench's deck, as ``signoff sim
signoff/cruisefilter.toml settle --corner tt`` writes it, rerun in plain
ngspice with the corners changed by hand, the counts raised to 130 so that
the run goes on, and the last time that each error falls through 1%
measured (``meas tran ... when err=1 fall=last``). The op-amp is the
extracted layout. These runs came before the unused plates' keepers moved
from vss to cmref, which changes no settling. Times are from en, with cmrst
falling at cycle 14.

.. list-table::
   :header-rows: 1

   * - Response
     - fast, differential (us)
     - fast, common mode (us)
     - slow, differential (us)
     - slow, common mode (us)
     - Count chosen (ready, us)
   * - 2 MHz, second order
     - 0.821
     - 0.586
     - 0.713
     - 0.628
     - 54 (1.34), unchanged
   * - 2 MHz, third order
     - 1.190
     - 0.581
     - 0.954
     - 0.624
     - 56 (1.39)
   * - 1 MHz, second order
     - 1.293
     - 0.580
     - 1.130
     - 0.619
     - 64 (1.59)
   * - 1 MHz, third order
     - 1.642
     - 0.578
     - 1.596
     - 0.620
     - 90 (2.24)

The trimmed filter settles last at fast and 85 C in every response, as
planned. The 1 MHz third-order count was first 80 (1.99 us), where the
macro's wake bench at fast read 0.79% (design failures).

HD3 against swing in each response
----------------------------------

``make hd3-swing`` runs the hd3 bench at slow (ss, wcs passives, 1.14 V,
-20 C), where the switch that joins R1's second tap to M has the least gate
drive, with the source swept from 0.6 to 1.6 Vpp differential at the output
and a tone at a tenth of the cutoff. The op-amp is the extracted layout. The
target exits with an error, because each run also judges the hd3 rows at
every swing, and the two largest swings miss -60 dBc as expected.

.. list-table::
   :header-rows: 1

   * - Output (Vpp)
     - 2 MHz, 2nd order (dBc)
     - 2 MHz, 3rd order (dBc)
     - 1 MHz, 2nd order (dBc)
     - 1 MHz, 3rd order (dBc)
   * - 0.6
     - -108.0
     - -87.8
     - -104.6
     - -94.2
   * - 0.8
     - -102.6
     - -82.1
     - -99.2
     - -88.4
   * - 1.0
     - -97.0
     - -77.2
     - -94.2
     - -83.5
   * - 1.2
     - -85.0
     - -73.0
     - -85.9
     - -78.8
   * - 1.4
     - -68.6
     - -66.7
     - -71.8
     - -69.9
   * - 1.6
     - -56.8
     - -55.9
     - -60.2
     - -58.8

HD3 crosses -60 dBc between 1.4 and 1.6 Vpp in every response. In the 2 MHz
third-order response M carries about half the output swing through the
switch MR1M, which sets HD3 at small swing (-87.8 dBc at 0.6 Vpp against
about -81 dBc by hand for a switch of 0.1% of its string). At large swing the
op-amp's output stage sets it in every response.

Macro wake-up in each response at tt and slow
---------------------------------------------

``make wake-modes`` ran the wake bench on the macro (extracted op-amp,
routed cf_seq as transistor cells) in each new response at tt and slow,
which CI then left to the settle bench on cf_filter. The target is gone,
because the macro benches now co-simulate cf_seq's RTL and CI runs every
response's wake rows at every corner. The six runs shared the machine with a CI run,
niced, and took 38 to 48 minutes each. The recorded run exited with an error:
each 1 MHz run was also judged against the 1.5 us rows of the 2 MHz
responses, which it misses by design (the 1 MHz rows have since moved to a
bench of their own, wake_bw), and one run did not finish.

.. list-table::
   :header-rows: 1

   * - Response
     - tt: ready (us), error (%)
     - slow: ready (us), error (%)
   * - 2 MHz, 3rd order
     - 1.391, 0.191
     - stopped at 1.228 us with 'timestep too small' at the trim pin t0
   * - 1 MHz, 2nd order
     - 1.591, 0.245
     - 1.592, 0.202
   * - 1 MHz, 3rd order
     - 2.241, 0.099
     - 2.242, 0.199

The stopped run is a convergence failure of the transient, not a figure. At
slow the settle bench gives 0.120% for that response on cf_filter, and the
macro's wake row at fast holds (1.391 us, 0.146%).

Co-simulated sequencer against its transistor cells
---------------------------------------------------

Before the macro benches moved to the co-simulated RTL, the same wake decks
were run both ways at fast (``signoff sim signoff/cruisefilter.toml wake
--corner fast`` and ``wake_bw``, extracted op-amp, schematic network). The
transistor-cell figures are those of CI on the previous commit.

.. list-table::
   :header-rows: 1

   * - Response
     - Transistor cells: ready (us), error (%)
     - Co-simulated RTL: ready (us), error (%)
     - Co-simulated run time
   * - 2 MHz, 2nd order
     - 1.341, 0.010
     - 1.341, 0.0101
     - 52 s
   * - 1 MHz, 3rd order
     - 2.241, 0.207
     - 2.241, 0.2075
     - 62 s

The 2 MHz third-order wake at slow, which stopped with 'timestep too small'
on the transistor cells, finishes co-simulated in 59 s (1.391 us, 0.123%).

The views run (``signoff run signoff/cf_views.toml``, one core) was timed in
plain ngspice on its tt deck with other runs sharing the machine. With
ngspice's XSPICE default of trtol = 1 it took 21 min 50 s. With
``set xtrtol=7``, the value of every other bench, it took 14 min 6 s and gave
the same edges within 0.03 ns and the same output differences within 0.02
points. KLU in place of the default solver took 12 min 20 s, run at the same
time, and chgtol = 1e-14 in place of 1e-15 stopped at 0.766 us with
'timestep too small'. The deck keeps the default solver and chgtol = 1e-15.

Loop margins at the crossings in every response
-----------------------------------------------

``make crossings`` now runs the stability bench at its four crossings in
every response (``RUN=tt_bw_1_order_0 scripts/crossing.sh stability ...``),
on the extracted op-amp with its fingers merged and the summing-node
capacitor CS of the 1 MHz modes in the network. pm_dm in degrees (pm_cm in
parentheses):

.. list-table::
   :header-rows: 1

   * - Crossing
     - 2 MHz, 2nd order
     - 2 MHz, 3rd order
     - 1 MHz, 2nd order
     - 1 MHz, 3rd order
   * - ss, bcs passives, 1.14 V, -20 C
     - 56.7 (64.0)
     - 71.9 (61.8)
     - 60.6 (62.5)
     - 75.5 (59.9)
   * - ff, bcs passives, 1.14 V, 85 C
     - 57.3 (65.2)
     - 72.2 (63.5)
     - 59.3 (63.9)
     - 73.2 (61.8)
   * - ff, wcs passives, 1.26 V, 85 C
     - 70.2 (68.8)
     - 84.0 (66.8)
     - 73.9 (67.6)
     - 85.1 (65.4)
   * - ss, wcs passives, 1.14 V, 85 C
     - 68.8 (68.3)
     - 82.5 (66.9)
     - 73.4 (67.1)
     - 85.4 (65.6)

Every crossing has at least 56.7 degrees of differential margin, above the
53 degrees that the design aims for at crossings. Before CS the 1 MHz
second-order response had 52.1 degrees at ss with bcs passives, 1.14 V and
-20 C, and 51.9 at ff with bcs passives, 1.14 V and 85 C. The same run gave
wake-up at the two cold and hot crossings in 1.341 us with 0.006% and
0.010% error on the co-simulated macro, noise of 53.0, 64.3 and 71.1 uVrms,
and op-amp GBW of 56.8 to 89.2 MHz with gain of 62.7 to 65.5 dB. The
stability bench over 8 mismatch samples at fast gave pm_dm of 57.29 to 57.53
degrees in the default response. The whole target took 194 s with four
runs at a time.

The drawn passive leaves
------------------------

These runs simulate all five leaves as drawn and extracted (the network as
the netlist of ``make extract``, the op-amp with its fingers merged), with
C1's fixed part at 45.80 um, on commit e4a4c00 or its documents. One run's
deck shows it: in CI on e4a4c00,
``build/signoff/cruisefilter/spec/noise/tt/cells.spice`` holds cf_rcnet
"extracted by the project" (348 devices, 4,498 capacitors, none of the
network's 268 resistor-body nets), cf_c1bank, cf_c2bank and cf_order
"extracted by Magic", and cf_opamp "extracted by the project".

``make crossings JOBS=7`` (7 min 50 s) gave pm_dm in degrees, pm_cm in
parentheses, at the four crossings in every response:

.. list-table::
   :header-rows: 1

   * - Crossing
     - 2 MHz, 2nd order
     - 2 MHz, 3rd order
     - 1 MHz, 2nd order
     - 1 MHz, 3rd order
   * - ss, bcs passives, 1.14 V, -20 C
     - 57.3 (67.6)
     - 72.4 (65.9)
     - 61.3 (66.4)
     - 74.5 (60.9)
   * - ff, bcs passives, 1.14 V, 85 C
     - 57.9 (68.7)
     - 72.8 (66.8)
     - 59.9 (67.7)
     - 72.3 (62.5)
   * - ff, wcs passives, 1.26 V, 85 C
     - 69.7 (72.7)
     - 83.3 (72.1)
     - 73.2 (71.5)
     - 84.3 (70.3)
   * - ss, wcs passives, 1.14 V, 85 C
     - 68.2 (71.4)
     - 84.1 (70.9)
     - 72.8 (70.1)
     - 84.6 (69.2)

Every crossing keeps at least 57.3 degrees of differential margin against
the 53 that the design aims for (56.7 with the schematic leaves). The same
target gave the trimmed cutoff at 27 C in MHz:

.. list-table::
   :header-rows: 1

   * - Crossing
     - 2 MHz, 2nd order
     - 2 MHz, 3rd order
     - 1 MHz, 2nd order
     - 1 MHz, 3rd order
   * - ss, bcs passives, 1.14 V, -20 C
     - 2.057
     - 2.043
     - 1.030
     - 0.981
   * - ff, bcs passives, 1.14 V, 85 C
     - 2.032
     - 2.023
     - 1.016
     - 0.970
   * - ff, wcs passives, 1.26 V, 85 C
     - 2.046
     - 1.906
     - 1.027
     - 0.964
   * - ss, wcs passives, 1.14 V, 85 C
     - 2.043
     - 2.054
     - 1.026
     - 0.962

Every one is within 4.7% of nominal. The wake-up at the cold and hot
crossings gave ready at 1.341 us with 0.006% and 0.009% error on the
co-simulated macro, the noise was 52.9, 64.0 and 70.4 uVrms, and the op-amp
had 54.9 to 85.5 MHz of GBW with 62.7 to 65.6 dB of gain. The stability
bench over 8 mismatch samples at fast gave pm_dm of 57.87 to 57.98 degrees
(pm_cm 68.75 to 69.24) in the default response, and in the 1 MHz
second-order response (``signoff sim signoff/cruisefilter.toml stability
--corner fast --samples 8 --at bw=1``, now in ``make crossings``) 59.23 to
59.41 degrees (pm_cm 67.85 to 68.30).

The shape fits at every corner (``signoff sim signoff/cruisefilter.toml
shape shape3 --samples 0``, 31 s) gave Q of 0.702 / 0.706 / 0.703 / 0.703 /
0.712 in the default response and 0.701 / 0.709 / 0.699 / 0.699 / 0.712 at
1 MHz (tt / slow / fast / ss_bcs_hot / ff_wcs_hot). The third-order
responses depart from the ideal by at most 0.20 dB (2 MHz) and 0.09 dB
(1 MHz) from 0.1 fc to fc, with 58.5 to 60.8 dB at 10 fc. Before C1's fixed
part was shortened, the same run gave Q of 0.718 to 0.736, which missed the
row at slow and ff_wcs_hot (design failures).

The cutoff at 27 C in CI, schematic leaves (f4fe143) against drawn leaves
(e4a4c00), with the change and the code the trim picks now:

.. list-table::
   :header-rows: 1

   * - Response
     - tt
     - slow
     - fast
     - ss_bcs_hot
     - ff_wcs_hot
   * - 2 MHz, 2nd order
     - 1.995 / 1.991 (-0.2%, code 3)
     - 2.048 / 2.061 (+0.6%, code 0)
     - 1.954 / 2.051 (+5.0%, code 6)
     - 1.950 / 2.047 (+5.0%, code 6)
     - 2.051 / 2.064 (+0.6%, code 0)
   * - 2 MHz, 3rd order
     - 2.019 / 2.002 (-0.9%, code 3)
     - 1.920 / 2.074 (+8.0%, code 0)
     - 1.966 / 2.046 (+4.0%, code 6)
     - 1.954 / 2.033 (+4.0%, code 6)
     - 1.931 / 1.924 (-0.4%, code 1)
   * - 1 MHz, 2nd order
     - 1.001 / 0.998 (-0.3%, code 3)
     - 1.030 / 1.035 (+0.5%, code 0)
     - 0.978 / 1.025 (+4.8%, code 6)
     - 0.978 / 1.025 (+4.8%, code 6)
     - 1.031 / 1.036 (+0.5%, code 0)
   * - 1 MHz, 3rd order
     - 1.024 / 1.012 (-1.2%, code 3)
     - 0.977 / 0.970 (-0.8%, code 1)
     - 0.997 / 0.979 (-1.8%, code 7)
     - 0.994 / 0.976 (-1.8%, code 7)
     - 0.979 / 0.972 (-0.7%, code 1)

Where the code is known to be unchanged (code 3 at tt in every response,
and codes 0 at slow and ff_wcs_hot in the default response, whose codes were
3 / 0 / 7 / 7 / 0) the cutoff moved by -1.2 to +0.6%, so the 1% aim is missed
in the third-order responses at tt. The default response at fast and
ss_bcs_hot moved by one trim step (+5.0%, code 7 to 6), because C1's fixed
part is 7% smaller. The earlier codes of the other responses were not
recorded, so their larger changes are not split into code and drawing.
