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

The op-amp is drawn and extracted, and every filter and macro bench
simulates its extracted netlist (capacitance only, fingers merged as in the
schematic, `make extract`). cf_seq is routed by the kit's stock OpenROAD
flow, and the macro benches simulate its routed netlist. The network, the
trim banks and the order capacitors are still schematic. The figures come
from `signoff run signoff/cruisefilter.toml` on this commit in a clean clone,
as CI runs it. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives,
1.14 V, -20 C) and fast (ff, bcs passives, 1.26 V, 85 C), each after the trim
search at 27 C and 1.2 V in the response under test. "View" says which view
of the op-amp, or of the model or the logic, made the figure.

The default response (bw and order low) holds every row of the
specification:

| Row (bench) | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| Output noise, 1 kHz to 2 MHz (noise), uVrms | at most 120 (stretch 90) | 61.3 | 58.6 | 64.2 | extracted | met |
| Cutoff at -20, 27, 85 C (cutoff), MHz | 1.84 to 2.16 | 2.009, 1.995, 1.972 | 2.062, 2.048, 2.026 | 1.968, 1.954, 1.932 | extracted | met |
| Cutoff, 8 mismatch samples (cutoff), MHz | 1.84 to 2.16 | 1.992 to 1.995 | | | extracted | met |
| Trim code chosen | | 3 | 0 | 7 | extracted | |
| Fitted Q of the trimmed response (shape) | 0.693 to 0.721 (project row) | 0.707 | 0.710 | 0.705 | extracted | met |
| HD3, 200 kHz, 0.6 Vpp out (hd3), dBc | at most -60 (stretch -70) | -102.3 | -108.0 | -96.3 | extracted | met |
| HD3, worst of 8 mismatch samples (hd3), dBc | at most -60 | -101.9 | | | extracted | met |
| Differential phase margin (stability), deg | at least 50 | 64.1 | 68.7 | 57.3 | extracted | met |
| Common-mode phase margin, worse of the two CM loops (stability), deg | at least 50 | 66.7 | 67.7 | 65.3 | extracted | met |
| Start-up from either rail (startup), us | at most 1 | 0.131 | 0.215 | 0.131 | extracted | met |
| Enable to ready (wake), us | at most 1.5 | 1.341 | 1.342 | 1.341 | extracted | met |
| Output error at ready (wake), % | at most 1 | 0.018 | 0.036 | 0.010 | extracted | met |
| Power-down current, clock running (idle), uA | at most 1 at fast | | | 0.749 | extracted, routed cf_seq | met |
| Input source current asleep (idle), uA | | | | 0.016 | extracted | |
| Active current with the reference (active), mA | at most 1.2 at tt | 0.816 | | | extracted | met |
| Gain at 400 kHz after wake-up (function), dB | within 0.5 | -0.014 | 0.064 | -0.106 | extracted | met |
| Model cutoff against transistors (model), % | at most 3 | 0.24 | 0.04 | 0.50 | model and extracted | met |
| Sequencer failures around the model (logic) | 0 | 0 | | | RTL, synthesised, routed | met |
| Outputs unknown after reset (reset) | 0 | 0 | | | RTL, synthesised, routed | met |
| Routing violations (route) | 0 | 0 | | | routed | met |
| Worst slack, 5% derate (slack_slow, slack_fast), ns | at least 0 | | 0.31 (hold) | 0.13 (hold) | routed | met |

The three other responses have rows of the project's own, with the same
benches run in that response. Every row is met. Each cell gives tt / slow /
fast, all on the extracted op-amp. The wake rows run on the macro at fast
alone, where the trimmed filter settles last, and the settle bench judges
cf_filter at tt and slow with en and cmrst driven at the counted times. The
default response's column repeats the table above for comparison.

