* ring pair stand-in with known node totals
.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss
X0 osc_a xring_a_n2 xring_a_xstage1_s avdd sg13_hv_pmos w=2u l=1u
X1 osc_a vss cap_cmim l=4.6u w=4.6u
X2 osc_b vss cap_cmim l=4.6u w=4.6u
Cw0 osc_a vss 10f
Cw1 vss osc_b 9.5e-15
Cw2 osc_a xring_a_n2 1f
Cw3 xring_b_n2 osc_b 0.5f
Cw4 xring_a_n2 vss 0.004p
Cw5 xring_b_n2 vss
+ 6f
Cw6 avdd xring_a_n2 2f
Cw7 avdd xring_a_n2 1f
Cw8 xring_b_n2 avdd 1.5f
Cw9 xring_a_xstage1_s xring_a_n2 0.25f
Cw10 xring_b_xstage1_s vss 0.3f
Cw11 outp vss 20f
Cw12 avdd outp 5f
Cw13 outn vss 26f
Cw14 osc_a osc_b 2e-17
Cw15 ring_a vss 1f
Cw16 ring_b vss 3f
.ends
