* no capacitor at all
.subckt ring_pair outp outn vbn hold ring_a ring_b avdd dvdd vss
X0 xring_a_n2 outp xring_a_xstage2_xp_y avdd sg13_hv_pmos w=2.5u l=10u
.ends
