* buffer case without PININFO
.SUBCKT zarcol_case_buf A Z VBIAS
+ VDD VSS
.ENDS
