* a capacitor whose value is not a number
.subckt ring_pair outp outn vbn hold ring_a ring_b avdd dvdd vss
Cw0 xring_a_n2 xring_b_n2 lots
.ends
