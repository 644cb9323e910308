* hierarchical case for the LEF writer
.SUBCKT zarcol_case_hier A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
