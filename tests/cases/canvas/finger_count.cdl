* devices with several copies and fingers, for counting the fingers a string takes

.SUBCKT finger_count A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 Z A VSS VSS sg13_lv_nmos w=600n l=130n m=2 ng=3
MP1 Z A VDD VDD sg13_lv_pmos w=1u l=130n
.ENDS