| Row (bench), tt / slow / fast | Limit | 2 MHz, 2nd order | 2 MHz, 3rd order | 1 MHz, 2nd order | 1 MHz, 3rd order |
|---|---|---|---|---|---|
| Output noise, 1 kHz to the cutoff (noise), uVrms | at most 120 | 61.3 / 58.6 / 64.2 | 96.9 / 93.4 / 102.9 | 59.8 / 57.5 / 62.2 | 93.7 / 91.1 / 98.6 |
| Cutoff at -20, 27, 85 C (cutoff), MHz | nominal within 8% | 2.009, 1.995, 1.972 / 2.062, 2.048, 2.026 / 1.968, 1.954, 1.932 | 2.034, 2.019, 1.996 / 1.934, 1.920, 1.897 / 1.980, 1.966, 1.943 | 1.004, 0.997, 0.985 / 1.032, 1.024, 1.013 / 0.983, 0.976, 0.964 | 1.024, 1.017, 1.006 / 0.975, 0.968, 0.957 / 0.999, 0.991, 0.980 |
| Fitted Q (shape) | 0.693 to 0.721 | 0.707 / 0.710 / 0.705 |  | 0.707 / 0.713 / 0.702 |  |
| Largest departure from the ideal, 0.1 fc to fc (shape3), dB | at most 0.5 |  | 0.16 / 0.15 / 0.12 |  | 0.06 / 0.07 / 0.01 |
| Attenuation at 10 fc (shape3), dB | at least 57 |  | 60.0 / 60.3 / 59.1 |  | 60.0 / 60.2 / 59.5 |
| HD3, fc/10, 0.6 Vpp out (hd3), dBc | at most -60 | -102.3 / -108.0 / -96.3 | -99.6 / -87.8 / -95.5 | -103.8 / -104.6 / -99.9 | -102.1 / -94.2 / -98.3 |
| Differential phase margin (stability), deg | at least 50 | 64.1 / 68.7 / 57.3 | 79.9 / 84.1 / 72.2 | 59.2 / 63.9 / 52.0 | 73.7 / 78.6 / 65.3 |
| Common-mode phase margin (stability), deg | at least 50 | 66.7 / 67.7 / 65.3 | 64.7 / 65.7 / 63.2 | 65.3 / 66.5 / 64.1 | 63.0 / 64.3 / 61.7 |
| Enable to ready on the macro (wake), us | 1.5 (2 MHz), 2.5 (1 MHz) | 1.341 / 1.342 / 1.341 | - / - / 1.391 | - / - / 1.591 | - / - / 2.241 |
| Output error at ready on the macro (wake), % | at most 1 | 0.018 / 0.036 / 0.010 | - / - / 0.146 | - / - / 0.204 | - / - / 0.207 |
| Error of cf_filter at the counted ready (settle), % | at most 1 |  | 0.196 / 0.120 / - | 0.269 / 0.191 / - | 0.027 / 0.111 / - |
| Model cutoff against transistors (model), % | at most 3 | 0.24 / 0.04 / 0.50 | 0.51 / 1.00 / 0.16 | 0.09 / 0.17 / 0.04 | 0.50 / 0.61 / 0.40 |

The drawn op-amp alone (`signoff/cf_opamp.toml`, Magic's netlist with every
finger apart) has zero DRC errors in the kit's deck, matches its schematic in
LVS, and ends SIGNOFF PASS with its margin on the extracted netlist. It
covers 208 x 175.4 um (36,483 um2). `make rules` finds every N+ area within
15.0 um of a substrate tie (LU.b allows 20 um) and no wide-metal spacing
fault.

The default response keeps its figures from before the modes: noise and
the cutoff at 27 C within 0.3% at every corner, pm_dm within 0.2 degree, and
HD3 at -96.3 dBc or lower. pm_cm rose by 2 to 4.5 degrees. The power-down current rose from
0.577 to 0.749 uA at fast, from the leakage of the 31 cells that cf_seq gained
for the modes. In third order the noise is 96.9 uVrms at tt and 102.9 at fast
(about 103 and 108 by hand), with R3 the main term, so those responses do not
reach the 90 uVrms stretch. The 1 MHz second-order response has the thinnest
differential margin, 52.0 degrees at fast, because its doubled R3 gives the
feedback less phase lead at the crossover. The noise split by device in each
response is in the datasheet (`make noise-split`).

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Design failures met
on the way are in [doc/design_failures.rst](doc/design_failures.rst), the
review of the plan with the test that covers each case in
[doc/design_review.rst](doc/design_review.rst), and runs kept outside CI in
[doc/records.rst](doc/records.rst).

## Use

```
make          # netlists of the xschem leaves, cf_seq synthesised and routed, the op-amp layout
make sim      # the whole macro at the typical corner, side by side, logs in build/sim/
make check    # unit tests, the cf_seq logic tests, the rule check of the layout, and signoff run on every configuration
```

