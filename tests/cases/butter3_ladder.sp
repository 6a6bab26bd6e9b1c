Third-order Butterworth LC ladder, 1 MHz cutoff between 1 kohm ends, written as the shape bench writes
v1 in 0 dc 0 ac 1
rs in a 1k
c1 a 0 159.15494p
l2 a b 318.30989u
c3 b 0 159.15494p
rl b 0 1k
.control
set num_threads=1
set wr_singlescale
ac dec 100 10k 100meg
let response = v(b)
wrdata shape_response response
.endc
.end
