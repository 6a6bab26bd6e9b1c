* Clock, enable and ready load of the macro under test
* Needs .param ten, the time at which en rises.
vclk clkdrv 0 pulse(0 {vdd} 3n 1n 1n 11.5n 25n)
rclk clkdrv clk 200
ven endrv 0 pulse(0 {vdd} {ten} 1n 1n 1 2)
ren endrv en 200
cready ready 0 10f
