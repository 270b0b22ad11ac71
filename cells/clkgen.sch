v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk32k}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=en}
C {opin.sym} -300 -460 0 0 {name=p3 lab=phi1}
C {opin.sym} -300 -490 0 0 {name=p4 lab=phi1b}
C {opin.sym} -300 -520 0 0 {name=p5 lab=phi2}
C {opin.sym} -300 -550 0 0 {name=p6 lab=phi2b}
C {opin.sym} -300 -580 0 0 {name=p7 lab=hold}
C {opin.sym} -300 -610 0 0 {name=p8 lab=holdb}
C {iopin.sym} -300 -640 0 0 {name=p9 lab=avdd}
C {iopin.sym} -300 -670 0 0 {name=p10 lab=vss}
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
T {long channel limits crossbar current on the slow edge} 580 -80 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1580 -30 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 1580 30 0 1 {name=l22 lab=hx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MHN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l23 lab=en}
C {lab_pin.sym} 1580 0 0 1 {name=l24 lab=vss}
T {hold is asserted at once when en falls} 1620 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 lab=hx}
C {lab_pin.sym} 1840 30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MHN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l27 lab=endly}
C {lab_pin.sym} 1840 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 20 170 0 1 {name=l30 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MHP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=en}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 280 230 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 280 170 0 1 {name=l34 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MHP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l35 lab=endly}
C {lab_pin.sym} 280 200 0 1 {name=l36 lab=avdd}
C {lab_pin.sym} 540 170 0 1 {name=l37 lab=holdb}
C {lab_pin.sym} 540 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=IHBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 540 200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l41 lab=holdb}
C {lab_pin.sym} 800 170 0 1 {name=l42 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=IHBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 800 200 0 1 {name=l44 lab=avdd}
C {lab_pin.sym} 1060 170 0 1 {name=l45 lab=clkh}
C {lab_pin.sym} 1060 230 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=GXN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l47 lab=clk32k}
C {lab_pin.sym} 1060 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l49 lab=clkh}
C {lab_pin.sym} 1320 230 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=GXN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l51 lab=hold}
C {lab_pin.sym} 1320 200 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1580 230 0 1 {name=l53 lab=gx_1}
C {lab_pin.sym} 1580 170 0 1 {name=l54 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=GXP1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l55 lab=clk32k}
C {lab_pin.sym} 1580 200 0 1 {name=l56 lab=avdd}
C {lab_pin.sym} 1840 230 0 1 {name=l57 lab=clkh}
C {lab_pin.sym} 1840 170 0 1 {name=l58 lab=gx_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=GXP2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 1840 200 0 1 {name=l60 lab=avdd}
C {lab_pin.sym} 20 370 0 1 {name=l61 lab=p1}
C {lab_pin.sym} 20 430 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=G1N1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=clkh}
C {lab_pin.sym} 20 400 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 280 370 0 1 {name=l65 lab=p1}
C {lab_pin.sym} 280 430 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=G1N2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l67 lab=phi2}
C {lab_pin.sym} 280 400 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 540 430 0 1 {name=l69 lab=g1_1}
C {lab_pin.sym} 540 370 0 1 {name=l70 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=G1P1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l71 lab=clkh}
C {lab_pin.sym} 540 400 0 1 {name=l72 lab=avdd}
C {lab_pin.sym} 800 430 0 1 {name=l73 lab=p1}
C {lab_pin.sym} 800 370 0 1 {name=l74 lab=g1_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=G1P2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l75 lab=phi2}
C {lab_pin.sym} 800 400 0 1 {name=l76 lab=avdd}
C {lab_pin.sym} 1060 370 0 1 {name=l77 lab=p2}
C {lab_pin.sym} 1060 430 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=G2N1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=clk32k}
C {lab_pin.sym} 1060 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1320 370 0 1 {name=l81 lab=p2}
C {lab_pin.sym} 1320 430 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=G2N2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l83 lab=phi1}
C {lab_pin.sym} 1320 400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1580 370 0 1 {name=l85 lab=p2}
C {lab_pin.sym} 1580 430 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=G2N3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l87 lab=hold}
C {lab_pin.sym} 1580 400 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1840 430 0 1 {name=l89 lab=g2_1}
C {lab_pin.sym} 1840 370 0 1 {name=l90 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=G2P1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l91 lab=clk32k}
C {lab_pin.sym} 1840 400 0 1 {name=l92 lab=avdd}
C {lab_pin.sym} 20 630 0 1 {name=l93 lab=g2_2}
C {lab_pin.sym} 20 570 0 1 {name=l94 lab=g2_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=G2P2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=phi1}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=avdd}
C {lab_pin.sym} 280 630 0 1 {name=l97 lab=p2}
C {lab_pin.sym} 280 570 0 1 {name=l98 lab=g2_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=G2P3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l99 lab=hold}
C {lab_pin.sym} 280 600 0 1 {name=l100 lab=avdd}
C {sg13g2_pr/rhigh.sym} 520 600 0 0 {name=RD1 w=0.5e-6 l=154e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 520 630 0 0 {name=l102 lab=r1}
T {500 kOhm and 0.5 pF give about 170 ns of gap} 560 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CD1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l103 lab=r1}
C {lab_pin.sym} 780 630 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1060 570 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 1060 630 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=ID1N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l107 lab=r1}
C {lab_pin.sym} 1060 600 0 1 {name=l108 lab=vss}
T {long channel limits crossbar current} 1100 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l109 lab=x1}
C {lab_pin.sym} 1320 570 0 1 {name=l110 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=ID1P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l111 lab=r1}
C {lab_pin.sym} 1320 600 0 1 {name=l112 lab=avdd}
C {lab_pin.sym} 1580 570 0 1 {name=l113 lab=phi1}
C {lab_pin.sym} 1580 630 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 600 0 0 {name=IB1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l115 lab=x1}
C {lab_pin.sym} 1580 600 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1840 630 0 1 {name=l117 lab=phi1}
C {lab_pin.sym} 1840 570 0 1 {name=l118 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 600 0 0 {name=IB1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l119 lab=x1}
C {lab_pin.sym} 1840 600 0 1 {name=l120 lab=avdd}
C {lab_pin.sym} 20 770 0 1 {name=l121 lab=phi1b}
C {lab_pin.sym} 20 830 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=IC1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=phi1}
C {lab_pin.sym} 20 800 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 280 830 0 1 {name=l125 lab=phi1b}
C {lab_pin.sym} 280 770 0 1 {name=l126 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=IC1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l127 lab=phi1}
C {lab_pin.sym} 280 800 0 1 {name=l128 lab=avdd}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=RD2 w=0.5e-6 l=154e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l129 lab=p2}
C {lab_pin.sym} 520 830 0 0 {name=l130 lab=r2}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CD2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l131 lab=r2}
C {lab_pin.sym} 780 830 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1060 770 0 1 {name=l133 lab=x2}
C {lab_pin.sym} 1060 830 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=ID2N l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l135 lab=r2}
C {lab_pin.sym} 1060 800 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1320 830 0 1 {name=l137 lab=x2}
C {lab_pin.sym} 1320 770 0 1 {name=l138 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=ID2P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l139 lab=r2}
C {lab_pin.sym} 1320 800 0 1 {name=l140 lab=avdd}
C {lab_pin.sym} 1580 770 0 1 {name=l141 lab=phi2}
C {lab_pin.sym} 1580 830 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=IB2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l143 lab=x2}
C {lab_pin.sym} 1580 800 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1840 830 0 1 {name=l145 lab=phi2}
C {lab_pin.sym} 1840 770 0 1 {name=l146 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 800 0 0 {name=IB2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 800 0 0 {name=l147 lab=x2}
C {lab_pin.sym} 1840 800 0 1 {name=l148 lab=avdd}
C {lab_pin.sym} 20 970 0 1 {name=l149 lab=phi2b}
C {lab_pin.sym} 20 1030 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=IC2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l151 lab=phi2}
C {lab_pin.sym} 20 1000 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 280 1030 0 1 {name=l153 lab=phi2b}
C {lab_pin.sym} 280 970 0 1 {name=l154 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=IC2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l155 lab=phi2}
C {lab_pin.sym} 280 1000 0 1 {name=l156 lab=avdd}
