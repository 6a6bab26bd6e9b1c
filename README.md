# cruisefilter

cruisefilter is a hard macro for the channel filter of a low-power radio
receiver, on IHP SG13G2 at 1.2 V. It is a fully differential Butterworth
active-RC low-pass filter with 0 dB passband gain, second order with a 2 MHz
cutoff by default, built as one Rauch (multiple-feedback) biquad of rppd
resistors and cap_cmim capacitors around one fully differential two-stage
Miller op-amp. Two pins select a 1 MHz cutoff (bw, which doubles every
resistor) and a third-order response (order, which adds a floating
capacitor in the middle of the input resistor). A 3-bit capacitor trim
takes out the process spread, and a small sequencer wakes the filter from
power-down in 1.34 us (up to 2.24 us in the 1 MHz third-order mode). Its
main figure is integrated output noise over the channel, which the op-amp
keeps low with a wide PMOS input pair and long NMOS loads.

```
            +-------------------------- cf_filter -----------------------------+
 inp --1k-->| cf_rcnet (R1 tapped at M, R2, R3 as bw strings, fixed C1 C2,    |
 inn --1k-->|           input-CM sense) --> cmref                             |
            |   | M+/M-  | A+/A-      | S+/S-                                  |--> outp --- 2 pF
            | cf_order  cf_c1bank   cf_opamp (OTA + CMFB + bias tree) ---------|--> outn --- 2 pF
            | (C3, C1 and C2 parts)  cf_c2bank x2   ^ iref ^ enable ^ cmrst    |
            +------------------------------------|--------|--------|----------+
 iref (10 uA in) --------------------------------+        |        |
 en, clk, trim[2:0], bw, order --> cf_seq (SystemVerilog, kit cells) --> ready
```

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input, 0.45 V common mode, driven through 1 kohm per side |
| outp, outn | out | Differential output, 0.45 V common mode, for a 2 pF sampling capacitor per side |
| en | in | Enable, high is active, asynchronous to clk; held low until vdd is valid |
| trim0, trim1, trim2 | in | Capacitor trim code, sampled while en is low and held while awake |
| bw | in | 1 MHz cutoff when high, 2 MHz when low, sampled with the trim code |
| order | in | Third-order response when high, second order when low, sampled with the trim code |
| clk | in | 40 MHz clock, which may run during power-down |
| iref | in | 10 uA reference current sunk by the macro, present before en rises |
| ready | out | High 54, 56, 64 or 90 clock cycles after en rises, by response |
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.26 V |

## Results

Every analog leaf is drawn, and every filter and macro bench simulates the
extracted netlists of all five (capacitance only, `make extract`): the
op-amp with its fingers merged as in the schematic, the network with its
couplings between inner nets moved to ground at both ends (Sparse factors
the whole extraction about 30 times slower, see the design failures), and
the trim banks and cf_order as Magic writes them. cf_seq is routed by the kit's stock OpenROAD
flow. The macro benches of the filter's behaviour (wake, wake_bw, function)
co-simulate cf_seq's RTL in Verilator through ngspice's d_cosim, while idle
and active simulate the routed netlist as kit transistor cells, since their
figure is the cells' own current. One wake in `signoff/cf_views.toml` runs
both views side by side. The wiring between the leaves is still the
estimate in spice/cf_filter.spice, because the core is not assembled yet.
The figures come from `signoff run` of
`signoff/cruisefilter.toml` on this commit, as CI runs it. Each bench at each
corner first runs the trim search at 27 C and 1.2 V in the response under
test. The corners are:

| Corner | Devices | rppd and cap_cmim | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.14 V | -20 C |
| fast | ff | bcs | 1.26 V | 85 C |
| ss_bcs_hot | ss | bcs | 1.14 V | 85 C |
| ff_wcs_hot | ff | wcs | 1.26 V | 85 C |

