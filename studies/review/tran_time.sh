#!/usr/bin/env bash
# Transient run time probe
# One zarcol_pfbuf_t3_1 with its zarcol_pfbias and one kit sg13g2_ebufn_2, each on 50 fF, through
# one rising and one falling input edge in 6 ns at a 2 ps step, as a characteriser point would run.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$root/build/review/tran_time
runs=${RUNS:-5}
mkdir -p "$run"
cd "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .

# Turn the CDL devices into the kit's subcircuit calls
for cell in zarcol_pfbuf_t3_1 zarcol_pfbias; do
  sed 's/^M/XM/' "$root/cells/$cell/$cell.cdl" > "$cell.sp"
done

cat > probe.sp <<DECK
transient run time probe
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include zarcol_pfbuf_t3_1.sp
.include zarcol_pfbias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 1.2
vbiasdd vbiasdd 0 1.2
xbias vb vbiasdd 0 zarcol_pfbias
va a 0 pulse(0 1.2 1n 50p 50p 2n 4n)
venb enb 0 0
xdut a enb z vb vdd 0 zarcol_pfbuf_t3_1
cz z 0 50f
xkit a enb zk vdd 0 sg13g2_ebufn_2
czk zk 0 50f
.control
set num_threads=1
tran 2p 6n
meas tran zlow find v(z) at=5n
.endc
.end
DECK

# Time each run
for index in $(seq 1 "$runs"); do
  start=$(date +%s.%N)
  PDK=ihp-sg13g2 ngspice -b probe.sp > "probe$index.out" 2>&1 || { echo "ngspice failed on run $index"; exit 1; }
  grep -q '^zlow' "probe$index.out" || { echo "run $index printed no measurement"; exit 1; }
  end=$(date +%s.%N)
  awk -v number="$index" -v a="$start" -v b="$end" 'BEGIN { printf "run %d: %.2f s\n", number, b - a }'
done
