* zarcol_pfbuf_t3_1 delay, enable time, maximum rate and supply ripple on 50 fF

* A toggles every tbit from tstart; ENB is high from tdisable to tenable
.param tbit=20n tstart=1n tdisable=1 tenable=2

* supply the bias cell on its own, so that VDD carries one buffer alone
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Xbias vbias vpbias vdd_bias 0 zarcol_pfbias

* drive A and ENB with 40 ps edges
Va a 0 pulse({vdd} 0 {tstart} 40p 40p {tbit-40p} {2*tbit})
Venb enb 0 pwl(0 0 {tdisable} 0 {tdisable+40p} {vdd} {tenable} {vdd} {tenable+40p} 0)

* load Z with 50 fF to VSS
Xdut a enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz z 0 50f

* hold Z at VDD while the buffer is disabled, as the keeper will, and let go 0.5 ns before ENB falls
Vhold hold 0 pwl(0 0 {tdisable+1n} 0 {tdisable+1.04n} 1 {tenable-0.54n} 1 {tenable-0.5n} 0)
Bhold vdd z i=v(hold)*(v(vdd)-v(z))*1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Corners and stop times are placed so that no run of 20 ps steps ends exactly on one, because
* ngspice 45 can fall one rounding error short of such a point and then stops with "timestep too
* small". Edges therefore last 40 ps, not 50 ps.

* run Z low for 20 ns and high for 20 ns, long enough to settle at the slow corner
tran 20p 40.98n 0 20p
wrdata pfbuf_tran_wave.dat v(a) v(z) i(vdd)

* read the levels at the end of each bit
meas tran low_level find v(z) at=20.95n
meas tran high_level find v(z) at=40.95n
let supply = v(vdd)[0]
let swing = high_level - low_level
let half = supply / 2
let mid = supply - swing / 2
let level10 = low_level + 0.1 * swing
let level90 = low_level + 0.9 * swing
let target = 0.9 * swing
set half = $&half
set mid = $&mid
set target = $&target

* measure delay from A at 50% of VDD to Z at mid-swing, and the 10-90% edges
meas tran tpd_fall trig v(a) val=$half fall=1 targ v(z) val=$mid fall=1
meas tran tpd_rise trig v(a) val=$half rise=1 targ v(z) val=$mid rise=1
meas tran fall_time trig v(z) val=$&level90 fall=1 targ v(z) val=$&level10 fall=1
meas tran rise_time trig v(z) val=$&level10 rise=1 targ v(z) val=$&level90 rise=1

* measure the VDD current over both edges
meas tran idd_max max i(vdd) from=0.5n to=40.95n
meas tran idd_min min i(vdd) from=0.5n to=40.95n

let swing_mv = swing * 1000
let tpd = (tpd_fall + tpd_rise) / 2 * 1e12
let tpd_fall_ps = tpd_fall * 1e12
let tpd_rise_ps = tpd_rise * 1e12
let fall_ps = fall_time * 1e12
let rise_ps = rise_time * 1e12
let ripple = (idd_max - idd_min) * 1e6
echo "swing_mv = $&swing_mv"
echo "tpd_ps = $&tpd"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "idd_ripple_ua = $&ripple"

* Enable time: Z is driven to VDD, the buffer is disabled at 1 ns, A falls at 2 ns, and ENB falls
* after 22 ns disabled. Z is held at VDD from 2 ns to 22.5 ns, because the disable edge alone
* leaves it about 30 mV above VDD.
alterparam tbit = 1
alterparam tstart = 2n
alterparam tdisable = 1n
alterparam tenable = 23n
reset
tran 20p 30.98n 0 20p
meas tran idle_level find v(z) at=22.95n
meas tran enable_time trig v(enb) val=$half fall=1 targ v(z) val=$mid fall=1
let idle_drop = (v(vdd)[0] - idle_level) * 1000
let ten = enable_time * 1e12
echo "idle_drop_mv = $&idle_drop"
echo "ten_ps = $&ten"

* The maximum rate is the highest rate of a 0101 pattern on A at which the steady peak-to-peak of
* Z, over the last 4 of 12 bits, still reaches 90% of the settled swing of the first run. The
* search checks 100 and 10000 Mb/s and then halves the bracket 8 times on a log scale, to 1.8%.
* It prints 0 when 100 Mb/s already falls short.
alterparam tstart = 1n
alterparam tdisable = 1
alterparam tenable = 2
set low = 100
set high = 10000
set found = 0
set index = 0
repeat 10
  if $index = 0
    let rate = $low
  else
    if $index = 1
      let rate = $high
    else
      let rate = sqrt($low * $high)
    end
  end
  let bit = 1e-6 / rate
  let window = 1n + 8 * bit
  let stop = 1n + 12 * bit
  let run_stop = stop + 10p
  set rate = $&rate
  set window = $&window
  set stop = $&stop
  alterparam tbit = $&bit
  reset
  tran 20p $&run_stop 0 20p
  meas tran z_max max v(z) from=$window to=$stop
  meas tran z_min min v(z) from=$window to=$stop
  let reach = z_max - z_min
  if $index = 0
    if reach < $target
      break
    end
    set found = $rate
  else
    if reach >= $target
      set found = $rate
      if $index = 1
        break
      end
      set low = $rate
    else
      set high = $rate
    end
  end
  let next = $index + 1
  set index = $&next
end
echo "max_rate_mbps = $found"
.endc

.end
