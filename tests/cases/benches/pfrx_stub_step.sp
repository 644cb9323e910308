* zarcol_pfrx_1 stand-in whose Y rises through VDD/2 at A = VDD - stub_drop, for tests/test_rx_benches.py
.SUBCKT zarcol_pfrx_1 A Y VBIAS VPBIAS VDD VSS
Bstep Y VSS V = V(VDD, VSS) * 0.5 * (1 + tanh((V(A, VSS) - V(VDD, VSS) + stub_drop) / 0.01))
.ENDS
