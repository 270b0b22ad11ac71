* converter with avdd and vss through package, bond wires, pads and on-chip rails, and the on-chip decoupling
* The die's vss is node 0, so the 1.2 V rail, the clock and the enable, which an on-chip regulator, oscillator
* and register drive, are referenced to it, and the avdd and vss leads carry the macro's current in series.
* The regulator and its board capacitor are taken as an ideal source at the package pins.
vavdd pin_avdd pin_vss {vdd}

* package lead and a 2 mm gold bond wire at about 1 nH/mm, each rail
lbond_avdd pin_avdd bond_avdd 3n
rbond_avdd bond_avdd pad_avdd 0.3
lbond_vss pin_vss bond_vss 3n
rbond_vss bond_vss pad_vss 0.3

* an 80 um pad over the substrate, since the kit's bondpad cell holds no capacitance
cpad_avdd pad_avdd 0 1p

* pad, clamp and about 1 mm of wide on-chip rail to the macro, each rail
rrail_avdd pad_avdd avdd 1
rrail_vss pad_vss 0 1

* on-chip decoupling beside the macro, 49 pF at typical, the least that the datasheet asks
xdecap1 avdd 0 cap_cmim w=64u l=64u
xdecap2 avdd 0 cap_cmim w=64u l=64u
xdecap3 avdd 0 cap_cmim w=64u l=64u
xdecap4 avdd 0 cap_cmim w=64u l=64u
xdecap5 avdd 0 cap_cmim w=64u l=64u
xdecap6 avdd 0 cap_cmim w=64u l=64u
xdecap7 avdd 0 cap_cmim w=64u l=64u
xdecap8 avdd 0 cap_cmim w=64u l=64u

.include converter.inc
.include loads.inc