`make check` is the test command, and `.ci/run` calls it after installing what
it needs. It builds everything, then runs `signoff run` on
`signoff/cf_opamp.toml` (the drawn op-amp alone, with DRC, LVS and its margin
on the extracted netlist) and on `signoff/cruisefilter.toml` (every row of
the specification and the rows of the modes), while the unit tests and the
rule check run beside it. `.ci/run` on a clean clone of the modes' code took
43 min 25 s on 8 cores, with niced record runs sharing the machine. The long
pole is the macro transients: the function bench at three corners and the
wake bench at three corners and in each new response at fast.

`make sim` runs the function, wake and active benches at tt in the default
response and the function and wake benches in the 1 MHz third-order
response, five runs side by side. It prints a line as each run starts and
its figures as it ends, and keeps the tools' output in build/sim/.
On this machine (8 cores) `make sim` took 35 minutes, with the plot runs
sharing the machine for its first 17 minutes. The function run in the 1 MHz
third-order response is the long pole (35 minutes, gain -0.004 dB), since it
reads a whole period of its 200 kHz tone after a 2.24 us wake-up. In the
default response the function run took 21 minutes (gain -0.014 dB), the
wake run 14 (1.341 us, 0.018%) and the active run 8 (0.816 mA). The 1 MHz
third-order wake run gave 2.241 us and 0.099%, but was judged against the
1.5 us rows as well, which it misses by design, so that run has since moved
to its own bench (wake_bw) and make sim was not rerun after the change.

Each configuration also plants its faults in a copy of the project and
checks that a row catches each one:

| Fault (tests/faults/) | Slip | Caught by |
|---|---|---|
| miller_zero_shorted.patch | Miller capacitors wired past their nulling resistors, schematic and layout | pm_dm |
| r3_copied_from_r2.patch | R3's strings drawn with R2's length, twice their value, which moves the model's R3 and cutoff | cutoff |
| order_pin_on_bw.patch | cf_order's order pin wired to bw in cf_filter, so the order capacitors follow the bandwidth pin | stopband_order |
| miller_riser_too_long.patch | The Metal2 riser of each Miller capacitor drawn on past its nulling resistor, which shorts the resistor in the layout alone | LVS of cf_opamp |
| ready_at_release.patch | ready taken from the release count of cf_seq, 40 cycles early | logic |

| Target | What it does |
|---|---|
| `make layout` | Draws cf_opamp in Magic and writes build/layout/cf_opamp.gds |
| `make layout-plot` | Redraws doc/cf_opamp_layout.png from the GDS |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the op-amp GDS |
| `make sleep-branches` | cf_opamp asleep at the fast corner, branch by branch from vdd (schematic op-amp) |
| `make flow` | Places and routes cf_seq with the stock OpenROAD flow, and writes its routed netlist in SPICE |
| `make noise-split` | Output noise at tt in each response, device by device (extracted op-amp) |
| `make plots` | The datasheet's response, modes, wake-up and noise density plots, from runs at tt |
| `make model-sweep` | The model's cutoff at every trim code over supply and temperature at each process corner, in every response |
| `make hd3-swing` | HD3 against output swing from 0.6 to 1.6 Vpp at slow, in every response |
| `make wake-modes` | The macro's wake-up in each new response at tt and slow |
| `make crossings` | The shortest bench of each block at the crossings of the corners |
| `make mode-change` | A second wake-up after a short sleep at slow, and the sleep current after a wake-up at fast |

The results of `make crossings`, `make mode-change`, `make model-sweep`,
`make hd3-swing` and `make wake-modes` are kept in
[doc/records.rst](doc/records.rst).

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python
module (`PYTHON_EXE`, /opt/eda/bin/python3 by default), Yosys, Icarus Verilog,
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
| layout/ | Magic scripts of the op-amp: the core and top (cf_opamp.tcl), the bias and CMFB cell (cf_opamp_bias.tcl) |
| spice/ | cf_filter and cruisefilter, the levels above the leaves |
| rtl/, syn/, flow/ | cf_seq, its synthesis to kit cells, and its stock-flow configuration |
| model/ | The real-number model of the filter and its testbenches |
| benches/ | ngspice decks of every row, the shared parts in benches/inc, and the command benches (model, logic, reset, flow) |
| signoff/ | The configurations, the locked specification tables, the pending list |
| tests/ | Known-answer tests of the measurements and benches, the cf_seq test, planted faults |
| scripts/ | Netlisting, the noise split, the response fits of both orders, the kit rule check, the crossing runs, `make sim` |
| doc/ | Datasheet, design review, design failures, recorded runs |
