* zarcol_pfrx_1 input trip point and supply current

* supply the bias cell and the receiver apart
Vdd vdd 0 {vdd}
Vrx vdd vdd_rx 0
Xbias vbias vpbias vdd 0 zarcol_pfbias

* set the bus low level with one enabled buffer, A low
Venb enb 0 0
Valow a_low 0 0
Xlow a_low enb z_low vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Clow z_low 0 50f

* place the receiver
Va a 0 {vdd}
Xrx a y vbias vpbias vdd_rx 0 zarcol_pfrx_1
Cy y 0 10f

.control
set num_threads=1

* read the supply current with A high, and the ends of the sweep
op
let idd_high = i(vrx) * 1e6
echo "idd_high_ua = $&idd_high"
let low = v(z_low)
let top = v(vdd)
let start = top - 0.5
if low < start
  let start = low
end
set sweep_start = "$&start"
set sweep_stop = "$&top"

* read the supply current with A at the bus low level
alter va dc = $&low
op
let idd_low = i(vrx) * 1e6
echo "idd_low_ua = $&idd_low"

* sweep A from below the bus low level to VDD in 0.5 mV steps
dc va $sweep_start $sweep_stop 0.5m

* A meas that finds no crossing leaves no vector behind, so the crossings are counted from the
* samples instead, and trip_drop_mv is printed only for a single rising one.
let points = 0
let crossings = 0
let rising = 0
let single = 0
let half = v(vdd)[0] / 2
let above = v(y) gt half
let points = length(above)
if points > 1
  let change = above[1,points-1] - above[0,points-2]
  let crossings = mean(abs(change)) * length(change)
  let rising = mean(change gt 0) * length(change)
  if crossings > 0.5
    if crossings < 1.5
      if rising > 0.5
        let single = 1
      end
    end
  end
end

* interpolate A between the last sample below VDD/2 and the first above
if single > 0.5
  let first = floor(points - mean(above) * points + 0.5)
  let y_below = v(y)[first - 1]
  let y_above = v(y)[first]
  let a_below = v(a)[first - 1]
  let a_above = v(a)[first]
  let trip = a_below + (half - y_below) * (a_above - a_below) / (y_above - y_below)
  let trip_drop = (v(vdd)[0] - trip) * 1000
  echo "trip_drop_mv = $&trip_drop"
end

* say why no trip point was printed
if points < 2
  echo "pfrx_dc: the sweep of A gave no samples"
end
if points > 1
  if crossings > 1.5
    echo "pfrx_dc: Y crosses VDD/2 $&crossings times over the sweep, $&rising of them rising"
  end
  if crossings > 0.5
    if rising < 0.5
      echo "pfrx_dc: Y falls through VDD/2 as A rises, so the receiver inverts"
    end
  end
  if crossings < 0.5
    if above[0] > 0.5
      echo "pfrx_dc: Y never crosses VDD/2 over the sweep, it stays high"
    else
      echo "pfrx_dc: Y never crosses VDD/2 over the sweep, it stays low"
    end
  end
end
.endc

.end
