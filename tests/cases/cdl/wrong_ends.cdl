.SUBCKT bad A VSS
*.PININFO A:I VSS:B
MN1 A A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS other
