* continuation lines and engineering suffixes

.SUBCKT continued A
+ Y VDD VSS
*.PININFO A:I Y:O
+ VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos
+ m=2 w=740n
+ l=0.13u ng=2
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12e-6 l=130N ng=1
XR1 VDD Y VSS rppd w=0.5u l=2.2u b=0 ps=180n
.ENDS continued
