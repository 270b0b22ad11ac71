.subckt magfet d1 d2 g vss

* half 1, nine segments of 10.5u x 10u, 945 um2 at 0.7 V overdrive for matching
vsense1 d1 h1_9 dc 0
xh1_1 h1_1 g vss vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_2 h1_2 g h1_1 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_3 h1_3 g h1_2 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_4 h1_4 g h1_3 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_5 h1_5 g h1_4 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_6 h1_6 g h1_5 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_7 h1_7 g h1_6 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_8 h1_8 g h1_7 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh1_9 h1_9 g h1_8 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1

* half 2, same as half 1
vsense2 d2 h2_9 dc 0
xh2_1 h2_1 g vss vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_2 h2_2 g h2_1 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_3 h2_3 g h2_2 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_4 h2_4 g h2_3 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_5 h2_5 g h2_4 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_6 h2_6 g h2_5 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_7 h2_7 g h2_6 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_8 h2_8 g h2_7 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1
xh2_9 h2_9 g h2_8 vss sg13_hv_nmos w=10.5u l=10u ng=1 m=1

* field in mT
* Change it in a stopped transient with alter on vfield of this instance, then resume.
* The field reaches the halves through a 1 us lag, so a step between two measurements is a ramp to the solver.
vfield field vss dc {field_mt}
rfield field field_lag 1meg
cfield field_lag vss 1p

* hall imbalance, 1 % of the pair current per 120 mT moved from d2 to d1
bfield d1 d2 i = 0.01 * v(field_lag, vss) / 120 * (i(vsense1) + i(vsense2))

.ends magfet
