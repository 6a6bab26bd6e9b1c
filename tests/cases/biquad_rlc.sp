RLC low-pass with f0 of 1.5915 MHz and Q of 0.8, written as the shape bench writes
v1 in 0 dc 0 ac 1
r1 in mid 125
l1 mid out 10u
c1 out 0 1n
.control
set wr_singlescale
ac dec 50 10k 10meg
let response = v(out)
wrdata shape_response response
.endc
.end
