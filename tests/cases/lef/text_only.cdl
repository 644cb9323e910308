* case with a label on Metal1 text but no pin shape
.SUBCKT zarcol_case_text A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
