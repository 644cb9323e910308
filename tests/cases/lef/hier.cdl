* hierarchical case for the LEF writer
.SUBCKT zarcol_case_hier A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
