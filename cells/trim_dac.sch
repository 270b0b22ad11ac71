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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -900 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 1 {name=p27 lab=dac_hi}
C {lab_pin.sym} 320 -930 0 1 {name=p28 lab=avdd}
C {lab_pin.sym} 280 -900 0 0 {name=p29 lab=pbias}
C {lab_pin.sym} 320 -900 0 1 {name=p30 lab=avdd}
T {half of the 1 uA span current} 360 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -900 0 0 {name=M5 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -870 0 1 {name=p31 lab=dac_hi}
C {lab_pin.sym} 620 -930 0 1 {name=p32 lab=avdd}
C {lab_pin.sym} 580 -900 0 0 {name=p33 lab=pbias}
C {lab_pin.sym} 620 -900 0 1 {name=p34 lab=avdd}
T {half of the 1 uA span current} 660 -920 0 0 0.2 0.2 {}
T {span resistor and midpoint} 900 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -850 0 0 {name=R1 w=2e-6 l=660e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -880 0 0 {name=p35 lab=dac_hi}
C {lab_pin.sym} 900 -820 0 0 {name=p36 lab=dac_mid}
T {0.45 Mohm half span, 1300 um2 for a 0.2 LSB midpoint} 930 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -700 0 0 {name=R2 w=2e-6 l=660e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -730 0 0 {name=p37 lab=dac_mid}
C {lab_pin.sym} 900 -670 0 0 {name=p38 lab=dac_lo}
T {matched to R1} 930 -710 0 0 0.2 0.2 {}
T {low end} 1300 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -800 0 0 {name=M6 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -770 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1320 -830 0 1 {name=p40 lab=dac_lo}
C {lab_pin.sym} 1280 -800 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 1320 -800 0 1 {name=p42 lab=avdd}
T {follower sets dac_lo near 1.37 V, body effect holds it within 40 mV over corners} 1360 -820 0 0 0.2 0.2 {}
T {bit inverters} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=p43 lab=tb0}
C {lab_pin.sym} 20 -510 0 1 {name=p44 lab=avdd}
C {lab_pin.sym} -20 -480 0 0 {name=p45 lab=t0}
C {lab_pin.sym} 20 -480 0 1 {name=p46 lab=avdd}
T {inverter, logic only} 60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=p47 lab=tb0}
C {lab_pin.sym} 20 -330 0 1 {name=p48 lab=vss}
C {lab_pin.sym} -20 -360 0 0 {name=p49 lab=t0}
C {lab_pin.sym} 20 -360 0 1 {name=p50 lab=vss}
T {inverter, logic only} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=p51 lab=tb1}
C {lab_pin.sym} 320 -510 0 1 {name=p52 lab=avdd}
C {lab_pin.sym} 280 -480 0 0 {name=p53 lab=t1}
C {lab_pin.sym} 320 -480 0 1 {name=p54 lab=avdd}
T {inverter, logic only} 360 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -360 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=p55 lab=tb1}
C {lab_pin.sym} 320 -330 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 280 -360 0 0 {name=p57 lab=t1}
C {lab_pin.sym} 320 -360 0 1 {name=p58 lab=vss}
T {inverter, logic only} 360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=p59 lab=tb2}
C {lab_pin.sym} 620 -510 0 1 {name=p60 lab=avdd}
C {lab_pin.sym} 580 -480 0 0 {name=p61 lab=t2}
C {lab_pin.sym} 620 -480 0 1 {name=p62 lab=avdd}
T {inverter, logic only} 660 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -360 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=p63 lab=tb2}
C {lab_pin.sym} 620 -330 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 580 -360 0 0 {name=p65 lab=t2}
C {lab_pin.sym} 620 -360 0 1 {name=p66 lab=vss}
T {inverter, logic only} 660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -480 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=p67 lab=tb3}
C {lab_pin.sym} 920 -510 0 1 {name=p68 lab=avdd}
C {lab_pin.sym} 880 -480 0 0 {name=p69 lab=t3}
C {lab_pin.sym} 920 -480 0 1 {name=p70 lab=avdd}
T {inverter, logic only} 960 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -360 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -390 0 1 {name=p71 lab=tb3}
C {lab_pin.sym} 920 -330 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 880 -360 0 0 {name=p73 lab=t3}
C {lab_pin.sym} 920 -360 0 1 {name=p74 lab=vss}
T {inverter, logic only} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=p75 lab=tb4}
C {lab_pin.sym} 1220 -510 0 1 {name=p76 lab=avdd}
C {lab_pin.sym} 1180 -480 0 0 {name=p77 lab=t4}
C {lab_pin.sym} 1220 -480 0 1 {name=p78 lab=avdd}
T {inverter, logic only} 1260 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -360 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=p79 lab=tb4}
C {lab_pin.sym} 1220 -330 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 1180 -360 0 0 {name=p81 lab=t4}
C {lab_pin.sym} 1220 -360 0 1 {name=p82 lab=vss}
T {inverter, logic only} 1260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=p83 lab=tb5}
C {lab_pin.sym} 1520 -510 0 1 {name=p84 lab=avdd}
C {lab_pin.sym} 1480 -480 0 0 {name=p85 lab=t5}
C {lab_pin.sym} 1520 -480 0 1 {name=p86 lab=avdd}
T {inverter, logic only} 1560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -360 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=p87 lab=tb5}
C {lab_pin.sym} 1520 -330 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 1480 -360 0 0 {name=p89 lab=t5}
C {lab_pin.sym} 1520 -360 0 1 {name=p90 lab=vss}
T {inverter, logic only} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=p91 lab=tb6}
C {lab_pin.sym} 1820 -510 0 1 {name=p92 lab=avdd}
C {lab_pin.sym} 1780 -480 0 0 {name=p93 lab=t6}
C {lab_pin.sym} 1820 -480 0 1 {name=p94 lab=avdd}
T {inverter, logic only} 1860 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -360 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=p95 lab=tb6}
C {lab_pin.sym} 1820 -330 0 1 {name=p96 lab=vss}
C {lab_pin.sym} 1780 -360 0 0 {name=p97 lab=t6}
C {lab_pin.sym} 1820 -360 0 1 {name=p98 lab=vss}
T {inverter, logic only} 1860 -380 0 0 0.2 0.2 {}
T {r-2r ladder} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R10 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=p99 lab=n0}
C {lab_pin.sym} 0 -70 0 0 {name=p100 lab=leg0}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 30 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R11 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p101 lab=leg0}
C {lab_pin.sym} 0 30 0 0 {name=p102 lab=sw0}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=p103 lab=sw0}
C {lab_pin.sym} 20 90 0 1 {name=p104 lab=dac_hi}
C {lab_pin.sym} -20 120 0 0 {name=p105 lab=tb0}
C {lab_pin.sym} 20 120 0 1 {name=p106 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M31 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p107 lab=sw0}
C {lab_pin.sym} 20 270 0 1 {name=p108 lab=dac_lo}
C {lab_pin.sym} -20 240 0 0 {name=p109 lab=tb0}
C {lab_pin.sym} 20 240 0 1 {name=p110 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -250 0 0 {name=R40 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -280 0 0 {name=p111 lab=n0}
C {lab_pin.sym} 150 -220 0 0 {name=p112 lab=n1}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R12 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 0 {name=p113 lab=n1}
C {lab_pin.sym} 300 -70 0 0 {name=p114 lab=leg1}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 330 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R13 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=p115 lab=leg1}
C {lab_pin.sym} 300 30 0 0 {name=p116 lab=sw1}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=M32 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=p117 lab=sw1}
C {lab_pin.sym} 320 90 0 1 {name=p118 lab=dac_hi}
C {lab_pin.sym} 280 120 0 0 {name=p119 lab=tb1}
C {lab_pin.sym} 320 120 0 1 {name=p120 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=p121 lab=sw1}
C {lab_pin.sym} 320 270 0 1 {name=p122 lab=dac_lo}
C {lab_pin.sym} 280 240 0 0 {name=p123 lab=tb1}
C {lab_pin.sym} 320 240 0 1 {name=p124 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 -250 0 0 {name=R41 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -280 0 0 {name=p125 lab=n1}
C {lab_pin.sym} 450 -220 0 0 {name=p126 lab=n2}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R14 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=p127 lab=n2}
C {lab_pin.sym} 600 -70 0 0 {name=p128 lab=leg2}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R15 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p129 lab=leg2}
C {lab_pin.sym} 600 30 0 0 {name=p130 lab=sw2}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=p131 lab=sw2}
C {lab_pin.sym} 620 90 0 1 {name=p132 lab=dac_hi}
C {lab_pin.sym} 580 120 0 0 {name=p133 lab=tb2}
C {lab_pin.sym} 620 120 0 1 {name=p134 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=p135 lab=sw2}
C {lab_pin.sym} 620 270 0 1 {name=p136 lab=dac_lo}
C {lab_pin.sym} 580 240 0 0 {name=p137 lab=tb2}
C {lab_pin.sym} 620 240 0 1 {name=p138 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 750 -250 0 0 {name=R42 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -280 0 0 {name=p139 lab=n2}
C {lab_pin.sym} 750 -220 0 0 {name=p140 lab=n3}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=R16 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 0 {name=p141 lab=n3}
C {lab_pin.sym} 900 -70 0 0 {name=p142 lab=leg3}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 930 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R17 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p143 lab=leg3}
C {lab_pin.sym} 900 30 0 0 {name=p144 lab=sw3}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 120 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=p145 lab=sw3}
C {lab_pin.sym} 920 90 0 1 {name=p146 lab=dac_hi}
C {lab_pin.sym} 880 120 0 0 {name=p147 lab=tb3}
C {lab_pin.sym} 920 120 0 1 {name=p148 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=p149 lab=sw3}
C {lab_pin.sym} 920 270 0 1 {name=p150 lab=dac_lo}
C {lab_pin.sym} 880 240 0 0 {name=p151 lab=tb3}
C {lab_pin.sym} 920 240 0 1 {name=p152 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 -250 0 0 {name=R43 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -280 0 0 {name=p153 lab=n3}
C {lab_pin.sym} 1050 -220 0 0 {name=p154 lab=n4}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1080 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -100 0 0 {name=R18 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=p155 lab=n4}
C {lab_pin.sym} 1200 -70 0 0 {name=p156 lab=leg4}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1230 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R19 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p157 lab=leg4}
C {lab_pin.sym} 1200 30 0 0 {name=p158 lab=sw4}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=M38 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=p159 lab=sw4}
C {lab_pin.sym} 1220 90 0 1 {name=p160 lab=dac_hi}
C {lab_pin.sym} 1180 120 0 0 {name=p161 lab=tb4}
C {lab_pin.sym} 1220 120 0 1 {name=p162 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 1260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M39 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=p163 lab=sw4}
C {lab_pin.sym} 1220 270 0 1 {name=p164 lab=dac_lo}
C {lab_pin.sym} 1180 240 0 0 {name=p165 lab=tb4}
C {lab_pin.sym} 1220 240 0 1 {name=p166 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 1260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 -250 0 0 {name=R44 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -280 0 0 {name=p167 lab=n4}
C {lab_pin.sym} 1350 -220 0 0 {name=p168 lab=n5}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -100 0 0 {name=R20 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 0 {name=p169 lab=n5}
C {lab_pin.sym} 1500 -70 0 0 {name=p170 lab=leg5}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1530 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R21 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=p171 lab=leg5}
C {lab_pin.sym} 1500 30 0 0 {name=p172 lab=sw5}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 120 0 0 {name=M40 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=p173 lab=sw5}
C {lab_pin.sym} 1520 90 0 1 {name=p174 lab=dac_hi}
C {lab_pin.sym} 1480 120 0 0 {name=p175 lab=tb5}
C {lab_pin.sym} 1520 120 0 1 {name=p176 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=M41 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=p177 lab=sw5}
C {lab_pin.sym} 1520 270 0 1 {name=p178 lab=dac_lo}
C {lab_pin.sym} 1480 240 0 0 {name=p179 lab=tb5}
C {lab_pin.sym} 1520 240 0 1 {name=p180 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 1560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 -250 0 0 {name=R45 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -280 0 0 {name=p181 lab=n5}
C {lab_pin.sym} 1650 -220 0 0 {name=p182 lab=n6}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=R22 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=p183 lab=n6}
C {lab_pin.sym} 1800 -70 0 0 {name=p184 lab=leg6}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1830 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R23 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p185 lab=leg6}
C {lab_pin.sym} 1800 30 0 0 {name=p186 lab=sw6}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 120 0 0 {name=M42 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 1 {name=p187 lab=sw6}
C {lab_pin.sym} 1820 90 0 1 {name=p188 lab=dac_hi}
C {lab_pin.sym} 1780 120 0 0 {name=p189 lab=tb6}
C {lab_pin.sym} 1820 120 0 1 {name=p190 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 1860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=M43 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=p191 lab=sw6}
C {lab_pin.sym} 1820 270 0 1 {name=p192 lab=dac_lo}
C {lab_pin.sym} 1780 240 0 0 {name=p193 lab=tb6}
C {lab_pin.sym} 1820 240 0 1 {name=p194 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 1860 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1950 -250 0 0 {name=R46 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -280 0 0 {name=p195 lab=n6}
C {lab_pin.sym} 1950 -220 0 0 {name=p196 lab=dac_out}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 1980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 -100 0 0 {name=R24 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -130 0 0 {name=p197 lab=dac_out}
C {lab_pin.sym} 2100 -70 0 0 {name=p198 lab=leg7}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 2130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=R25 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=p199 lab=leg7}
C {lab_pin.sym} 2100 30 0 0 {name=p200 lab=sw7}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} 2130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 120 0 0 {name=M44 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=p201 lab=sw7}
C {lab_pin.sym} 2120 90 0 1 {name=p202 lab=dac_hi}
C {lab_pin.sym} 2080 120 0 0 {name=p203 lab=t7}
C {lab_pin.sym} 2120 120 0 1 {name=p204 lab=avdd}
T {switch to dac_hi, far below 0.2% of 2R} 2160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 240 0 0 {name=M45 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=p205 lab=sw7}
C {lab_pin.sym} 2120 270 0 1 {name=p206 lab=dac_lo}
C {lab_pin.sym} 2080 240 0 0 {name=p207 lab=t7}
C {lab_pin.sym} 2120 240 0 1 {name=p208 lab=vss}
T {switch to dac_lo, far below 0.2% of 2R} 2160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=R50 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=p209 lab=n0}
C {lab_pin.sym} -300 -70 0 0 {name=p210 lab=term}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} -270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=R51 w=0.5e-6 l=15200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=p211 lab=term}
C {lab_pin.sym} -300 30 0 0 {name=p212 lab=dac_lo}
T {45 Mohm unit, 7600 um2, so the 0.9 Mohm span source is 2% of R} -270 -10 0 0 0.2 0.2 {}