The last two are crossings of the specification's ranges that the project
adds beside the locked three. ss_bcs_hot has the thinnest loop margin and
ff_wcs_hot the most noise, because the trim there picks the smallest
capacitors. "View" says which view of the leaves, the model or the logic
made the figure; "extracted" means all five analog leaves as drawn.

The default response (bw and order low) holds every row of the
specification:

| Row (bench) | Limit | tt | slow | fast | ss_bcs_hot | ff_wcs_hot | View |
|---|---|---|---|---|---|---|---|
| Output noise, 1 kHz to 2 MHz (noise), uVrms | at most 120 (stretch 90) | 60.8 | 58.2 | 64.0 | 64.3 | 70.4 | extracted |
| Cutoff at -20, 27, 85 C (cutoff), MHz | 1.84 to 2.16 | 2.001, 1.991, 1.974 | 2.071, 2.061, 2.043 | 2.061, 2.051, 2.034 | 2.057, 2.047, 2.031 | 2.075, 2.064, 2.046 | extracted |
| Cutoff, 8 mismatch samples (cutoff), MHz | 1.84 to 2.16 | 1.983 to 1.986 | | | | | extracted |
| Trim code chosen | | 3 | 0 | 6 | 6 | 0 | extracted |
| Fitted Q of the trimmed response (shape) | 0.693 to 0.721 (project row) | 0.702 | 0.706 | 0.703 | 0.703 | 0.712 | extracted |
| HD3, 200 kHz, 0.6 Vpp out (hd3), dBc | at most -60 (stretch -70) | -102.3 | -107.8 | -96.6 | -98.0 | -95.7 | extracted |
| HD3, worst of 8 mismatch samples (hd3), dBc | at most -60 | -102.0 | | | | | extracted |
| Differential phase margin (stability), deg | at least 50 | 63.4 | 68.2 | 57.9 | 56.5 | 69.7 | extracted |
| Common-mode phase margin, worse of the two CM loops (stability), deg | at least 50 | 70.7 | 71.5 | 69.0 | 67.5 | 72.7 | extracted |
| Start-up from either rail (startup), us | at most 1 | 0.133 | 0.215 | 0.136 | 0.137 | 0.245 | extracted |
| Enable to ready (wake), us | at most 1.5 | 1.341 | 1.341 | 1.341 | 1.341 | 1.341 | extracted, RTL co-simulated |
| Output error at ready (wake), % | at most 1 | 0.018 | 0.035 | 0.009 | 0.008 | 0.038 | extracted, RTL co-simulated |
| Power-down current, clock running (idle), uA | at most 1 at fast | 0.025 | 0.004 | 0.780 | 0.025 | 0.780 | extracted, routed cf_seq |
| Active current with the reference (active), mA | at most 1.2 at tt | 0.816 | | | | | extracted, routed cf_seq |
| Gain at 400 kHz after wake-up (function), dB | within 0.5 | -0.106 | -0.028 | -0.191 | -0.185 | -0.019 | extracted, RTL co-simulated |
| Model cutoff against transistors (model), % | at most 3 | 0.78 | 0.65 | 1.06 | 1.23 | 0.98 | model and extracted |
| Sequencer failures around the model (logic) | 0 | 0 | | | | | RTL, synthesised, routed |
| Outputs unknown after reset (reset) | 0 | 0 | | | | | RTL, synthesised, routed |
| Routing violations (route) | 0 | 0 | | | | | routed |
| Worst slack, 5% derate (slack_slow, slack_fast), ns | at least 0 | | 0.31 (hold) | 0.13 (hold) | | | routed |

The power-down row is the specification's at fast, where leakage is
highest. The other corners' figures come from a stretch row of the project
(idle_corners) that runs the same bench everywhere and gates nothing.

The three other responses have rows of the project's own, with the same
benches run in that response. Every row is met. Each cell gives tt / slow /
fast / ss_bcs_hot / ff_wcs_hot, all on the extracted leaves, with cf_seq's
RTL co-simulated in the wake and function rows. The default response's
column repeats the table above for comparison.

