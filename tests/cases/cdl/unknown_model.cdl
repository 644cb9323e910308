.SUBCKT bad A VSS
*.PININFO A:I VSS:B
MN1 A A VSS VSS nokit_nmos w=1u l=130n
.ENDS
