* Test input of tests/test_datasheet.py: zarcol_pfkeep_1 with the gate of MP2 on Z
* zarcol_pfkeep_1 bus keeper
*
* Two long PMOS in series, gates on VSS, pull an idle bus bit to VDD. Nothing else pulls the bit
* down once every driver is off, so the keeper only has to win against leakage, and it is kept weak
* on purpose: the buffer loads run near saturation, where a small extra current moves the low level
* far (about 20 mV for each microampere at typical). The keeper passes about 0.5 uA at the low level
* at typical, which leaves that level at least 300 mV below VDD at every crossed corner.
*
* It has no enable pin, because a plain pull-up is what the bus model needs (a pullup on Z) and the
* low level stays inside the window with the keeper always on.

.SUBCKT zarcol_pfkeep_1 Z VDD VSS
*.PININFO Z:B VDD:B VSS:B
MP1 mid VSS VDD VDD sg13_lv_pmos m=1 w=150n l=4u ng=1
MP2 Z Z mid VDD sg13_lv_pmos m=1 w=150n l=4u ng=1
.ENDS
