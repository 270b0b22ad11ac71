* converter with its bench sources, beside the avdd source of the including file
.param field_mt=0
.param t_en=5u
.param tref={1/32768}

vdvdd dvdd 0 {dvdd}
.include reference.inc

vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5*tref-5n} {tref})
rclk clk_src clk32k 1k
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100n} {vdd})
ren en_src en 1k

vt0 t0_src 0 dc 0
vt1 t1_src 0 dc 0
vt2 t2_src 0 dc 0
vt3 t3_src 0 dc 0
vt4 t4_src 0 dc 0
vt5 t5_src 0 dc 0
vt6 t6_src 0 dc 0
vt7 t7_src 0 dc 0
rt0 t0_src trim0 10k
rt1 t1_src trim1 10k
rt2 t2_src trim2 10k
rt3 t3_src trim3 10k
rt4 t4_src trim4 10k
rt5 t5_src trim5 10k
rt6 t6_src trim6 10k
rt7 t7_src trim7 10k

xdut avdd dvdd 0 en ibias clk32k trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ring_a ring_b clk_ref en_n brovik
