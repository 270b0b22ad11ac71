.subckt ring_pair outp outn hold ring_a ring_b avdd vss

* ring a speeds up as outp falls, ring b as outn falls
xring_a outp hold ring_a avdd vss ring
xring_b outn hold ring_b avdd vss ring

.ends
