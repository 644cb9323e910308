* zarcol_pfbias tail current in one zarcol_pfbuf_t3_1

* supply each cell on its own
Vbias vdd_bias 0 {vdd}
Vlow vdd_low 0 {vdd}
Vhigh vdd_high 0 {vdd}

* enable one buffer per A state
Venb enb 0 0
Valow a_low 0 0
Vahigh a_high 0 {vdd}
Xbias vbias vpbias vdd_bias 0 zarcol_pfbias
Xlow a_low enb z_low vbias vpbias vdd_low 0 zarcol_pfbuf_t3_1
Xhigh a_high enb z_high vbias vpbias vdd_high 0 zarcol_pfbuf_t3_1
Clow z_low 0 50f
Chigh z_high 0 50f

.control
set num_threads=1
op

* read each tail as its buffer's supply current
let ibias_low = -i(vlow) * 1e6
let ibias_high = -i(vhigh) * 1e6
let iref = -i(vbias) * 1e6
echo "ibias_ua = $&ibias_low"
echo "ibias_ua = $&ibias_high"
echo "iref_ua = $&iref"
.endc

.end
