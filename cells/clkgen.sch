v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk32k}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=en}
C {opin.sym} -300 -460 0 0 {name=p3 lab=phi1b}
C {opin.sym} -300 -490 0 0 {name=p4 lab=phi2b}
C {opin.sym} -300 -520 0 0 {name=p5 lab=hold}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=avdd}
C {iopin.sym} -300 -580 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=REN w=0.5e-6 l=4630e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=en}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=enr}
T {15 MOhm and 3 pF hold the cmfb for about 30 us while bias settles} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CEN model=cap_cmim w=44.5e-6 l=44.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=enr}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=enx}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=IEN1N l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=enr}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {long channel limits crossbar current on the slow edge} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 30 0 1 {name=l9 lab=enx}
C {lab_pin.sym} 800 -30 0 1 {name=l10 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=IEN1P l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=enr}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=avdd}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=endly}
C {lab_pin.sym} 1060 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=IEN2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=enx}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=endly}
C {lab_pin.sym} 1320 -30 0 1 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=IEN2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l19 lab=enx}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=hx}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=en}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {hold is asserted at once when en falls} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l25 lab=hx}
C {lab_pin.sym} 280 230 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MHN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l27 lab=endly}
C {lab_pin.sym} 280 200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 540 170 0 1 {name=l30 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MHP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l31 lab=en}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 800 230 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 800 170 0 1 {name=l34 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MHP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l35 lab=endly}
C {lab_pin.sym} 800 200 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RD w=0.5e-6 l=154e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=clk32k}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=clkr}
T {500 kOhm and 0.5 pF set the gap at both clock edges} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l39 lab=clkr}
C {lab_pin.sym} 260 430 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 540 370 0 1 {name=l41 lab=clkdb}
C {lab_pin.sym} 540 430 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=IDN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l43 lab=clkr}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
T {long channel limits crossbar current} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 430 0 1 {name=l45 lab=clkdb}
C {lab_pin.sym} 800 370 0 1 {name=l46 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=IDP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l47 lab=clkr}
C {lab_pin.sym} 800 400 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 1060 370 0 1 {name=l49 lab=clkd}
C {lab_pin.sym} 1060 430 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=IDBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l51 lab=clkdb}
C {lab_pin.sym} 1060 400 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1320 430 0 1 {name=l53 lab=clkd}
C {lab_pin.sym} 1320 370 0 1 {name=l54 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=IDBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l55 lab=clkdb}
C {lab_pin.sym} 1320 400 0 1 {name=l56 lab=avdd}
C {lab_pin.sym} 1580 370 0 1 {name=l57 lab=clkb}
C {lab_pin.sym} 1580 430 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=ICBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l59 lab=clk32k}
C {lab_pin.sym} 1580 400 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1840 430 0 1 {name=l61 lab=clkb}
C {lab_pin.sym} 1840 370 0 1 {name=l62 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=ICBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l63 lab=clk32k}
C {lab_pin.sym} 1840 400 0 1 {name=l64 lab=avdd}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=phi1b}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=g1n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=G1N1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=clk32k}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {phase 1 while clk32k and its delay are high, and during hold} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 570 0 1 {name=l69 lab=g1n}
C {lab_pin.sym} 280 630 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=G1N2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l71 lab=clkd}
C {lab_pin.sym} 280 600 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 540 570 0 1 {name=l73 lab=phi1b}
C {lab_pin.sym} 540 630 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=G1N3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l75 lab=hold}
C {lab_pin.sym} 540 600 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 800 630 0 1 {name=l77 lab=g1p}
C {lab_pin.sym} 800 570 0 1 {name=l78 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=G1P1 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l79 lab=clk32k}
C {lab_pin.sym} 800 600 0 1 {name=l80 lab=avdd}
T {1 um gates soften the phase edges, 0.5 um stopped a tt run at a phase edge} 820 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=g1p}
C {lab_pin.sym} 1060 570 0 1 {name=l82 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=G1P2 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l83 lab=clkd}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=avdd}
C {lab_pin.sym} 1320 630 0 1 {name=l85 lab=phi1b}
C {lab_pin.sym} 1320 570 0 1 {name=l86 lab=g1p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=G1P3 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 1320 600 0 1 {name=l88 lab=avdd}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=phi2b}
C {lab_pin.sym} 20 830 0 1 {name=l90 lab=g2n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=G2N1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l91 lab=clkb}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=vss}
T {phase 2 while clk32k and its delay are low, and during hold} 40 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 770 0 1 {name=l93 lab=g2n}
C {lab_pin.sym} 280 830 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=G2N2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l95 lab=clkdb}
C {lab_pin.sym} 280 800 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 540 770 0 1 {name=l97 lab=phi2b}
C {lab_pin.sym} 540 830 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=G2N3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l99 lab=hold}
C {lab_pin.sym} 540 800 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 800 830 0 1 {name=l101 lab=g2p}
C {lab_pin.sym} 800 770 0 1 {name=l102 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=G2P1 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l103 lab=clkb}
C {lab_pin.sym} 800 800 0 1 {name=l104 lab=avdd}
C {lab_pin.sym} 1060 830 0 1 {name=l105 lab=g2p}
C {lab_pin.sym} 1060 770 0 1 {name=l106 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=G2P2 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l107 lab=clkdb}
C {lab_pin.sym} 1060 800 0 1 {name=l108 lab=avdd}
C {lab_pin.sym} 1320 830 0 1 {name=l109 lab=phi2b}
C {lab_pin.sym} 1320 770 0 1 {name=l110 lab=g2p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=G2P3 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l111 lab=hold}
C {lab_pin.sym} 1320 800 0 1 {name=l112 lab=avdd}
T {wire estimate on nodes that float while their switches are off, without which ngspice stops at the clock edges} 0 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CW0 m=1 value=5f}
C {lab_pin.sym} 0 770 0 0 {name=lw0a lab=g1n}
C {lab_pin.sym} 0 830 0 0 {name=lw0b lab=vss}
C {devices/capa.sym} 120 800 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 120 770 0 0 {name=lw1a lab=g1p}
C {lab_pin.sym} 120 830 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 240 800 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 240 770 0 0 {name=lw2a lab=g2n}
C {lab_pin.sym} 240 830 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 360 800 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 360 770 0 0 {name=lw3a lab=g2p}
C {lab_pin.sym} 360 830 0 0 {name=lw3b lab=vss}
C {devices/capa.sym} 480 800 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 480 770 0 0 {name=lw4a lab=hx}
C {lab_pin.sym} 480 830 0 0 {name=lw4b lab=vss}
