* Kit comparison of zarcol_pfbuf_t3_1 and sg13g2_ebufn_2 on 50 fF

* time the inputs: ENB falls at tenable, A rises at trise and falls at tfall
.param tedge=100p tenable=20n trise=40n tfall=60n

* supply every cell on its own, so that each current reads apart
Vbiasdd vdd_bias 0 {vdd}
Vzardd vdd_zar 0 {vdd}
Vzarss vss_zar 0 0
Vkitdd vdd_kit 0 {vdd}
Vkitss vss_kit 0 0
Vholddd vdd_hold 0 {vdd}

* drive both buffers from the same inputs
Va a 0 pwl(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
Venb enb 0 pwl(0 {vdd} {tenable} {vdd} {tenable+tedge} 0)

* place the buffers with 50 fF each to ground
Xbias vbias vpbias vdd_bias 0 zarcol_pfbias
Xzar a enb z_zar vbias vpbias vdd_zar vss_zar zarcol_pfbuf_t3_1
Xkit z_kit a enb vdd_kit vss_kit sg13g2_ebufn_2
Czar z_zar 0 50f
Ckit z_kit 0 50f

* Hold both outputs at VDD while disabled, as the keeper will, and let go 0.5 ns before ENB falls.
* The hold has its own supply, so that it adds nothing to the buffers' currents.
Vhold hold 0 pwl(0 1 {tenable-0.5n} 1 {tenable-0.46n} 0)
Bzarhold vdd_hold z_zar i=v(hold)*(v(vdd_hold)-v(z_zar))*1m
Bkithold vdd_hold z_kit i=v(hold)*(v(vdd_hold)-v(z_kit))*1m

* Copy each buffer for every A and ENB state, each on its own supply, for the static currents.
* The copies have a bias cell of their own, because their gates on VBIAS slowed the enable edge
* of the switching buffer, by 35 ps at typ_1p20V_25C on the 26-site buffer and by 4.6 ps on the
* 10-site one. Their loads take VPBIAS from that cell too, so that the copies load neither bias
* net of the switching buffer.
Vbiasstaticdd vdd_bias_static 0 {vdd}
Xbiasstatic vbias_static vpbias_static vdd_bias_static 0 zarcol_pfbias
Venbon enb_on 0 0
Venboff enb_off 0 {vdd}
Valow a_low 0 0
Vahigh a_high 0 {vdd}
Vzaronlow vdd_zar_on_low 0 {vdd}
Vzaronhigh vdd_zar_on_high 0 {vdd}
Vzarofflow vdd_zar_off_low 0 {vdd}
Vzaroffhigh vdd_zar_off_high 0 {vdd}
Vkitonlow vdd_kit_on_low 0 {vdd}
Vkitonhigh vdd_kit_on_high 0 {vdd}
Vkitofflow vdd_kit_off_low 0 {vdd}
Vkitoffhigh vdd_kit_off_high 0 {vdd}
Xzaronlow a_low enb_on z_zar_on_low vbias_static vpbias_static vdd_zar_on_low 0 zarcol_pfbuf_t3_1
Xzaronhigh a_high enb_on z_zar_on_high vbias_static vpbias_static vdd_zar_on_high 0 zarcol_pfbuf_t3_1
Xzarofflow a_low enb_off z_zar_off_low vbias_static vpbias_static vdd_zar_off_low 0 zarcol_pfbuf_t3_1
Xzaroffhigh a_high enb_off z_zar_off_high vbias_static vpbias_static vdd_zar_off_high 0 zarcol_pfbuf_t3_1
Xkitonlow z_kit_on_low a_low enb_on vdd_kit_on_low 0 sg13g2_ebufn_2
Xkitonhigh z_kit_on_high a_high enb_on vdd_kit_on_high 0 sg13g2_ebufn_2
Xkitofflow z_kit_off_low a_low enb_off vdd_kit_off_low 0 sg13g2_ebufn_2
Xkitoffhigh z_kit_off_high a_high enb_off vdd_kit_off_high 0 sg13g2_ebufn_2
Czaronlow z_zar_on_low 0 50f
Czaronhigh z_zar_on_high 0 50f
Czarofflow z_zar_off_low 0 50f
Czaroffhigh z_zar_off_high 0 50f
Ckitonlow z_kit_on_low 0 50f
Ckitonhigh z_kit_on_high 0 50f
Ckitofflow z_kit_off_low 0 50f
Ckitoffhigh z_kit_off_high 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* print the supply and every static supply current in A
op
let supply = v(vdd_zar)
let bias = -i(vbiasdd)
let zar_on_low = -i(vzaronlow)
let zar_on_high = -i(vzaronhigh)
let zar_off_low = -i(vzarofflow)
let zar_off_high = -i(vzaroffhigh)
let kit_on_low = -i(vkitonlow)
let kit_on_high = -i(vkitonhigh)
let kit_off_low = -i(vkitofflow)
let kit_off_high = -i(vkitoffhigh)
echo "supply_v = $&supply"
echo "bias_a = $&bias"
echo "zar_on_low_a = $&zar_on_low"
echo "zar_on_high_a = $&zar_on_high"
echo "zar_off_low_a = $&zar_off_low"
echo "zar_off_high_a = $&zar_off_high"
echo "kit_on_low_a = $&kit_on_low"
echo "kit_on_high_a = $&kit_on_high"
echo "kit_off_low_a = $&kit_off_low"
echo "kit_off_high_a = $&kit_off_high"

* Run 20 ns after each input edge, long enough to settle at the slow corner. Input edges last
* 40 ps or more, because ngspice 45 stops with "timestep too small" at 50 ps edges and 20 ps steps.
tran 20p 80n 0 20p
wrdata kitcomp_wave.dat v(a) v(enb) v(z_zar) v(z_kit) i(vzardd) i(vzarss) i(vkitdd) i(vkitss)
.endc

.end
