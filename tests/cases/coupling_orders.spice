* unequal couplings, one listed ring A first and one ring B first
.subckt ring_pair outp outn vbn hold ring_a ring_b avdd dvdd vss
Cw0 osc_b xring_a_n1b 4e-17
Cw1 xring_a_n2 osc_b 1e-17
Cw2 xring_a_n1b vss 1f
Cw3 xring_b_n1b vss 1f
.ends
