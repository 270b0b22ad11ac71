v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -400 0 0 {name=p1 lab=outp}
C {opin.sym} -300 -430 0 0 {name=p2 lab=outn}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -490 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -520 0 0 {name=p5 lab=nullp}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=nulln}
C {iopin.sym} -300 -580 0 0 {name=p7 lab=d1}
C {iopin.sym} -300 -610 0 0 {name=p8 lab=d2}
C {ipin.sym} -300 -640 0 0 {name=p9 lab=cmc}
C {ipin.sym} -300 -670 0 0 {name=p10 lab=vtop}
C {ipin.sym} -300 -700 0 0 {name=p11 lab=vcp}
C {ipin.sym} -300 -730 0 0 {name=p12 lab=vcn}
C {ipin.sym} -300 -760 0 0 {name=p13 lab=vbn}
C {ipin.sym} -300 -790 0 0 {name=p14 lab=en}
C {iopin.sym} -300 -820 0 0 {name=p15 lab=avdd}
C {iopin.sym} -300 -850 0 0 {name=p16 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mtfp_1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MTFPa l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vtop}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {3 uA fixed at 0.5 V overdrive, 1800 um2 with the cmfb part for matching} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=mtfp_2}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=mtfp_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MTFPb l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vtop}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=mtfp_3}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=mtfp_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MTFPc l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=vtop}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=avdd}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=foldp}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=mtfp_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MTFPd l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vtop}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=mtcp_1}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MTCPa l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=cmc}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=avdd}
T {1 uA cmfb part, same unit as the fixed part} 1100 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=mtcp_2}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=mtcp_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MTCPb l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=cmc}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=avdd}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=mtcp_3}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=mtcp_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MTCPc l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=cmc}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=foldp}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=mtcp_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MTCPd l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=cmc}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=foldp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MCPP l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=avdd}
T {weak inversion cascode, 0.15 V saturation} 60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 170 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=d1}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MCNP l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=vcn}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vss}
T {3x the bias replica, weak inversion} 320 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l41 lab=mip_1}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MIPa l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vss}
T {gm 4.3 uS at 0.75 uA, 325 um2 for offset} 580 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=mip_2}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=mip_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MIPb l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=mip_3}
C {lab_pin.sym} 1060 230 0 1 {name=l50 lab=mip_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MIPc l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l53 lab=mip_4}
C {lab_pin.sym} 1320 230 0 1 {name=l54 lab=mip_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MIPd l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=inn}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1580 170 0 1 {name=l57 lab=foldp}
C {lab_pin.sym} 1580 230 0 1 {name=l58 lab=mip_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MIPe l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 1580 200 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1840 170 0 1 {name=l61 lab=foldp}
C {lab_pin.sym} 1840 230 0 1 {name=l62 lab=nsp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MNP l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l63 lab=nullp}
C {lab_pin.sym} 1840 200 0 1 {name=l64 lab=vss}
T {weak inversion so gm R_deg is about 45} 1880 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=msp_1}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MSPa l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {0.2 uA as five unit lengths in series} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l69 lab=msp_2}
C {lab_pin.sym} 280 430 0 1 {name=l70 lab=msp_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MSPb l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 280 400 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 540 370 0 1 {name=l73 lab=msp_3}
C {lab_pin.sym} 540 430 0 1 {name=l74 lab=msp_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MSPc l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 540 400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 800 370 0 1 {name=l77 lab=msp_4}
C {lab_pin.sym} 800 430 0 1 {name=l78 lab=msp_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MSPd l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 800 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1060 370 0 1 {name=l81 lab=nsp}
C {lab_pin.sym} 1060 430 0 1 {name=l82 lab=msp_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MSPe l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1060 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CP model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l85 lab=avdd}
C {lab_pin.sym} 1300 430 0 0 {name=l86 lab=outp}
T {10 pF dominant pole} 1340 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 430 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 1580 370 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MUP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l89 lab=en}
C {lab_pin.sym} 1580 400 0 1 {name=l90 lab=avdd}
T {starves the ring while disabled} 1620 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 430 0 1 {name=l91 lab=mtfn_1}
C {lab_pin.sym} 1840 370 0 1 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MTFNa l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l93 lab=vtop}
C {lab_pin.sym} 1840 400 0 1 {name=l94 lab=avdd}
T {3 uA fixed at 0.5 V overdrive, 1800 um2 with the cmfb part for matching} 1880 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l95 lab=mtfn_2}
C {lab_pin.sym} 20 570 0 1 {name=l96 lab=mtfn_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MTFNb l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=vtop}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=avdd}
C {lab_pin.sym} 280 630 0 1 {name=l99 lab=mtfn_3}
C {lab_pin.sym} 280 570 0 1 {name=l100 lab=mtfn_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MTFNc l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l101 lab=vtop}
C {lab_pin.sym} 280 600 0 1 {name=l102 lab=avdd}
C {lab_pin.sym} 540 630 0 1 {name=l103 lab=foldn}
C {lab_pin.sym} 540 570 0 1 {name=l104 lab=mtfn_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MTFNd l=10u w=33.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l105 lab=vtop}
C {lab_pin.sym} 540 600 0 1 {name=l106 lab=avdd}
C {lab_pin.sym} 800 630 0 1 {name=l107 lab=mtcn_1}
C {lab_pin.sym} 800 570 0 1 {name=l108 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MTCNa l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l109 lab=cmc}
C {lab_pin.sym} 800 600 0 1 {name=l110 lab=avdd}
T {1 uA cmfb part, same unit as the fixed part} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l111 lab=mtcn_2}
C {lab_pin.sym} 1060 570 0 1 {name=l112 lab=mtcn_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MTCNb l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l113 lab=cmc}
C {lab_pin.sym} 1060 600 0 1 {name=l114 lab=avdd}
C {lab_pin.sym} 1320 630 0 1 {name=l115 lab=mtcn_3}
C {lab_pin.sym} 1320 570 0 1 {name=l116 lab=mtcn_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MTCNc l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l117 lab=cmc}
C {lab_pin.sym} 1320 600 0 1 {name=l118 lab=avdd}
C {lab_pin.sym} 1580 630 0 1 {name=l119 lab=foldn}
C {lab_pin.sym} 1580 570 0 1 {name=l120 lab=mtcn_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MTCNd l=10u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l121 lab=cmc}
C {lab_pin.sym} 1580 600 0 1 {name=l122 lab=avdd}
C {lab_pin.sym} 1840 630 0 1 {name=l123 lab=outn}
C {lab_pin.sym} 1840 570 0 1 {name=l124 lab=foldn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 600 0 0 {name=MCPN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l125 lab=vcp}
C {lab_pin.sym} 1840 600 0 1 {name=l126 lab=avdd}
T {weak inversion cascode, 0.15 V saturation} 1880 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l127 lab=outn}
C {lab_pin.sym} 20 830 0 1 {name=l128 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MCNN l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l129 lab=vcn}
C {lab_pin.sym} 20 800 0 1 {name=l130 lab=vss}
T {3x the bias replica, weak inversion} 60 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 770 0 1 {name=l131 lab=min_1}
C {lab_pin.sym} 280 830 0 1 {name=l132 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MINa l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l133 lab=inp}
C {lab_pin.sym} 280 800 0 1 {name=l134 lab=vss}
T {gm 4.3 uS at 0.75 uA, 325 um2 for offset} 320 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 770 0 1 {name=l135 lab=min_2}
C {lab_pin.sym} 540 830 0 1 {name=l136 lab=min_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MINb l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l137 lab=inp}
C {lab_pin.sym} 540 800 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 800 770 0 1 {name=l139 lab=min_3}
C {lab_pin.sym} 800 830 0 1 {name=l140 lab=min_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MINc l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l141 lab=inp}
C {lab_pin.sym} 800 800 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1060 770 0 1 {name=l143 lab=min_4}
C {lab_pin.sym} 1060 830 0 1 {name=l144 lab=min_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MINd l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l145 lab=inp}
C {lab_pin.sym} 1060 800 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1320 770 0 1 {name=l147 lab=foldn}
C {lab_pin.sym} 1320 830 0 1 {name=l148 lab=min_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MINe l=10u w=6.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l149 lab=inp}
C {lab_pin.sym} 1320 800 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1580 770 0 1 {name=l151 lab=foldn}
C {lab_pin.sym} 1580 830 0 1 {name=l152 lab=nsn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=MNN l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l153 lab=nulln}
C {lab_pin.sym} 1580 800 0 1 {name=l154 lab=vss}
T {weak inversion so gm R_deg is about 45} 1620 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 770 0 1 {name=l155 lab=msn_1}
C {lab_pin.sym} 1840 830 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 800 0 0 {name=MSNa l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 800 0 0 {name=l157 lab=vbn}
C {lab_pin.sym} 1840 800 0 1 {name=l158 lab=vss}
T {0.2 uA as five unit lengths in series} 1880 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l159 lab=msn_2}
C {lab_pin.sym} 20 1030 0 1 {name=l160 lab=msn_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MSNb l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l161 lab=vbn}
C {lab_pin.sym} 20 1000 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 280 970 0 1 {name=l163 lab=msn_3}
C {lab_pin.sym} 280 1030 0 1 {name=l164 lab=msn_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=MSNc l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l165 lab=vbn}
C {lab_pin.sym} 280 1000 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 540 970 0 1 {name=l167 lab=msn_4}
C {lab_pin.sym} 540 1030 0 1 {name=l168 lab=msn_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MSNd l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l169 lab=vbn}
C {lab_pin.sym} 540 1000 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 800 970 0 1 {name=l171 lab=nsn}
C {lab_pin.sym} 800 1030 0 1 {name=l172 lab=msn_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=MSNe l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 800 1000 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CN model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l175 lab=avdd}
C {lab_pin.sym} 1040 1030 0 0 {name=l176 lab=outn}
T {10 pF dominant pole} 1080 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1030 0 1 {name=l177 lab=outn}
C {lab_pin.sym} 1320 970 0 1 {name=l178 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=MUN l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l179 lab=en}
C {lab_pin.sym} 1320 1000 0 1 {name=l180 lab=avdd}
T {starves the ring while disabled} 1360 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 970 0 1 {name=l181 lab=tail}
C {lab_pin.sym} 1580 1030 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1000 0 0 {name=MTAIL l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l183 lab=vbn}
C {lab_pin.sym} 1580 1000 0 1 {name=l184 lab=vss}
T {1.5 uA from the 1 uA unit} 1620 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 1000 0 0 {name=RDEG w=0.5e-6 l=4104e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=nsp}
C {lab_pin.sym} 1820 1030 0 0 {name=l186 lab=nsn}
T {13.3 MOhm sets the null gm at 0.142 uS} 1860 920 0 0 0.2 0.2 {}
