.SUBCKT bad A VSS
*.PININFO A:I VSS:B
C1 A VSS 1f
.ENDS
