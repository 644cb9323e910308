* zarcol_pfkeep_1 stand-in, a 1 Mohm pull-up, for tests/test_rx_benches.py
.SUBCKT zarcol_pfkeep_1 Z VDD VSS
Rpull Z VDD 1meg
.ENDS
