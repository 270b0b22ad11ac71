* The cells of bench sweep
* ring_pair, extracted by Magic
.subckt ring_pair outp outn hold ring_a ring_b avdd dvdd vss
.ends ring_pair
