* devices for the padded string tests, at and just under the height of a contact's Activ

.SUBCKT padded_cell A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN1 Z A VSS VSS sg13_lv_nmos w=150n l=800n
MN2 Z B VSS VSS sg13_lv_nmos w=500n l=300n
MN3 Z A VSS VSS sg13_lv_nmos w=300n l=300n
MN4 Z A VSS VSS sg13_lv_nmos w=295n l=300n
MP1 Z A VDD VDD sg13_lv_pmos w=150n l=300n
MP2 Z B VDD VDD sg13_lv_pmos w=1u l=300n
.ENDS
