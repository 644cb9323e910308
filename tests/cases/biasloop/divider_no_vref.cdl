* zarcol_pfbias as drawn with the tap and MNA's gate named vtap instead of vref, for tests/test_biasloop.py
.SUBCKT zarcol_pfbias VBIAS VPBIAS VDD VSS
*.PININFO VBIAS:O VPBIAS:O VDD:B VSS:B
* List every drawn rppd segment, because each one adds its own contact resistance (about 140 ohm).
XR1 VDD join1 VSS rppd w=500n l=6.4u b=0 ps=180n
XR2 join1 join2 VSS rppd w=500n l=6.4u b=0 ps=180n
XR3 join2 VBIAS VSS rppd w=500n l=6.4u b=0 ps=180n
* MN2 copies the buffer's tail switch MN7, so the diode's source sits where MN5's does.
MN1 VBIAS VBIAS rep VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN2 rep VDD VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
* two copies of one buffer's low side, enabled, which halve the variance that the replica adds
MPR rload VPBIAS VDD VDD sg13_lv_pmos m=2 w=1.24u l=350n ng=1
MNR2 rload VDD rtail VSS sg13_lv_nmos m=2 w=800n l=130n ng=1
MNR5 rtail VBIAS rsrc VSS sg13_lv_nmos m=2 w=1.6u l=400n ng=2
MNR7 rsrc VDD VSS VSS sg13_lv_nmos m=2 w=600n l=130n ng=1
* vtap 4/13 of VDD below VDD, from thirteen equal segments
XRD1 VDD vtop1 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD2 vtop1 vtop2 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD3 vtop2 vtop3 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD4 vtop3 vtap VSS rppd w=500n l=2.95u b=0 ps=180n
XRD5 vtap vbot1 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD6 vbot1 vbot2 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD7 vbot2 vbot3 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD8 vbot3 vbot4 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD9 vbot4 vbot5 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD10 vbot5 vbot6 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD11 vbot6 vbot7 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD12 vbot7 vbot8 VSS rppd w=500n l=2.95u b=0 ps=180n
XRD13 vbot8 VSS VSS rppd w=500n l=2.95u b=0 ps=180n
* OTA
MNA da vtap otail VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MNB db rload otail VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
MNT otail VBIAS VSS VSS sg13_lv_nmos m=1 w=150n l=800n ng=1
MPDA da da VDD VDD sg13_lv_pmos m=1 w=500n l=500n ng=1
MPDB db db VDD VDD sg13_lv_pmos m=1 w=500n l=500n ng=1
MPMA nd da VDD VDD sg13_lv_pmos m=1 w=500n l=500n ng=1
MPMB VPBIAS db VDD VDD sg13_lv_pmos m=1 w=500n l=500n ng=1
MNDD nd nd VSS VSS sg13_lv_nmos m=1 w=1u l=300n ng=1
MNMO VPBIAS nd VSS VSS sg13_lv_nmos m=1 w=1u l=300n ng=1
MPC VDD VPBIAS VDD VDD sg13_lv_pmos m=1 w=4.96u l=2u ng=4
.ENDS