| Row (bench), tt / slow / fast / ss_bcs_hot / ff_wcs_hot | Limit | 2 MHz, 2nd order | 2 MHz, 3rd order | 1 MHz, 2nd order | 1 MHz, 3rd order |
|---|---|---|---|---|---|
| Output noise, 1 kHz to the cutoff (noise), uVrms | at most 120 | 60.8 / 58.2 / 64.0 / 64.3 / 70.4 | 96.3 / 90.9 / 101.0 / 101.5 / 113.3 | 59.6 / 57.5 / 62.3 / 62.5 / 69.2 | 94.0 / 91.4 / 99.0 / 99.4 / 111.0 |
| Cutoff at 27 C (cutoff), MHz | nominal within 8% | 1.991 / 2.061 / 2.051 / 2.047 / 2.064 | 2.002 / 2.074 / 2.046 / 2.033 / 1.924 | 0.998 / 1.035 / 1.025 / 1.025 / 1.036 | 1.012 / 0.970 / 0.979 / 0.976 / 0.972 |
| Cutoff over -20 to 85 C (cutoff), MHz | nominal within 8% | 1.974 to 2.075 | 1.906 to 2.086 | 0.989 to 1.041 | 0.962 to 1.017 |
| Fitted Q (shape) | 0.693 to 0.721 | 0.702 / 0.706 / 0.703 / 0.703 / 0.712 | | 0.701 / 0.709 / 0.699 / 0.699 / 0.712 | |
| Largest departure from the ideal, 0.1 fc to fc (shape3), dB | at most 0.5 | | 0.10 / 0.14 / 0.09 / 0.09 / 0.20 | | 0.01 / 0.03 / 0.04 / 0.04 / 0.09 |
| Attenuation at 10 fc (shape3), dB | at least 57 | | 59.8 / 60.5 / 59.1 / 58.5 / 60.4 | | 60.3 / 60.7 / 59.7 / 59.6 / 60.8 |
| HD3, fc/10, 0.6 Vpp out (hd3), dBc | at most -60 | -102.3 / -107.8 / -96.6 / -98.0 / -95.7 | -99.4 / -88.7 / -95.8 / -93.3 / -95.0 | -103.8 / -104.6 / -100.1 / -99.7 / -99.2 | -102.1 / -94.1 / -98.5 / -96.8 / -97.8 |
| Differential phase margin (stability), deg | at least 50 | 63.4 / 68.2 / 57.9 / 56.5 / 69.7 | 79.0 / 85.7 / 72.8 / 71.4 / 83.3 | 67.5 / 75.3 / 59.3 / 58.8 / 73.2 | 81.2 / 88.7 / 71.7 / 71.5 / 84.3 |
| Common-mode phase margin (stability), deg | at least 50 | 70.7 / 71.5 / 69.0 / 67.5 / 72.7 | 69.9 / 71.1 / 66.9 / 65.9 / 72.1 | 69.8 / 70.3 / 68.1 / 66.3 / 71.5 | 67.7 / 69.7 / 62.5 / 61.9 / 70.3 |
| Enable to ready on the macro (wake), us | 1.5 (2 MHz), 2.5 (1 MHz) | 1.341 at every corner | 1.391 at every corner | 1.591 at every corner | 2.241 at every corner |
| Output error at ready on the macro (wake), % | at most 1 | 0.018 / 0.035 / 0.009 / 0.008 / 0.038 | 0.178 / 0.120 / 0.190 / 0.170 / 0.079 | 0.217 / 0.191 / 0.218 / 0.206 / 0.279 | 0.097 / 0.192 / 0.210 / 0.205 / 0.348 |
| Gain after wake-up at fc/5 (function), dB | within 0.5 | -0.106 / -0.028 / -0.191 / -0.185 / -0.019 | -0.086 / -0.010 / -0.176 / -0.170 / 0.005 | -0.129 / -0.081 / -0.179 / -0.178 / -0.075 | -0.117 / -0.076 / -0.173 / -0.172 / -0.066 |
| Model cutoff against transistors (model), % | at most 3 | 0.78 / 0.65 / 1.06 / 1.23 / 0.98 | 0.07 / 0.31 / 0.38 / 0.12 / 0.21 | 0.22 / 0.22 / 0.20 / 0.18 / 0.27 | 0.22 / 0.27 / 0.29 / 0.56 / 0.12 |

