* Macro under test with cf_seq co-simulated, its clock and enable
* The drive is that of macro.inc. Needs .param ten, and starts from zero (uic).
.options rshunt=1e12
.include spice/cf_filter.spice
.include benches/inc/cruisefilter_cosim.inc
.include benches/inc/drive.inc
xdut vdd 0 inp inn outp outn iref en clk t0 t1 t2 bw order ready cruisefilter_cosim
vclk clkdrv 0 pulse(0 {vdd} 3n 1n 1n 11.5n 25n)
rclk clkdrv clk 200
ven endrv 0 pulse(0 {vdd} {ten} 1n 1n 1 2)
ren endrv en 200
cready ready 0 10f
