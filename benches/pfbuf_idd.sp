* zarcol_pfbuf_t3_1 supply current, enabled and disabled

* supply each cell on its own
Vbias vdd_bias 0 {vdd}
Vonlow vdd_on_low 0 {vdd}
Vonhigh vdd_on_high 0 {vdd}
Vofflow vdd_off_low 0 {vdd}
Voffhigh vdd_off_high 0 {vdd}

* drive inputs
Von enb_on 0 0
Voff enb_off 0 {vdd}
Valow a_low 0 0
Vahigh a_high 0 {vdd}

* place one buffer per A and ENB state
Xbias vbias vpbias vdd_bias 0 zarcol_pfbias
Xonlow a_low enb_on z_on_low vbias vpbias vdd_on_low 0 zarcol_pfbuf_t3_1
Xonhigh a_high enb_on z_on_high vbias vpbias vdd_on_high 0 zarcol_pfbuf_t3_1
Xofflow a_low enb_off z_off_low vbias vpbias vdd_off_low 0 zarcol_pfbuf_t3_1
Xoffhigh a_high enb_off z_off_high vbias vpbias vdd_off_high 0 zarcol_pfbuf_t3_1
Conlow z_on_low 0 50f
Conhigh z_on_high 0 50f
Cofflow z_off_low 0 50f
Coffhigh z_off_high 0 50f

.control
set num_threads=1
op

* print each buffer's supply current
let on_low = -i(vonlow) * 1e6
let on_high = -i(vonhigh) * 1e6
let off_low = -i(vofflow) * 1e6
let off_high = -i(voffhigh) * 1e6
echo "on_ua = $&on_low"
echo "on_ua = $&on_high"
echo "off_ua = $&off_low"
echo "off_ua = $&off_high"
.endc

.end
