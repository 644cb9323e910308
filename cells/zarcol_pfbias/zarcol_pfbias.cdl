* zarcol_pfbias rppd current reference for the buffer tails

.SUBCKT zarcol_pfbias VBIAS VDD VSS
*.PININFO VBIAS:O VDD:B VSS:B
XR1 VDD VBIAS VSS rppd w=500n l=24u b=0 ps=180n
MN1 VBIAS VBIAS VSS VSS sg13_lv_nmos m=1 w=2u l=1u ng=1
.ENDS
