* Kit comparison with the buffer and the bias cell placed with their ports from before VPBIAS

Vbiasdd vdd_bias 0 {vdd}
Vzardd vdd_zar 0 {vdd}
Xbias vbias vdd_bias 0 zarcol_pfbias
Xzar a enb z_zar vbias vdd_zar 0 zarcol_pfbuf_t3_1

.control
set num_threads=1
tran 20p 80n 0 20p
.endc

.end
