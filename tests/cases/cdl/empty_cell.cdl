.SUBCKT bad A VSS
*.PININFO A:I VSS:B
.ENDS
