* zarcol_pfrx_1 stand-in whose Y is high only for A between 250 and 100 mV below VDD, for tests/test_rx_benches.py
.SUBCKT zarcol_pfrx_1 A Y VBIAS VPBIAS VDD VSS
Bwindow Y VSS V = V(VDD, VSS) * 0.5 * (tanh((V(A, VSS) - V(VDD, VSS) + 0.25) / 0.01) + tanh((V(VDD, VSS) - 0.1 - V(A, VSS)) / 0.01))
.ENDS
