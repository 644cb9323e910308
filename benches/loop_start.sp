* Replica loop start-up from a supply ramp

.param tramp=1u vstart={vdd}

* ramp the supply from vstart, which starts at the full supply for the operating point
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})

* one enabled buffer with A low on 50 fF
Venb enb 0 0
Va a 0 0
Xbias vbias vpbias vdd 0 zarcol_pfbias
Xbuf a enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz z 0 50f

.control
set num_threads=1

* find the operating point at the full supply
op
let vpbias_op = v(vpbias)
let z_op = v(z)
set vpbias_op = $&vpbias_op
set z_op = $&z_op

* A run counts as settled from the last time VPBIAS or Z is more than 5 mV from its value at the
* end of the run, 4 us after the ramp. The flag is held above 1 up to the end of the ramp, so the
* measure always finds a crossing, and a loop that is settled at the ramp's end reads one step. A
* run that ends more than 5 mV from the operating point has not started, and reads the whole 4 us.
* ngspice has no elementwise maximum, so (a + b + |a - b|) / 2 stands in for it.

* ramp over 1 us
alterparam vstart = 0
reset
tran 1n 5u 0 1n
let vpbias_end = v(vpbias)[length(time) - 1]
let z_end = v(z)[length(time) - 1]
let vpbias_excess = abs(v(vpbias) - vpbias_end) / 5e-3
let z_excess = abs(v(z) - z_end) / 5e-3
let excess = (vpbias_excess + z_excess + abs(vpbias_excess - z_excess)) / 2
let flag = excess + 2 * (time le 1u)
meas tran settled_1us when flag=1 cross=last
let start = (settled_1us - 1u) * 1e9
if abs(vpbias_end - $vpbias_op) > 5e-3 or abs(z_end - $z_op) > 5e-3
  echo "the 1us ramp ends away from the operating point"
  let start = 4000
end
if start < 1
  let start = 1
end
echo "start_1us_ns = $&start"

* ramp over 100 us
alterparam tramp = 100u
reset
tran 1n 104u 0 1n
let vpbias_end = v(vpbias)[length(time) - 1]
let z_end = v(z)[length(time) - 1]
let vpbias_excess = abs(v(vpbias) - vpbias_end) / 5e-3
let z_excess = abs(v(z) - z_end) / 5e-3
let excess = (vpbias_excess + z_excess + abs(vpbias_excess - z_excess)) / 2
let flag = excess + 2 * (time le 100u)
meas tran settled_100us when flag=1 cross=last
let start = (settled_100us - 100u) * 1e9
if abs(vpbias_end - $vpbias_op) > 5e-3 or abs(z_end - $z_op) > 5e-3
  echo "the 100us ramp ends away from the operating point"
  let start = 4000
end
if start < 1
  let start = 1
end
echo "start_100us_ns = $&start"
.endc

.end
