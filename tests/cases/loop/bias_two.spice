* zarcol_pfbias with two replica loads on rload, one from VDD and one from another net
.subckt zarcol_pfbias VBIAS VPBIAS VDD VSS
XMPR rload VPBIAS VDD VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
XMPR2 rload VPBIAS spare VDD sg13_lv_pmos m=1 w=1.24u l=350n ng=1
XMNR2 rload VDD rtail VSS sg13_lv_nmos m=2 w=800n l=130n ng=1
XMNB db rload otail VSS sg13_lv_nmos m=1 w=1u l=500n ng=1
XMPMB VPBIAS db VDD VDD sg13_lv_pmos m=1 w=500n l=500n ng=1
.ends zarcol_pfbias