The 1 MHz responses switch 1.2 pF between the summing nodes (CS in
cf_rcnet), which lowers the loop's feedback factor from 0.47 to 0.39 and
its crossover from 33.9 to 27.9 MHz at tt. Without it the 1 MHz second-order
response had 52.0 degrees at fast and 50.2 at ss_bcs_hot, because its doubled
R3 gives the loop less phase lead. The datasheet gives the reasons for this
choice. The thinnest rows are the 2 MHz third-order noise at ff_wcs_hot,
113.3 uVrms against 120, where R3's noise returns through the smaller C2 and
the trim picks the smallest capacitors, and Q at 1 MHz at fast and
ss_bcs_hot, 0.699 against a floor of 0.693.

With the leaves drawn, the cutoff at 27 C is not within 1% of the schematic
leaves' figure (CI on f4fe143) in every cell. Where the code is known to be
unchanged (tt in every response, and slow and ff_wcs_hot in the default
response) it moved by -1.2 to +0.6%, the worst the 1 MHz third-order
response at tt (1.024 to 1.012 MHz). At fast, ss_bcs_hot and in the 2 MHz third-order
response at slow the trim now picks another code
than before, because C1's fixed part was made 7% smaller to
bring Q back (see the design failures), and the cutoff moves by about one
trim step (1.954 to 2.051 MHz at fast in the default response). Every cutoff
stays within 3.8% of nominal, and doc/records.rst has the comparison cell by
cell.

The two views of cf_seq agree in `signoff/cf_views.toml`. At tt in the 2 MHz
third-order response at code 6, with en half a clock period from the counted
clk edges, the enable, cmrst and ready edges of the co-simulated RTL lie
within 0.76 ns of the transistor cells' (row at most 2 ns), and the
differential outputs differ by 0.124%, 0.065% and 0.058% of final 4, 8 and
16 cycles after cmrst falls (rows at most 0.5%).

The drawn op-amp alone (`signoff/cf_opamp.toml`, Magic's netlist with every
finger apart) has zero DRC errors in the kit's deck, matches its schematic in
LVS, and ends SIGNOFF PASS with its margin on the extracted netlist. It
covers 208 x 175.4 um (36,483 um2). `make rules` finds every N+ area within
15.0 um of a substrate tie (LU.b allows 20 um) and no wide-metal spacing
fault.

The passive leaves each end SIGNOFF PASS in their own configuration (zero DRC
errors, an LVS match, and the trimmed cutoff of the default response on the
leaf's extracted netlist at tt, slow and fast, with the other leaves as
schematics): cf_rcnet (178 x 93.15 um, 16,581 um2), cf_c1bank (127.72 x
126.52 um, 16,159 um2), cf_c2bank (47.65 x 45.25 um, 2,156 um2, two in the
core) and cf_order (170.81 x 165.61 um, 28,288 um2). Each has a planted layout
fault that its LVS catches. `make rules` passes on all five leaves, and every
coupling of the network's twin nets is within 0.5 fF or 10% of its twin's
(58 rows, largest difference 1.50 fF of 34 fF, `make coupling`).

The noise split by device in each response is in the datasheet (`make
noise-split`). The datasheet is [doc/datasheet.rst](doc/datasheet.rst).
Design failures met on the way are in
[doc/design_failures.rst](doc/design_failures.rst), the review of the plan
with the test that covers each case in
[doc/design_review.rst](doc/design_review.rst), and runs kept outside CI in
[doc/records.rst](doc/records.rst).

