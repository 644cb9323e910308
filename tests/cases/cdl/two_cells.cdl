* two subcircuits in one file

.SUBCKT first A VSS
*.PININFO A:I VSS:B
MN1 A A VSS VSS sg13_lv_nmos w=1u l=1u
.ENDS

.SUBCKT second B VSS
*.PININFO B:I VSS:B
MN1 B B VSS VSS sg13_lv_nmos w=2u l=500n
.ENDS
