* HD3 of v(outp,outn) over the saved window, which must hold whole periods
* of hd3_freq. Run the transient with its start at the window first.
.control
linearize v(outp) v(outn)
let hd3_n = length(time)
let hd3_last = hd3_n - 2
let hd3_t = time[0,$&hd3_last]
let hd3_x = v(outp)[0,$&hd3_last] - v(outn)[0,$&hd3_last]
let hd3_w = 2*pi*$hd3_freq
let hd3_c1 = mean(hd3_x*cos(hd3_w*hd3_t))
let hd3_s1 = mean(hd3_x*sin(hd3_w*hd3_t))
let hd3_c3 = mean(hd3_x*cos(3*hd3_w*hd3_t))
let hd3_s3 = mean(hd3_x*sin(3*hd3_w*hd3_t))
let hd3_a1 = 2*sqrt(hd3_c1^2 + hd3_s1^2)
let hd3_a3 = 2*sqrt(hd3_c3^2 + hd3_s3^2)
let hd3_dbc = db(hd3_a3/hd3_a1)
let hd3_vpp = 2*hd3_a1
.endc
