* buffer case without PININFO
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
