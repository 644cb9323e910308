* zarcol_pfbias as Magic extracts it, with the replica load in two parallel devices, one of them
* with drain and source swapped, and a line continued
.subckt zarcol_pfbias VBIAS VPBIAS VDD VSS
X0 VDD VPBIAS rload VDD sg13_lv_pmos ad=0.2p pd=1.8u as=0.4p ps=3.1u w=1.24u l=0.35u
+ pre_layout=0
X1 rload VPBIAS VDD VDD sg13_lv_pmos ad=0.4p pd=3.1u as=0.2p ps=1.8u w=1.24u l=0.35u pre_layout=0
X2 rload VDD rtail VSS sg13_lv_nmos ad=0.2p pd=1.3u as=0.2p ps=1.3u w=1.6u l=0.13u pre_layout=0
X3 db rload otail VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.5u pre_layout=0
X4 VPBIAS db VDD VDD sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.5u pre_layout=0
C0 VPBIAS VSS 1.2f
.ends
