* case with a label on Metal1 text but no pin shape
.SUBCKT zarcol_case_text A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN1 VSS A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
