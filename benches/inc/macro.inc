* Macro under test with its clock and enable
* Needs .param ten, the time at which en rises. Transients that wake the
* macro start from zero (uic), so the supply steps up at t = 0 with en low, as
* the part must see at power-up. The operating point of the sleeping macro
* failed at slow.
* 1 Tohm from every node to ground lets the sleeping macro's operating point
* converge at slow, where gmin and source stepping failed at some trim codes
* of the search. It adds about 1 nA to the idle figure at fast.
.options rshunt=1e12
.include spice/cf_filter.spice
.include spice/cruisefilter.spice
.include benches/inc/drive.inc
xdut vdd 0 inp inn outp outn iref en clk t0 t1 t2 bw order ready cruisefilter
.include benches/inc/macro_pins.inc