## Use

```
make          # netlists of the xschem leaves, cf_seq synthesised, routed and compiled for co-simulation, the leaves' layouts and extractions
make sim      # the macro at the typical corner in every response, cf_seq co-simulated, logs in build/sim/
make check    # unit tests, the cf_seq logic tests, the rule check of every layout, and signoff run on every configuration
```

`make check` is the test command, and `.ci/run` calls it after installing what
it needs. It builds everything, then runs `signoff run` on every
configuration, three streams side by side, while the unit tests and the rule check run
beside them:

| Configuration | What it judges | Cores |
|---|---|---|
| `signoff/cf_views.toml` | The wake with cf_seq as transistor cells beside its co-simulated RTL, at tt | 1 |
| `signoff/cf_opamp.toml`, `cf_rcnet.toml`, `cf_c1bank.toml`, `cf_c2bank.toml`, `cf_order.toml` | Each drawn leaf alone, with DRC, LVS and its row on its extracted netlist (the op-amp's margin, the others' trimmed cutoff), one after another | 1 |
| `signoff/cruisefilter.toml` | Every row of the specification and the rows of the modes, at five corners | the rest |

The views run is the longest single run (about 23 minutes on one core with
the leaves drawn), so it starts first. `.ci/run` on a clean clone of 0800e70
with an empty HOME took 24 min 32 s on 8 cores, and the views run ended it:
the build took about a minute, the macro's configuration 23 min (its rows
1,226 s and its four faults 133 s), the five leaf configurations 13 min one
after another on one core (each 2 to 3 min, DRC about 30 s of that), and the
views run 23 min 21 s beside them. The figures in the tables are from the
same run on e4a4c00 (24 min 26 s), whose circuits and benches 0800e70
keeps. The unit tests ran beside them. Drawn
leaves made the runs slower: the macro's rows took 681 s with schematic
leaves, and a wake or function run now takes 60 to 160 s. By the CPU time of
this run (164 CPU-minutes) a 2-core machine would need well over an hour (not
tried).

`make sim` runs the wake and function benches at tt in every response, eight
runs side by side on the co-simulated macro, and says so. It prints a line as
each run starts and its figures as it ends, and keeps the tools' output in
build/sim/. On this machine (8 cores, build current) `make sim` took 66 s,
and every run met its rows.

Each configuration also plants its faults in a copy of the project and
checks that a row catches each one:

| Fault (tests/faults/) | Slip | Caught by |
|---|---|---|
| miller_zero_shorted.patch | Miller capacitors wired past their nulling resistors, schematic and layout | pm_dm |
| segment_width_halved.patch | The network's segments entered 1 um wide in its schematic generator and layout alike, so LVS matches and every resistor doubles | cutoff |
| order_pin_on_bw.patch | cf_order's order pin wired to bw in cf_filter, so the order capacitors follow the bandwidth pin | stopband_order |
| miller_riser_too_long.patch | The Metal2 riser of each Miller capacitor drawn on past its nulling resistor, which shorts the resistor in the layout alone | LVS of cf_opamp |
| ready_at_release.patch | ready taken from the release count of cf_seq, 40 cycles early | logic |
| rcnet_r3_switch_wrong_end.patch | The R3B switch drops taken from the pad where R3A ends, so MR3 shorts R3A and R3B's switch end is open | LVS of cf_rcnet |
| c1bank_switch_on_wrong_bit.patch | One bit-2 unit of cf_c1bank entered as bit 1, so its switch takes its gate from t1 | LVS of cf_c1bank |
| c2bank_unit_on_wrong_plate.patch | One bit-1 unit of cf_c2bank entered as bit 2, so its top plate lands on bit 2's plate line | LVS of cf_c2bank |
| order_unit_on_wrong_bit.patch | The switches and holds of bit 1 of C3's bank drawn on bit 0's decoded lines | LVS of cf_order |

