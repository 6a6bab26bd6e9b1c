# cruisefilter

cruisefilter is a hard macro for the channel filter of a low-power radio
receiver, on IHP SG13G2 at 1.2 V. It is a fully differential second-order
Butterworth active-RC low-pass filter with a 2 MHz cutoff and 0 dB passband
gain, built as one Rauch (multiple-feedback) biquad of rppd resistors and
cap_cmim capacitors around one fully differential two-stage Miller op-amp.
A 3-bit capacitor trim takes out the process spread, and a small sequencer
wakes the filter from power-down in 1.35 us. Its main figure is integrated
output noise over the channel, which the op-amp keeps low with a wide PMOS
input pair and long NMOS loads.

```
            +-------------------------- cf_filter -----------------------------+
 inp --1k-->| cf_rcnet (R1 R2 R3, fixed C1 C2, input-CM sense) --> cmref        |
 inn --1k-->|   | A+/A-            | S+/S-                                      |--> outp --- 2 pF
            | cf_c1bank          cf_opamp (OTA + CMFB + bias tree) -------------|--> outn --- 2 pF
            | cf_c2bank x2         ^ iref   ^ enable  ^ cmrst                    |
            +----------------------|--------|---------|------------------------+
 iref (10 uA in) ------------------+        |         |
 en, clk, trim[2:0] --> cf_seq (SystemVerilog, kit cells) --> ready
```

## Results

All figures are from the schematic (no layout is drawn yet), from
`signoff run signoff/cruisefilter.toml` on this commit, bench by bench. The
corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.14 V, -20 C) and fast
(ff, bcs passives, 1.26 V, 85 C), each after the trim search at 27 C and 1.2 V.

| Row (bench) | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Output noise, 1 kHz to 2 MHz (noise) | at most 120 uVrms (stretch 90) | 62.7 | 59.9 | 65.8 | met |
| Cutoff at -20, 27, 85 C (cutoff) | 1.84 to 2.16 MHz | 2.019, 2.005, 1.983 | 2.077, 2.062, 2.039 | 1.977, 1.963, 1.941 | met |
| Cutoff, 8 mismatch samples at tt (cutoff) | 1.84 to 2.16 MHz | 1.998 to 2.005 | | | met |
| Trim code chosen | | 3 | 0 | 7 | |
| HD3, 200 kHz, 0.6 Vpp out (hd3) | at most -60 dBc (stretch -70) | -100.0 | -100.8 | -95.6 | met |
| HD3, 8 mismatch samples at tt (hd3) | at most -60 dBc | -99.7 worst | | | met |
| Differential phase margin (stability) | at least 50 deg | 62.0 | 68.6 | 54.4 | met |
| Common-mode phase margin, worse of the two CM loops (stability) | at least 50 deg | 65.9 | 65.0 | 65.9 | met |
| CM loop gain at 10 kHz (stability) | above 40 dB | 47.7 | 46.8 | 48.4 | met |
| DM loop gain at 200 kHz (stability) | | 44.2 | 44.2 | 44.0 | |
| Start-up from either rail (startup) | at most 1 us | 0.110 | 0.255 | 0.139 | met |
| Enable to ready (wake) | at most 1.5 us | 1.341 | 1.342 | 1.341 | met |
| Output error at ready (wake) | at most 1% | 0.021 | 0.046 | 0.021 | met |
| Power-down current, clock running (idle) | at most 1 uA at fast | | | 0.515 | met |
| Active current with the reference (active) | at most 1.2 mA at tt | 0.838 | | | met |
| Passband gain after wake-up (function) | within 0.5 dB | -0.005 | 0.069 | -0.093 | met |
| Model cutoff against transistors (model) | at most 3% | | | | not built |
| Sequencer bench, reset test, route, slack (logic, reset, route, slack_slow, slack_fast) | | | | | not built |

The plan expected about 80 uVrms of noise, HD3 near -70 dBc, both margins near
55 degrees, ready at 1.35 us and 0.85 mA at tt. The network and the source give
58 uVrms of the 62.7 at tt, and the op-amp 24 uVrms.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Design failures met
on the way are in [doc/design_failures.rst](doc/design_failures.rst), and the
review of the plan with the test that covers each case in
[doc/design_review.rst](doc/design_review.rst).

## Use

```
make          # netlists of the xschem leaves, cf_seq synthesised to kit cells, the op-amp layout
make sim      # the whole macro at the typical corner (function, wake, active)
make check    # unit tests, the cf_seq logic test, the rule check of the layout, and signoff run on every configuration
```

`make check` is the test command, and `.ci/run` calls it after installing what
it needs. It runs `signoff run` on `signoff/cf_opamp.toml` (the drawn op-amp
alone, with DRC, LVS and its margin on the extracted netlist) and on
`signoff/cruisefilter.toml` (every row of the specification).

| Target | What it does |
|---|---|
| `make layout` | Draws cf_opamp in Magic and writes build/layout/cf_opamp.gds |
| `make layout-plot` | Redraws doc/cf_opamp_layout.png from the GDS |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the op-amp GDS |
| `make sleep-branches` | cf_opamp asleep at the fast corner, branch by branch from vdd (schematic op-amp) |
| `make noise-split` | Output noise at tt, device by device (schematic op-amp) |
| `make plots` | The datasheet's response and wake-up plots, from runs at tt |
| `make crossings` | The shortest bench of each block at the crossings of the corners |
| `make mode-change` | A second wake-up after a short sleep at slow, and the sleep current after a wake-up at fast |

The results of `make crossings` and `make mode-change` are kept in
[doc/records.rst](doc/records.rst).

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python
module (`PYTHON_EXE`, /opt/eda/bin/python3 by default), Yosys, Icarus Verilog,
Python 3, GNU make and the IHP SG13G2 PDK under `PDK_ROOT`. It also needs
`signoff`, the sign-off command of the machine image, which runs the benches
at the corners of the specification table, checks DRC and LVS of the drawn
op-amp, and holds each figure to its limit. Only a run that ends SIGNOFF PASS
is signed off. A run that ends SIGNOFF OPEN has every failing item on
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cf_opamp, cf_rcnet, cf_c1bank, cf_c2bank |
| layout/ | Magic scripts of the op-amp: the core and top (cf_opamp.tcl), the bias and CMFB cell (cf_opamp_bias.tcl) |
| spice/ | cf_filter and cruisefilter, the levels above the leaves |
| rtl/, syn/ | cf_seq and its synthesis to kit cells |
| benches/ | ngspice decks of every row, and the shared parts in benches/inc |
| signoff/ | The configurations, the locked specification tables, the pending list |
| tests/ | Known-answer tests of the measurements, the cf_seq test, planted faults |
| scripts/ | Netlisting, the noise split, the response fit, the kit rule check, the crossing runs |
| doc/ | Datasheet, design review, design failures, recorded runs |
