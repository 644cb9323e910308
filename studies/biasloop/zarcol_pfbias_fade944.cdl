* zarcol_pfbias rppd current reference for the buffer tails

.SUBCKT zarcol_pfbias VBIAS VDD VSS
*.PININFO VBIAS:O VDD:B VSS:B
* List every drawn rppd segment, because each one adds its own contact resistance (about 140 ohm).
XR1 VDD join1 VSS rppd w=500n l=6.4u b=0 ps=180n
XR2 join1 join2 VSS rppd w=500n l=6.4u b=0 ps=180n
XR3 join2 VBIAS VSS rppd w=500n l=6.4u b=0 ps=180n
* MN2 copies the buffer's tail switch MN7, so the diode's source sits where MN5's does.
MN1 VBIAS VBIAS rep VSS sg13_lv_nmos m=1 w=1.6u l=400n ng=2
MN2 rep VDD VSS VSS sg13_lv_nmos m=1 w=600n l=130n ng=1
.ENDS
