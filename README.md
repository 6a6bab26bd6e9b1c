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

RESULTS_TABLE

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Design failures met
on the way are in [doc/design_failures.rst](doc/design_failures.rst), and the
review of the plan with the test that covers each case in
[doc/design_review.rst](doc/design_review.rst).

## Use

```
make          # netlists of the xschem leaves, and cf_seq synthesised to kit cells
make sim      # the whole macro at the typical corner (function, wake, active)
make check    # unit tests, the cf_seq logic test, and signoff run on every configuration
```

`make check` is the test command, and `.ci/run` calls it after installing what
it needs. `make sleep-branches` runs cf_opamp asleep at the fast corner and
lists each branch from vdd. `make noise-split` runs the noise bench at the
typical corner and prints the output noise device by device.

## Tools

The project needs ngspice, xschem, Yosys, Icarus Verilog, Python 3, GNU make
and the IHP SG13G2 PDK under `PDK_ROOT`. It also needs `signoff`, the sign-off
command of the machine image, which runs the benches at the corners of the
specification table and holds each figure to its limit. Only a run that ends
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item
on `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cf_opamp, cf_rcnet, cf_c1bank, cf_c2bank |
| spice/ | cf_filter and cruisefilter, the levels above the leaves |
| rtl/, syn/ | cf_seq and its synthesis to kit cells |
| benches/ | ngspice decks of every row, and the shared parts in benches/inc |
| signoff/ | The configuration, the locked specification table, the pending list |
| tests/ | Known-answer tests of the measurements, the cf_seq test, planted faults |
| scripts/ | Netlisting, the op-amp schematic's device table, the noise split |
| doc/ | Datasheet, design review, design failures |
