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

## Results

The op-amp is drawn and extracted, and every filter and macro bench
simulates its extracted netlist (capacitance only, fingers merged as in the
schematic, `make extract`). cf_seq is routed by the kit's stock OpenROAD
flow, and the macro benches simulate its routed netlist. The network and
the trim banks are still schematic. The figures come from `signoff sim signoff/cruisefilter.toml BENCH
--corner CORNER` of each bench on this commit, the decks that `signoff run`
judges in CI. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives,
1.14 V, -20 C) and fast (ff, bcs passives, 1.26 V, 85 C), each after the trim
search at 27 C and 1.2 V. "View" says which view of the op-amp, or of the
model or the logic, made the figure.

| Row (bench) | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| Output noise, 1 kHz to 2 MHz (noise), uVrms | at most 120 (stretch 90) | 61.1 | 58.4 | 64.1 | extracted | met |
| Cutoff at -20, 27, 85 C (cutoff), MHz | 1.84 to 2.16 | 2.010, 1.997, 1.975 | 2.067, 2.053, 2.031 | 1.968, 1.954, 1.933 | extracted | met |
| Cutoff, 8 mismatch samples (cutoff), MHz | 1.84 to 2.16 | 1.990 to 1.997 | 2.060 to 2.067 | 1.927 to 1.934 | extracted | met |
| Trim code chosen | | 3 | 0 | 7 | extracted | |
| Fitted Q of the trimmed response (shape) | 0.693 to 0.721 (project row) | 0.706 | 0.709 | 0.705 | extracted | met |
| HD3, 200 kHz, 0.6 Vpp out (hd3), dBc | at most -60 (stretch -70) | -100.8 | -101.6 | -96.3 | extracted | met |
| HD3, worst of 8 mismatch samples (hd3), dBc | at most -60 | -100.1 | -101.4 | -94.6 | extracted | met |
| Differential phase margin (stability), deg | at least 50 | 63.9 | 68.7 | 57.2 | extracted | met |
| Common-mode phase margin, worse of the two CM loops (stability), deg | at least 50 | 63.7 | 63.2 | 63.3 | extracted | met |
| CM loop gain at 10 kHz (stability), dB | above 40 | 47.8 | 46.9 | 48.5 | extracted | met |
| DM loop gain at 200 kHz (stability), dB | | 44.4 | 44.4 | 44.2 | extracted | |
| Start-up from either rail (startup), us | at most 1 | 0.136 | 0.262 | 0.132 | extracted | met |
| Enable to ready (wake), us | at most 1.5 | 1.341 | 1.342 | 1.341 | extracted | met |
| Output error at ready (wake), % | at most 1 | 0.024 | 0.051 | 0.010 | extracted | met |
| Power-down current, clock running (idle), uA | at most 1 at fast | | | 0.577 | extracted, routed cf_seq | met |
| Input source current asleep (idle), uA | | | | 0.061 | extracted | |
| Active current with the reference (active), mA | at most 1.2 at tt | 0.816 | | | extracted | met |
| Passband gain after wake-up (function), dB | within 0.5 | -0.013 | 0.062 | -0.101 | extracted | met |
| Model cutoff against transistors (model), % | at most 3 | 0.31 | 0.23 | 0.56 | model and extracted | met |
| Sequencer failures around the model (logic) | 0 | 0 | | | RTL, synthesised, routed | met |
| Outputs unknown after reset (reset) | 0 | 0 | | | RTL, synthesised, routed | met |
| Routing violations (route) | 0 | 0 | | | routed | met |
| Worst slack, 5% derate (slack_slow, slack_fast), ns | at least 0 | | 0.33 (hold) | 0.14 (hold) | routed | met |

The drawn op-amp alone (`signoff/cf_opamp.toml`, Magic's netlist with every
finger apart) has zero DRC errors in the kit's deck, matches its schematic in
LVS, and gives pm_dm of 64.0, 69.0 and 57.1 degrees at tt, slow and fast. The
schematic op-amp gives 65.1, 70.0 and 58.2 degrees in the same bench, so the
layout costs about 1 degree. It covers 208 x 175.4 um (36,483 um2).
`make rules` finds every N+ area within 15.0 um of a substrate tie (LU.b
allows 20 um) and no wide-metal spacing fault.

The plan expected about 80 uVrms of noise, HD3 near -70 dBc, both margins near
55 degrees, ready at 1.35 us and 0.85 mA at tt. The network and the source
give 56.6 uVrms of the 61.1 at tt, and the op-amp 22.8 uVrms (noise split on
the extracted op-amp, `make noise-split`). The sequencer's setup slack is
22.99 ns at slow and 24.16 ns at fast, and its worst slack at both corners
is hold, on one-flop hops behind one gated clock. The routed cf_seq leaks
0.063 uA more asleep than the synthesised one, from the buffers that the
flow adds behind the clock gate.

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
it needs. It runs `signoff run` on `signoff/cf_opamp.toml` (the drawn op-amp
alone, with DRC, LVS and its margin on the extracted netlist) and on
`signoff/cruisefilter.toml` (every row of the specification).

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
| xschem/ | Leaf schematics: cf_opamp, cf_rcnet, cf_c1bank, cf_c2bank, cf_order |
| layout/ | Magic scripts of the op-amp: the core and top (cf_opamp.tcl), the bias and CMFB cell (cf_opamp_bias.tcl) |
| spice/ | cf_filter and cruisefilter, the levels above the leaves |
| rtl/, syn/, flow/ | cf_seq, its synthesis to kit cells, and its stock-flow configuration |
| model/ | The real-number model of the filter and its testbenches |
| benches/ | ngspice decks of every row, the shared parts in benches/inc, and the command benches (model, logic, reset, flow) |
| signoff/ | The configurations, the locked specification tables, the pending list |
| tests/ | Known-answer tests of the measurements and benches, the cf_seq test, planted faults |
| scripts/ | Netlisting, the noise split, the response fits of both orders, the kit rule check, the crossing runs, `make sim` |
| doc/ | Datasheet, design review, design failures, recorded runs |
