.SUBCKT bad A VSS
*.PININFO A:I VSS:B
.SUBCKT inner B
.ENDS
.ENDS