| Target | What it does |
|---|---|
| `make layout` | Draws every leaf in Magic (layout/LEAF.tcl, which source layout/draw.tcl) and writes build/layout/LEAF.gds |
| `make extract` | Extracts every leaf, merges the op-amp's fingers, and moves the network's inner couplings to ground |
| `make coupling` | Prints the coupling table of the network's twin nets from Magic's netlist, each within 0.5 fF or 10% of its twin's |
| `make layout-plot` | Redraws doc/cf_opamp_layout.png and doc/cf_rcnet_layout.png from the GDS |
| `make rules` | Measures LU.b and the wide-metal spacing rules on every leaf's GDS |
| `make sleep-branches` | cf_opamp asleep at the fast corner, branch by branch from vdd (schematic op-amp) |
| `make flow` | Places and routes cf_seq with the stock OpenROAD flow, and writes its routed netlist in SPICE |
| `make noise-split` | Output noise at tt in each response, device by device (extracted op-amp) |
| `make plots` | The datasheet's response, modes, wake-up and noise density plots, from runs at tt |
| `make model-sweep` | The model's cutoff at every trim code over supply and temperature at each process corner, in every response |
| `make hd3-swing` | HD3 against output swing from 0.6 to 1.6 Vpp at slow, in every response |
| `make cosim` | Compiles cf_seq's RTL with the kit's cell Verilog through ngspice's vlnggen (Verilator) for the macro benches |
| `make crossings` | The shortest bench of each block at the crossings of the corners |
| `make mode-change` | A second wake-up after a short sleep at slow, and the sleep current after a wake-up at fast |

The results of `make crossings`, `make mode-change`, `make model-sweep` and
`make hd3-swing` are kept in
[doc/records.rst](doc/records.rst).

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python
module (`PYTHON_EXE`, /opt/eda/bin/python3 by default), Yosys, Icarus Verilog,
Verilator with g++ (for ngspice's vlnggen and d_cosim),
OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 (with
matplotlib for `make plots` alone), GNU make and the IHP SG13G2 PDK under
`PDK_ROOT`. It also needs
`signoff`, the sign-off command of the machine image, which runs the benches
at the corners of the specification table, checks DRC and LVS of the drawn
op-amp, and holds each figure to its limit. Only a run that ends SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has every failing item on
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cf_opamp, cf_rcnet, cf_c1bank, cf_c2bank, cf_order. cf_rcnet and cf_order are typed out by the scripts beside them (xschem/cf_rcnet.py, xschem/cf_order.py, with scripts/xschem_text.py), which are edited in their place |
| layout/ | Magic scripts, one a leaf: the op-amp's core and top (cf_opamp.tcl) with its bias and CMFB cell (cf_opamp_bias.tcl), cf_rcnet, cf_c1bank, cf_c2bank, cf_order, and the drawing helpers they share (draw.tcl) |
| spice/ | cf_filter and cruisefilter, the levels above the leaves |
| rtl/, syn/, flow/ | cf_seq, its synthesis to kit cells, and its stock-flow configuration |
| model/ | The real-number model of the filter and its testbenches |
| benches/ | ngspice decks of every row, the shared parts in benches/inc (the co-simulated macro in cruisefilter_cosim.inc), the command benches (model, logic, reset, flow), and cf_seq's wrapper for co-simulation in benches/logic |
| signoff/ | The configurations, the cells they share (cells.toml), the locked specification tables, the pending list |
| tests/ | Known-answer tests of the measurements and benches, the cf_seq test, planted faults |
| scripts/ | Netlisting, the noise split, the response fits of both orders, the kit rule check, the coupling table, the grounded network netlist, the crossing runs, `make sim` |
| doc/ | Datasheet, design review, design failures, recorded runs |
