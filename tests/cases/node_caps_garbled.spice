* a capacitance written with a decimal comma
.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss
Cw0 osc_a vss 10f
Cw1 osc_b vss 10f
Cw2 xring_a_n2 vss 8f
Cw3 xring_b_n2 vss 8,5f
Cw4 outp vss 25f
Cw5 outn vss 25f
.ends
