* Kit comparison without a bias cell

Vzardd vdd_zar 0 {vdd}
Xzar a enb z_zar vbias vpbias vdd_zar 0 zarcol_pfbuf_t3_1

.control
set num_threads=1
tran 20p 80n 0 20p
.endc

.end
