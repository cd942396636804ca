* after a search: the operating point at the code on the pins around $tcode (a time in the run
* before, while done is high), with rst_n high and the logic's pins held, written to $settled
.control
setplot tran1
let vhalf = 0.5 * vecmax(v(vdd))
let window = (time gt $tcode - 50n) * (time lt $tcode + 50n)
let k0 = mean(v(b0) * window) / mean(window) gt vhalf
let k1 = mean(v(b1) * window) / mean(window) gt vhalf
let k2 = mean(v(b2) * window) / mean(window) gt vhalf
let k3 = mean(v(b3) * window) / mean(window) gt vhalf
let k4 = mean(v(b4) * window) / mean(window) gt vhalf
let k5 = mean(v(b5) * window) / mean(window) gt vhalf
alter vhold dc = 1
alter vf0 dc = $&k0
alter vf1 dc = $&k1
alter vf2 dc = $&k2
alter vf3 dc = $&k3
alter vf4 dc = $&k4
alter vf5 dc = $&k5
op
write $settled v(out) v(ref) v(in) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
