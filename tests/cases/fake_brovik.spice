* behavioural stand-in of the converter with known answers, for testing the bench measurements only
* f_a - f_b = 1.6 kHz/mT x (field + 7.3 mT + 0.02 mT/K x (T - 27 C)) + 800 Hz x code, plus a square-law residue on ring a
.subckt fake_magfet fld
vfield fld 0 dc {field_mt}
.ends

.subckt brovik avdd dvdd vss en ibias clk32k trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ring_a ring_b clk_ref en_n
xmag fld fake_magfet
rcm en cmfb_ctl 10k
ccm cmfb_ctl vss 1n
rib ibias vss 1meg
bcode code vss v = (v(trim0) > 0.5*v(avdd) ? 1 : 0) + 2*(v(trim1) > 0.5*v(avdd) ? 1 : 0)
+ + 4*(v(trim2) > 0.5*v(avdd) ? 1 : 0) + 8*(v(trim3) > 0.5*v(avdd) ? 1 : 0)
+ + 16*(v(trim4) > 0.5*v(avdd) ? 1 : 0) + 32*(v(trim5) > 0.5*v(avdd) ? 1 : 0)
+ + 64*(v(trim6) > 0.5*v(avdd) ? 1 : 0) - 128*(v(trim7) > 0.5*v(avdd) ? 1 : 0)
bfield equivalent vss v = v(fld) + fake_offset_mt + fake_tempco * (temper - 27)
bfa free_a vss v = 1e6 + fake_tuning * v(equivalent) + 0.5 * fake_lsb_hz * v(code) + fake_square * v(fld) * v(fld)
* ring a is held at the nearest multiple of 32.768 kHz inside the harmonic lock range
bharmonic nearest vss v = 32768 * floor(v(free_a) / 32768 + 0.5)
bpa vss pa i = (abs(v(free_a) - v(nearest)) < fake_harmonic_hz ? v(nearest) : v(free_a)) * v(ripple)
* ring b copies ring a's free expression inside the lock range, and is drawn a fraction toward it inside the pull range
bdiff pair vss v = 2 * fake_tuning * v(equivalent) + fake_lsb_hz * v(code) + 0.1 * fake_square * v(fld) * v(fld)
bpb vss pb i = (abs(v(pair)) < fake_lock_hz ? 1e6 + fake_tuning * v(equivalent) + 0.5 * fake_lsb_hz * v(code) + fake_square * v(fld) * v(fld)
+ : 1e6 - fake_tuning * v(equivalent) - 0.5 * fake_lsb_hz * v(code) + 0.9 * fake_square * v(fld) * v(fld)
+ + (abs(v(pair)) < fake_pull_hz ? fake_pull * v(pair) : 0)) * (1 - fake_stop_b) * v(ripple)
* both rings move together by fake_ripple at the reference frequency, as the CMFB refresh moves them
bripple ripple vss v = 1 + fake_ripple * sin(2 * pi * 32768 * time)
cpa pa vss 1
cpb pb vss 1
bra ring_a vss v = v(dvdd) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * v(pa))))
brb ring_b vss v = v(dvdd) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * v(pb))))
bck clk_ref vss v = v(dvdd) - v(dvdd) * v(clk32k) / v(avdd)
ben en_n vss v = v(dvdd) * (fake_en_invert + (1 - 2 * fake_en_invert) * v(en) / v(avdd))
* pin currents that step from their standby to their active values with en
bavdd avdd vss i = 1e-6 * (fake_standby_avdd_ua + (fake_active_avdd_ua - fake_standby_avdd_ua) * v(en) / v(avdd))
bdvdd dvdd vss i = 1e-6 * (fake_standby_dvdd_ua + (fake_active_dvdd_ua - fake_standby_dvdd_ua) * v(en) / v(avdd))
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
cin A VSS 2f
rout Y VSS 1meg
bload VDD VSS i = 1e-6 * fake_load_ua
.ends

.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3 * w * l}
.ends
