* vddmin_replica_bias replica-load bias for the PFSCL buffer tails
*
* VBIAS is the gate of the diode MND, which carries an eighth of a buffer tail and whose current MPO
* sets. The OTA (MNA, MNB, MPA, MPB, MNT) moves that current until the drain of a half-size replica of
* one buffer's low side (MPR, MNR2, MNR7, MNR5) sits on vref, so the drop across the replica load, and
* with it the swing, is held instead of the tail current. MPR keeps the 1.15 um finger width of MP4 at 54a1ec9.
* An earlier version with a quarter-size replica (MPR one 565 nm finger), run in ngspice 45 at
* typ_1p20V_25C, held its replica drop at 349 mV while the buffer's own load dropped 390 mV. MNR2
* keeps MN2's 0.8 um fingers. vref comes from 14 equal rppd segments, 4 above it and 10 below, so it lies 4/14 of
* VDD (343 mV at 1.2 V) below VDD whatever the sheet and contact resistance. MNT takes its gate from
* vref, because the OTA's tail current need not be exact.

.SUBCKT vddmin_replica_bias VBIAS VDD VSS
*.PININFO VBIAS:O VDD:B VSS:B
XR1 VDD top1 VSS rppd w=500n l=8.46u b=0 ps=180n
XR2 top1 top2 VSS rppd w=500n l=8.46u b=0 ps=180n
XR3 top2 top3 VSS rppd w=500n l=8.46u b=0 ps=180n
XR4 top3 vref VSS rppd w=500n l=8.46u b=0 ps=180n
XR5 vref bot1 VSS rppd w=500n l=8.46u b=0 ps=180n
XR6 bot1 bot2 VSS rppd w=500n l=8.46u b=0 ps=180n
XR7 bot2 bot3 VSS rppd w=500n l=8.46u b=0 ps=180n
XR8 bot3 bot4 VSS rppd w=500n l=8.46u b=0 ps=180n
XR9 bot4 bot5 VSS rppd w=500n l=8.46u b=0 ps=180n
XR10 bot5 bot6 VSS rppd w=500n l=8.46u b=0 ps=180n
XR11 bot6 bot7 VSS rppd w=500n l=8.46u b=0 ps=180n
XR12 bot7 bot8 VSS rppd w=500n l=8.46u b=0 ps=180n
XR13 bot8 bot9 VSS rppd w=500n l=8.46u b=0 ps=180n
XR14 bot9 VSS VSS rppd w=500n l=8.46u b=0 ps=180n
MPR rep VSS VDD VDD sg13_lv_pmos m=1 w=1.15u l=1u ng=1
MNR2 rep VDD rt VSS sg13_lv_nmos m=1 w=1.6u l=130n ng=2
MNR7 rt VDD rs VSS sg13_lv_nmos m=1 w=1.8u l=130n ng=2
MNR5 rs VBIAS VSS VSS sg13_lv_nmos m=1 w=1.8u l=1u ng=2
MNA oa vref ot VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MNB ob rep ot VSS sg13_lv_nmos m=1 w=1u l=1u ng=1
MPA oa oa VDD VDD sg13_lv_pmos m=1 w=1u l=1u ng=1
MPB ob oa VDD VDD sg13_lv_pmos m=1 w=1u l=1u ng=1
MNT ot vref VSS VSS sg13_lv_nmos m=1 w=500n l=8u ng=1
MPO VBIAS ob VDD VDD sg13_lv_pmos m=1 w=2u l=500n ng=1
MND VBIAS VBIAS VSS VSS sg13_lv_nmos m=1 w=450n l=1u ng=1
.ENDS
