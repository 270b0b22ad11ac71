* the known stand-in with ring A and ring B exchanged
.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss
X0 osc_b xring_b_n2 xring_b_xstage1_s avdd sg13_hv_pmos w=2u l=1u
X1 osc_b vss cap_cmim l=4.6u w=4.6u
X2 osc_a vss cap_cmim l=4.6u w=4.6u
Cw0 osc_b vss 10f
Cw1 vss osc_a 9.5e-15
Cw2 osc_b xring_b_n2 1f
Cw3 xring_a_n2 osc_a 0.5f
Cw4 xring_b_n2 vss 0.004p
Cw5 xring_a_n2 vss
+ 6f
Cw6 avdd xring_b_n2 2f
Cw7 avdd xring_b_n2 1f
Cw8 xring_a_n2 avdd 1.5f
Cw9 xring_b_xstage1_s xring_b_n2 0.25f
Cw10 xring_a_xstage1_s vss 0.3f
Cw11 outn vss 20f
Cw12 avdd outn 5f
Cw13 outp vss 26f
Cw14 osc_b osc_a 2e-17
Cw15 ring_b vss 1f
Cw16 ring_a vss 3f
.ends
