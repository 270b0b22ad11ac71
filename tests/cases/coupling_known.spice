* ring pair stand-in with known coupling
.subckt ring_pair outp outn vbn hold ring_a ring_b avdd dvdd vss
X0 xring_a_n2 outp xring_a_xstage2_xp_y avdd sg13_hv_pmos w=2.5u l=10u
X1 xring_b_n2 outn xring_b_xstage2_xp_y avdd sg13_hv_pmos w=2.5u l=10u
Cw0 xring_a_n2 vss 12.5f
Cw1 xring_b_n2 vss 12.5f
Cw2 xring_a_n2 xring_b_n3 2e-17
Cw3 xring_b_n3 xring_a_n2
+ 0.01f
Cw4 osc_a osc_b 2.5e-17
Cw5 outp xring_b_n2 7.5e-17
Cw6 xring_a_n2 xring_a_n3 3f
.ends
