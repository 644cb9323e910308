#!/usr/bin/env bash
# Idle bus probe
# Eight disabled zarcol_pfbuf_t3_1 share one bus node of 100 fF that starts 400 mV below VDD,
# as after a read-out, and the node is left to the devices' leakage for 200 us.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/review/idle_bus
mkdir -p "$run"
cd "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .

# Turn the CDL devices into the kit's subcircuit calls
for cell in zarcol_pfbuf_t3_1 zarcol_pfbias; do
  sed 's/^M/XM/' "$root/cells/$cell/$cell.cdl" > "$cell.sp"
done

printf '%-16s %10s %10s %10s %10s\n' corner "z_1us" "z_10us" "z_100us" "z_200us"
for corner in "typ_1p20V_25C tt 25 1.2 typ" "slow_1p08V_125C ss 125 1.08 wcs" "fast_1p32V_m40C ff -40 1.32 bcs"; do
  set -- $corner
  {
    echo "idle bus probe at $1"
    echo ".lib cornerMOSlv.lib mos_$2"
    echo ".lib cornerRES.lib res_$5"
    echo ".include zarcol_pfbuf_t3_1.sp"
    echo ".include zarcol_pfbias.sp"
    echo ".temp $3"
    echo "vdd vdd 0 $4"
    echo "xbias vb vdd 0 zarcol_pfbias"
    echo "venb enb 0 $4"
    for index in 1 2 3 4 5 6 7 8; do
      if [ $((index % 2)) -eq 0 ]; then data=vdd; else data=0; fi
      echo "xdrv$index $data enb z vb vdd 0 zarcol_pfbuf_t3_1"
    done
    echo "cbus z 0 100f"
    echo ".ic v(z)=$(awk -v v="$4" 'BEGIN { print v - 0.4 }')"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 1u 200u uic"
    for time in 1u 10u 100u 200u; do echo "meas tran z_$time find v(z) at=$time"; done
    echo ".endc"
    echo ".end"
  } > "$1.sp"
  PDK=ihp-sg13g2 ngspice -b "$1.sp" > "$1.out" 2>&1 || { echo "ngspice failed at $1"; exit 1; }
  values=$(awk '/^z_[0-9]+u +=/ { printf " %10.3f", $3 }' "$1.out")
  [ "$(echo $values | wc -w)" -eq 4 ] || { echo "missing measurements at $1"; exit 1; }
  printf '%-16s%s\n' "$1" "$values"
done
