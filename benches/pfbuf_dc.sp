* zarcol_pfbuf_t3_1 output levels and swing

* supply the cells
Vdd vdd 0 {vdd}

* enable one buffer per A state
Venb enb 0 0
Vahigh a_high 0 {vdd}
Valow a_low 0 0
Xbias vbias vpbias vdd 0 zarcol_pfbias
Xhigh a_high enb z_high vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xlow a_low enb z_low vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Chigh z_high 0 50f
Clow z_low 0 50f

.control
set num_threads=1
op

* print swing and drops below VDD
let swing = (v(z_high) - v(z_low)) * 1000
let high_drop = (v(vdd) - v(z_high)) * 1000
let low_drop = (v(vdd) - v(z_low)) * 1000
echo "swing_mv = $&swing"
echo "high_drop_mv = $&high_drop"
echo "low_drop_mv = $&low_drop"
.endc

.end
