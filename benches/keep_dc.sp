* zarcol_pfkeep_1 against eight zarcol_pfbuf_t3_1 and one zarcol_pfrx_1 on one bus bit

* supply the cells
Vdd vdd 0 {vdd}
Xbias vbias vpbias vdd 0 zarcol_pfbias

* place the keeper, its current read on the bus side
Xkeep z_keep vdd 0 zarcol_pfkeep_1
Vkeep z_keep z 0

* A disabled buffer leaks into Z through its output switch from a load drain held at VDD, so A
* hardly matters (a tenth of a few pA at 125 C, against a keeper current of tenths of a uA). Four
* buffers have A low and four A high. B1 is the driver.
Valow a_low 0 0
Vahigh a_high 0 {vdd}
Venb1 enb1 0 {vdd}
Venb enb 0 {vdd}
Xb1 a_low enb1 z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb2 a_low enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb3 a_low enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb4 a_low enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb5 a_high enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb6 a_high enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb7 a_high enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xb8 a_high enb z vbias vpbias vdd 0 zarcol_pfbuf_t3_1

* place the receiver on the bus
Xrx z y vbias vpbias vdd 0 zarcol_pfrx_1
Cz z 0 50f

.control
set num_threads=1

* read the idle bus, every buffer disabled
op
let idle_drop = (v(vdd) - v(z)) * 1000
echo "idle_drop_mv = $&idle_drop"

* drive the bus low with B1 against the keeper
alter venb1 dc = 0
op
let low_drop = (v(vdd) - v(z)) * 1000
let keeper = i(vkeep) * 1e6
echo "low_drop_mv = $&low_drop"
echo "keeper_ua = $&keeper"
.endc

.end
