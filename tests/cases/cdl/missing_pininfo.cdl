.SUBCKT bad A Y VSS
*.PININFO A:I VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ENDS
