* devices only, no capacitor
.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss
X0 osc_a xring_a_n2 xring_a_xstage1_s avdd sg13_hv_pmos w=2u l=1u
X1 osc_a vss cap_cmim l=4.6u w=4.6u
.ends
