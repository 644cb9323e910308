* Test input of tests/test_datasheet.py: zarcol_pfrx_1 with MP3 one copy of the mirror devices
* zarcol_pfrx_1 bus receiver
*
* A comparator sets the trip point against vref, the drop of a scaled copy of one buffer load. MPR
* is half of a load's width at a quarter of a buffer's tail current (MNR5 and its switch MNR7 are a
* quarter of MN5 and MN7), so vref follows the bus swing over process, supply and temperature
* through VPBIAS and VBIAS. Because the loads run near saturation, a quarter of the current on half
* the width gives about 46% of the swing rather than a quarter, which puts vref near mid-swing. A
* skewed inverter cannot serve, because its trip point follows the threshold voltages.
*
* MP3 is two copies of the mirror devices and MN3 one copy of the tail, so MP3 and MN3 carry the
* same current when the pair is balanced and the second stage adds no offset. MN3 draws current
* only while A is low.

.SUBCKT zarcol_pfrx_1 A Y VBIAS VPBIAS VDD VSS
*.PININFO A:I Y:O VBIAS:I VPBIAS:I VDD:B VSS:B
* reference
MPR vref VPBIAS VDD VDD sg13_lv_pmos m=1 w=620n l=350n ng=1
MNR5 vref VBIAS rsrc VSS sg13_lv_nmos m=1 w=400n l=400n ng=1
MNR7 rsrc VDD VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
* comparator
MN1 d1 A ctail VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MN2 o1 vref ctail VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MNC ctail VBIAS VSS VSS sg13_lv_nmos m=1 w=400n l=1.2u ng=1
MP1 d1 d1 VDD VDD sg13_lv_pmos m=1 w=700n l=350n ng=1
MP2 o1 d1 VDD VDD sg13_lv_pmos m=1 w=700n l=350n ng=1
* second stage and output
MP3 o2 o1 VDD VDD sg13_lv_pmos m=1 w=700n l=350n ng=1
MN3 o2 VBIAS VSS VSS sg13_lv_nmos m=1 w=400n l=1.2u ng=1
MP4 Y o2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN4 Y o2 VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
