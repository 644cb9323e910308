* a netlist that holds only zarcol_pfbuf_t3_1, so there is no bias cell to open
.subckt zarcol_pfbuf_t3_1 A ENB Z VBIAS VPBIAS VDD VSS
XMP3 nx VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
XMP4 q VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
.ends zarcol_pfbuf_t3_1
