* Replica loop recovery after a bus hand-over

* supply the cells
Vdd vdd 0 {vdd}
Xbias vbias vpbias vdd 0 zarcol_pfbias

* At 5 ns the old pixel, driving every bit high, hands the bus to the new pixel, driving every bit
* low. Edges last 40 ps.
Vold enb_old 0 pwl(0 0 5n 0 5.04n {vdd})
Vnew enb_new 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
Voff enb_off 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* bus bit 0: the old and the new pixel, and six disabled ones
Xold0 high enb_old z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xnew0 low enb_new z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_1 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_2 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_3 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_4 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_5 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle0_6 low enb_off z0 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz0 z0 0 50f

* bus bit 1: the old and the new pixel, and six disabled ones
Xold1 high enb_old z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xnew1 low enb_new z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_1 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_2 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_3 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_4 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_5 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle1_6 low enb_off z1 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz1 z1 0 50f

* bus bit 2: the old and the new pixel, and six disabled ones
Xold2 high enb_old z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xnew2 low enb_new z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_1 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_2 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_3 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_4 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_5 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle2_6 low enb_off z2 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz2 z2 0 50f

* bus bit 3: the old and the new pixel, and six disabled ones
Xold3 high enb_old z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xnew3 low enb_new z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_1 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_2 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_3 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_4 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_5 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Xidle3_6 low enb_off z3 vbias vpbias vdd 0 zarcol_pfbuf_t3_1
Cz3 z3 0 50f

.control
set num_threads=1
tran 20p 65n 0 20p

* read the peak deviation of VPBIAS from its settled value at the end of the run
let vpbias_end = v(vpbias)[length(time) - 1]
meas tran vpbias_max max v(vpbias) from=5n to=65n
meas tran vpbias_min min v(vpbias) from=5n to=65n
let kick = (vpbias_max - vpbias_end) * 1000
if (vpbias_end - vpbias_min) * 1000 > kick
  let kick = (vpbias_end - vpbias_min) * 1000
end
echo "kick_mv = $&kick"

* Recovery ends at the last time that VPBIAS or VBIAS is more than 2 mV from its value at the end of
* the run. The bus bits' own fall to the new low level is no kick of the bias nets, so it is printed
* apart as bus_settle_ns, the last time that a bit is more than 5 mV from its final level. Each flag
* is held above 1 up to the edges, so the measure always finds a crossing, and a run still moving at
* the end reads most of the 60 ns. ngspice has no elementwise maximum, so (a + b + |a - b|) / 2
* stands in for it.
let excess = abs(v(vpbias) - vpbias_end) / 2e-3
let other = abs(v(vbias) - v(vbias)[length(time) - 1]) / 2e-3
let excess = (excess + other + abs(excess - other)) / 2
let flag = excess + 2 * (time le 5n)
meas tran recovered when flag=1 cross=last
let recover = (recovered - 5n) * 1e9
if recover < 0.02
  let recover = 0.02
end
echo "recover_ns = $&recover"

let excess = abs(v(z0) - v(z0)[length(time) - 1]) / 5e-3
let other = abs(v(z1) - v(z1)[length(time) - 1]) / 5e-3
let excess = (excess + other + abs(excess - other)) / 2
let other = abs(v(z2) - v(z2)[length(time) - 1]) / 5e-3
let excess = (excess + other + abs(excess - other)) / 2
let other = abs(v(z3) - v(z3)[length(time) - 1]) / 5e-3
let excess = (excess + other + abs(excess - other)) / 2
let flag = excess + 2 * (time le 5n)
meas tran settled when flag=1 cross=last
let settle = (settled - 5n) * 1e9
if settle < 0.02
  let settle = 0.02
end
echo "bus_settle_ns = $&settle"
.endc

.end
