* Macro under test with cf_seq co-simulated, its clock and enable
* The drive and rshunt are those of macro.inc. Needs .param ten, and starts
* from zero (uic).
.options rshunt=1e12
.include spice/cf_filter.spice
.include benches/inc/cruisefilter_cosim.inc
.include benches/inc/drive.inc
xdut vdd 0 inp inn outp outn iref en clk t0 t1 t2 bw order ready cruisefilter_cosim
.include benches/inc/macro_pins.inc
