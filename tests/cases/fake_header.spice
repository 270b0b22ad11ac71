* stand-in for the sign-off header: no kit models are needed by the behavioural converter
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param dvdd=1.2
.param fake_tuning=800 fake_offset_mt=7.3 fake_tempco=0.02 fake_lsb_hz=800 fake_square=1 fake_stop_b=0 fake_en_invert=1
+ fake_lock_hz=0 fake_pull_hz=0 fake_pull=0 fake_harmonic_hz=0 fake_ripple=0
.param fake_standby_avdd_ua=0 fake_active_avdd_ua=0 fake_standby_dvdd_ua=0 fake_active_dvdd_ua=0 fake_load_ua=0
