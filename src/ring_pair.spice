.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss

* ring a speeds up as outp falls, ring b as outn falls
xring_a outp hold osc_a avdd vss ring
xring_b outn hold osc_b avdd vss ring

* shifters into the counter domain, each inverts
xshift_a osc_a ring_a dvdd vss shifter
xshift_b osc_b ring_b dvdd vss shifter

.ends
