* Two zarcol_pfbuf_t3_1 on one bus node, A and B opposite

* supply the cells
Vdd vdd 0 {vdd}
Xbias vbias vpbias vdd 0 zarcol_pfbias

* B1 drives in phases 1 and 2, B2 in phases 3 and 4. Each phase lasts 30 ns, because the low level
* settles with a time constant of about 3 ns at the slow corner in the worst mismatch sample.
Venb1 enb1 0 pwl(0 0 60n 0 60.04n {vdd})
Venb2 enb2 0 pwl(0 {vdd} 60n {vdd} 60.04n 0)

* keep A and B opposite, with Z high, low, high, low
Va a 0 pwl(0 {vdd} 30n {vdd} 30.04n 0 90n 0 90.04n {vdd})
Vb b 0 pwl(0 0 30n 0 30.04n {vdd} 90n {vdd} 90.04n 0)

* place both buffers on the bus
Xb1 a enb1 z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb2 b enb2 z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz z 0 50f

.control
set num_threads=1

* Read only settled levels, so a 100 ps maximum step serves. It gave the same levels as a 20 ps
* step over 30 samples at the slow and fast corners, in a third of the time. Edges last 40 ps,
* because earlier versions of this deck with 50 ps edges stopped with "timestep too small" in
* ngspice 45 at some source corners and stop times.
tran 100p 120n 0 100p

* read every level at the end of its phase and 2 ns before
meas tran b1_high_end find v(z) at=29.95n
meas tran b1_low_end find v(z) at=59.95n
meas tran b2_high_end find v(z) at=89.95n
meas tran b2_low_end find v(z) at=119.95n
meas tran b1_high_early find v(z) at=27.95n
meas tran b1_low_early find v(z) at=57.95n
meas tran b2_high_early find v(z) at=87.95n
meas tran b2_low_early find v(z) at=117.95n

* print each case as a drop below VDD
let supply = v(vdd)[0]
let b1_high = (supply - b1_high_end) * 1000
let b1_low = (supply - b1_low_end) * 1000
let b2_high = (supply - b2_high_end) * 1000
let b2_low = (supply - b2_low_end) * 1000
echo "b1_high_drop_mv = $&b1_high"
echo "b1_low_drop_mv = $&b1_low"
echo "b2_high_drop_mv = $&b2_high"
echo "b2_low_drop_mv = $&b2_low"

* print the largest change over the last 2 ns of any phase
let settle = abs(b1_high_end - b1_high_early) * 1000
let change = abs(b1_low_end - b1_low_early) * 1000
if change > settle
  let settle = change
end
let change = abs(b2_high_end - b2_high_early) * 1000
if change > settle
  let settle = change
end
let change = abs(b2_low_end - b2_low_early) * 1000
if change > settle
  let settle = change
end
echo "settle_mv = $&settle"

* print the worst high level, and both edges of the low levels
let high_drop = b1_high
if b2_high > b1_high
  let high_drop = b2_high
end
let low_least = b1_low
let low_most = b2_low
if b2_low < b1_low
  let low_least = b2_low
  let low_most = b1_low
end
echo "high_drop_mv = $&high_drop"
echo "low_drop_mv = $&low_least"
echo "low_drop_mv = $&low_most"
.endc

.end
