v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=t0}
C {ipin.sym} -400 -770 0 0 {name=p2 lab=t1}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=t2}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=t3}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=t5}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=t6}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=t7}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=en}
C {opin.sym} -250 -800 0 0 {name=p10 lab=dac_out}
C {opin.sym} -250 -770 0 0 {name=p11 lab=dac_mid}
C {ipin.sym} -400 -530 0 0 {name=p12 lab=vbn}
C {iopin.sym} -400 -480 0 0 {name=p13 lab=avdd}
C {iopin.sym} -400 -450 0 0 {name=p14 lab=vss}
T {span current} 0 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=p15 lab=mirror}
C {lab_pin.sym} 20 -670 0 1 {name=p16 lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} 20 -700 0 1 {name=p18 lab=vss}
T {0.5 uA from vbn, l=8u as in bias} 60 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=p19 lab=pbias}
C {lab_pin.sym} 20 -770 0 1 {name=p20 lab=mirror}
C {lab_pin.sym} -20 -800 0 0 {name=p21 lab=en}
C {lab_pin.sym} 20 -800 0 1 {name=p22 lab=vss}
T {enable switch in the diode branch} 60 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=p23 lab=pbias}
C {lab_pin.sym} 20 -930 0 1 {name=p24 lab=avdd}
C {lab_pin.sym} -20 -900 0 0 {name=p25 lab=pbias}
C {lab_pin.sym} 20 -900 0 1 {name=p26 lab=avdd}
T {0.5 uA diode, 4 um per uA} 60 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -900 0 0 {name=M4 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=p27 lab=ref_hi}
C {lab_pin.sym} 320 -930 0 1 {name=p28 lab=avdd}
C {lab_pin.sym} 280 -900 0 0 {name=p29 lab=pbias}
C {lab_pin.sym} 320 -900 0 1 {name=p30 lab=avdd}
T {0.375 uA span current} 360 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -900 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -870 0 1 {name=p31 lab=dac_hi}
C {lab_pin.sym} 620 -930 0 1 {name=p32 lab=avdd}
C {lab_pin.sym} 580 -900 0 0 {name=p33 lab=pbias}
C {lab_pin.sym} 620 -900 0 1 {name=p34 lab=avdd}
T {1 uA covers the follower, 0.38 uA peak ladder and 0.19 uA midpoint loads} 660 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=M6 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 1 {name=p35 lab=dac_lo}
C {lab_pin.sym} 920 -930 0 1 {name=p36 lab=avdd}
C {lab_pin.sym} 880 -900 0 0 {name=p37 lab=pbias}
C {lab_pin.sym} 920 -900 0 1 {name=p38 lab=avdd}
T {0.5 uA keeps the low shunt on with no ladder current} 960 -920 0 0 0.2 0.2 {}
T {span reference} 1200 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -850 0 0 {name=R1 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -880 0 0 {name=p39 lab=ref_hi}
C {lab_pin.sym} 1200 -820 0 0 {name=p40 lab=ref_lo}
T {one ladder unit, 0.375 uA x 2.37 Mohm = 0.94 V span} 1230 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -850 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -820 0 1 {name=p41 lab=ref_lo}
C {lab_pin.sym} 1520 -880 0 1 {name=p42 lab=dac_lo}
C {lab_pin.sym} 1480 -850 0 0 {name=p43 lab=ref_lo}
C {lab_pin.sym} 1520 -850 0 1 {name=p44 lab=dac_lo}
T {replica of M8 at 0.25 uA, own well} 1560 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -700 0 0 {name=M9 l=8u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=p45 lab=ref_lo}
C {lab_pin.sym} 1520 -670 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 1480 -700 0 0 {name=p47 lab=vbn}
C {lab_pin.sym} 1520 -700 0 1 {name=p48 lab=vss}
T {0.625 uA, span current plus replica} 1560 -720 0 0 0.2 0.2 {}
T {high end follower} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=p49 lab=shunt_hi}
C {lab_pin.sym} 20 -570 0 1 {name=p50 lab=dac_hi}
C {lab_pin.sym} -20 -540 0 0 {name=p51 lab=ref_hi}
C {lab_pin.sym} 20 -540 0 1 {name=p52 lab=dac_hi}
T {0.25 uA, own well so that its vsg matches M7} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -540 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=p53 lab=dac_hi}
C {lab_pin.sym} 320 -510 0 1 {name=p54 lab=vss}
C {lab_pin.sym} 280 -540 0 0 {name=p55 lab=shunt_hi}
C {lab_pin.sym} 320 -540 0 1 {name=p56 lab=vss}
T {shunt, sinks up to 0.8 uA} 360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -420 0 0 {name=M11 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=p57 lab=shunt_hi}
C {lab_pin.sym} 20 -390 0 1 {name=p58 lab=vss}
C {lab_pin.sym} -20 -420 0 0 {name=p59 lab=vbn}
C {lab_pin.sym} 20 -420 0 1 {name=p60 lab=vss}
T {0.25 uA follower bias} 60 -440 0 0 0.2 0.2 {}
T {low end follower} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -540 0 0 {name=M12 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=p61 lab=shunt_lo}
C {lab_pin.sym} 720 -570 0 1 {name=p62 lab=dac_lo}
C {lab_pin.sym} 680 -540 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 720 -540 0 1 {name=p64 lab=avdd}
T {gate at vss sets dac_lo near 1.32 V, body effect holds it within 40 mV over corners} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -540 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=p65 lab=dac_lo}
C {lab_pin.sym} 1020 -510 0 1 {name=p66 lab=vss}
C {lab_pin.sym} 980 -540 0 0 {name=p67 lab=shunt_lo}
C {lab_pin.sym} 1020 -540 0 1 {name=p68 lab=vss}
T {shunt, sinks up to 0.8 uA} 1060 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -420 0 0 {name=M14 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=p69 lab=shunt_lo}
C {lab_pin.sym} 720 -390 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 680 -420 0 0 {name=p71 lab=vbn}
C {lab_pin.sym} 720 -420 0 1 {name=p72 lab=vss}
T {0.25 uA follower bias} 760 -440 0 0 0.2 0.2 {}
T {follower compensation} 2100 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -850 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -880 0 0 {name=p73 lab=shunt_hi}
C {lab_pin.sym} 2100 -820 0 0 {name=p74 lab=dac_hi}
T {0.34 pF miller cap, the shunt gate and the rail are both high impedance} 2130 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 0 {name=p75 lab=shunt_lo}
C {lab_pin.sym} 2100 -670 0 0 {name=p76 lab=dac_lo}
T {0.34 pF miller cap, as C1} 2130 -710 0 0 0.2 0.2 {}
T {msb inverter} 1400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -540 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=p77 lab=t7_inverted}
C {lab_pin.sym} 1420 -570 0 1 {name=p78 lab=avdd}
C {lab_pin.sym} 1380 -540 0 0 {name=p79 lab=t7}
C {lab_pin.sym} 1420 -540 0 1 {name=p80 lab=avdd}
T {logic only} 1460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -420 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 1 {name=p81 lab=t7_inverted}
C {lab_pin.sym} 1420 -390 0 1 {name=p82 lab=vss}
C {lab_pin.sym} 1380 -420 0 0 {name=p83 lab=t7}
C {lab_pin.sym} 1420 -420 0 1 {name=p84 lab=vss}
T {logic only} 1460 -440 0 0 0.2 0.2 {}
T {output midpoint} 1800 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -850 0 0 {name=R2 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -880 0 0 {name=p85 lab=dac_hi}
C {lab_pin.sym} 1800 -820 0 0 {name=p86 lab=dac_out}
T {ladder unit} 1830 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -700 0 0 {name=R3 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -730 0 0 {name=p87 lab=dac_out}
C {lab_pin.sym} 1800 -670 0 0 {name=p88 lab=dac_lo}
T {ladder unit} 1830 -710 0 0 0.2 0.2 {}
T {r-2r ladder, output falls as the code rises} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R10 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=p89 lab=n0}
C {lab_pin.sym} 0 -70 0 0 {name=p90 lab=leg0}
T {2.37 Mohm unit, 400 um2 for matching} 30 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R11 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p91 lab=leg0}
C {lab_pin.sym} 0 30 0 0 {name=p92 lab=sw0}
T {2.37 Mohm unit, 400 um2 for matching} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=p93 lab=sw0}
C {lab_pin.sym} 20 90 0 1 {name=p94 lab=dac_hi}
C {lab_pin.sym} -20 120 0 0 {name=p95 lab=t0}
C {lab_pin.sym} 20 120 0 1 {name=p96 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p97 lab=sw0}
C {lab_pin.sym} 20 270 0 1 {name=p98 lab=dac_lo}
C {lab_pin.sym} -20 240 0 0 {name=p99 lab=t0}
C {lab_pin.sym} 20 240 0 1 {name=p100 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -250 0 0 {name=R40 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -280 0 0 {name=p101 lab=n0}
C {lab_pin.sym} 150 -220 0 0 {name=p102 lab=n1}
T {2.37 Mohm unit, 400 um2 for matching} 180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R12 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=p103 lab=n1}
C {lab_pin.sym} 300 -70 0 0 {name=p104 lab=leg1}
T {2.37 Mohm unit, 400 um2 for matching} 330 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R13 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=p105 lab=leg1}
C {lab_pin.sym} 300 30 0 0 {name=p106 lab=sw1}
T {2.37 Mohm unit, 400 um2 for matching} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=p107 lab=sw1}
C {lab_pin.sym} 320 90 0 1 {name=p108 lab=dac_hi}
C {lab_pin.sym} 280 120 0 0 {name=p109 lab=t1}
C {lab_pin.sym} 320 120 0 1 {name=p110 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=p111 lab=sw1}
C {lab_pin.sym} 320 270 0 1 {name=p112 lab=dac_lo}
C {lab_pin.sym} 280 240 0 0 {name=p113 lab=t1}
C {lab_pin.sym} 320 240 0 1 {name=p114 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 -250 0 0 {name=R41 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -280 0 0 {name=p115 lab=n1}
C {lab_pin.sym} 450 -220 0 0 {name=p116 lab=n2}
T {2.37 Mohm unit, 400 um2 for matching} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R14 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=p117 lab=n2}
C {lab_pin.sym} 600 -70 0 0 {name=p118 lab=leg2}
T {2.37 Mohm unit, 400 um2 for matching} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R15 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p119 lab=leg2}
C {lab_pin.sym} 600 30 0 0 {name=p120 lab=sw2}
T {2.37 Mohm unit, 400 um2 for matching} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=p121 lab=sw2}
C {lab_pin.sym} 620 90 0 1 {name=p122 lab=dac_hi}
C {lab_pin.sym} 580 120 0 0 {name=p123 lab=t2}
C {lab_pin.sym} 620 120 0 1 {name=p124 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=M35 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=p125 lab=sw2}
C {lab_pin.sym} 620 270 0 1 {name=p126 lab=dac_lo}
C {lab_pin.sym} 580 240 0 0 {name=p127 lab=t2}
C {lab_pin.sym} 620 240 0 1 {name=p128 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 750 -250 0 0 {name=R42 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -280 0 0 {name=p129 lab=n2}
C {lab_pin.sym} 750 -220 0 0 {name=p130 lab=n3}
T {2.37 Mohm unit, 400 um2 for matching} 780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=R16 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=p131 lab=n3}
C {lab_pin.sym} 900 -70 0 0 {name=p132 lab=leg3}
T {2.37 Mohm unit, 400 um2 for matching} 930 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R17 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p133 lab=leg3}
C {lab_pin.sym} 900 30 0 0 {name=p134 lab=sw3}
T {2.37 Mohm unit, 400 um2 for matching} 930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 120 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=p135 lab=sw3}
C {lab_pin.sym} 920 90 0 1 {name=p136 lab=dac_hi}
C {lab_pin.sym} 880 120 0 0 {name=p137 lab=t3}
C {lab_pin.sym} 920 120 0 1 {name=p138 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=M37 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=p139 lab=sw3}
C {lab_pin.sym} 920 270 0 1 {name=p140 lab=dac_lo}
C {lab_pin.sym} 880 240 0 0 {name=p141 lab=t3}
C {lab_pin.sym} 920 240 0 1 {name=p142 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 -250 0 0 {name=R43 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -280 0 0 {name=p143 lab=n3}
C {lab_pin.sym} 1050 -220 0 0 {name=p144 lab=n4}
T {2.37 Mohm unit, 400 um2 for matching} 1080 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -100 0 0 {name=R18 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=p145 lab=n4}
C {lab_pin.sym} 1200 -70 0 0 {name=p146 lab=leg4}
T {2.37 Mohm unit, 400 um2 for matching} 1230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R19 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p147 lab=leg4}
C {lab_pin.sym} 1200 30 0 0 {name=p148 lab=sw4}
T {2.37 Mohm unit, 400 um2 for matching} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=p149 lab=sw4}
C {lab_pin.sym} 1220 90 0 1 {name=p150 lab=dac_hi}
C {lab_pin.sym} 1180 120 0 0 {name=p151 lab=t4}
C {lab_pin.sym} 1220 120 0 1 {name=p152 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 1260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M39 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=p153 lab=sw4}
C {lab_pin.sym} 1220 270 0 1 {name=p154 lab=dac_lo}
C {lab_pin.sym} 1180 240 0 0 {name=p155 lab=t4}
C {lab_pin.sym} 1220 240 0 1 {name=p156 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 1260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 -250 0 0 {name=R44 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -280 0 0 {name=p157 lab=n4}
C {lab_pin.sym} 1350 -220 0 0 {name=p158 lab=n5}
T {2.37 Mohm unit, 400 um2 for matching} 1380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -100 0 0 {name=R20 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=p159 lab=n5}
C {lab_pin.sym} 1500 -70 0 0 {name=p160 lab=leg5}
T {2.37 Mohm unit, 400 um2 for matching} 1530 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R21 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=p161 lab=leg5}
C {lab_pin.sym} 1500 30 0 0 {name=p162 lab=sw5}
T {2.37 Mohm unit, 400 um2 for matching} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 120 0 0 {name=M40 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=p163 lab=sw5}
C {lab_pin.sym} 1520 90 0 1 {name=p164 lab=dac_hi}
C {lab_pin.sym} 1480 120 0 0 {name=p165 lab=t5}
C {lab_pin.sym} 1520 120 0 1 {name=p166 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=p167 lab=sw5}
C {lab_pin.sym} 1520 270 0 1 {name=p168 lab=dac_lo}
C {lab_pin.sym} 1480 240 0 0 {name=p169 lab=t5}
C {lab_pin.sym} 1520 240 0 1 {name=p170 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 1560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 -250 0 0 {name=R45 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -280 0 0 {name=p171 lab=n5}
C {lab_pin.sym} 1650 -220 0 0 {name=p172 lab=n6}
T {2.37 Mohm unit, 400 um2 for matching} 1680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=R22 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=p173 lab=n6}
C {lab_pin.sym} 1800 -70 0 0 {name=p174 lab=leg6}
T {2.37 Mohm unit, 400 um2 for matching} 1830 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R23 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p175 lab=leg6}
C {lab_pin.sym} 1800 30 0 0 {name=p176 lab=sw6}
T {2.37 Mohm unit, 400 um2 for matching} 1830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 120 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=p177 lab=sw6}
C {lab_pin.sym} 1820 90 0 1 {name=p178 lab=dac_hi}
C {lab_pin.sym} 1780 120 0 0 {name=p179 lab=t6}
C {lab_pin.sym} 1820 120 0 1 {name=p180 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 1860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=M43 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=p181 lab=sw6}
C {lab_pin.sym} 1820 270 0 1 {name=p182 lab=dac_lo}
C {lab_pin.sym} 1780 240 0 0 {name=p183 lab=t6}
C {lab_pin.sym} 1820 240 0 1 {name=p184 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 1860 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1950 -250 0 0 {name=R46 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -280 0 0 {name=p185 lab=n6}
C {lab_pin.sym} 1950 -220 0 0 {name=p186 lab=dac_mid}
T {2.37 Mohm unit, 400 um2 for matching} 1980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 -100 0 0 {name=R24 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -130 0 0 {name=p187 lab=dac_mid}
C {lab_pin.sym} 2100 -70 0 0 {name=p188 lab=leg7}
T {2.37 Mohm unit, 400 um2 for matching} 2130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=R25 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=p189 lab=leg7}
C {lab_pin.sym} 2100 30 0 0 {name=p190 lab=sw7}
T {2.37 Mohm unit, 400 um2 for matching} 2130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 120 0 0 {name=M44 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=p191 lab=sw7}
C {lab_pin.sym} 2120 90 0 1 {name=p192 lab=dac_hi}
C {lab_pin.sym} 2080 120 0 0 {name=p193 lab=t7_inverted}
C {lab_pin.sym} 2120 120 0 1 {name=p194 lab=avdd}
T {switch to dac_hi, below 0.2% of 2R} 2160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 240 0 0 {name=M45 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=p195 lab=sw7}
C {lab_pin.sym} 2120 270 0 1 {name=p196 lab=dac_lo}
C {lab_pin.sym} 2080 240 0 0 {name=p197 lab=t7_inverted}
C {lab_pin.sym} 2120 240 0 1 {name=p198 lab=vss}
T {switch to dac_lo, below 0.2% of 2R} 2160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=R50 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=p199 lab=n0}
C {lab_pin.sym} -300 -70 0 0 {name=p200 lab=term}
T {2.37 Mohm unit, 400 um2 for matching} -270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=R51 w=0.5e-6 l=800e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=p201 lab=term}
C {lab_pin.sym} -300 30 0 0 {name=p202 lab=dac_hi}
T {2.37 Mohm unit, 400 um2 for matching} -270 -10 0 0 0.2 0.2 {}
