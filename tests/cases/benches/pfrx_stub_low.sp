* zarcol_pfrx_1 stand-in with Y tied to VSS, for tests/test_rx_benches.py
.SUBCKT zarcol_pfrx_1 A Y VBIAS VPBIAS VDD VSS
Rtie Y VSS 1k
.ENDS
