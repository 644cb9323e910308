* zarcol_pfrx_1 stand-in with Y = not A, tripping 200 mV below VDD, for tests/test_rx_benches.py
.SUBCKT zarcol_pfrx_1 A Y VBIAS VPBIAS VDD VSS
Binvert Y VSS V = V(VDD, VSS) * 0.5 * (1 - tanh((V(A, VSS) - V(VDD, VSS) + 0.2) / 0.01))
.ENDS
