.subckt ring vctrl hold out avdd vss

* three inverting stages, out is stage 1's y
xstage1 n3 n3b out n1b vctrl avdd vss delay_cell
xstage2 out n1b n2 n2b vctrl avdd vss delay_cell
xstage3 n2 n2b n3 n3b vctrl avdd vss delay_cell

* start state
* stage 1's y is held low while hold is high, so the ring leaves reset from one known state
xreset out hold vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* wire load estimate
cwire_n1 out vss 20f
cwire_n1b n1b vss 20f
cwire_n2 n2 vss 20f
cwire_n2b n2b vss 20f
cwire_n3 n3 vss 20f
cwire_n3b n3b vss 20f
cwire_ctrl vctrl vss 20f

.ends
