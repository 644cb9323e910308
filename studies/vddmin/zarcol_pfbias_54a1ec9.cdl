* Copy made for the minimum-supply study (studies/vddmin) with git show 54a1ec9:cells/zarcol_pfbias/zarcol_pfbias.cdl
* zarcol_pfbias rppd current reference for the buffer tails

.SUBCKT zarcol_pfbias VBIAS VDD VSS
*.PININFO VBIAS:O VDD:B VSS:B
* List every drawn rppd segment, because each one adds its own contact resistance (about 140 ohm).
XR1 VDD join1 VSS rppd w=500n l=8.46u b=0 ps=180n
XR2 join1 join2 VSS rppd w=500n l=8.46u b=0 ps=180n
XR3 join2 VBIAS VSS rppd w=500n l=8.46u b=0 ps=180n
MN1 VBIAS VBIAS VSS VSS sg13_lv_nmos m=1 w=3.6u l=1u ng=4
.ENDS
