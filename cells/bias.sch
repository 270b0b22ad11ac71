v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=en}
C {opin.sym} -300 -460 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -490 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 -520 0 0 {name=p5 lab=vtop}
C {opin.sym} -300 -550 0 0 {name=p6 lab=vcp}
C {opin.sym} -300 -580 0 0 {name=p7 lab=vcn}
C {opin.sym} -300 -610 0 0 {name=p8 lab=vg}
C {opin.sym} -300 -640 0 0 {name=p9 lab=vrep}
C {iopin.sym} -300 -670 0 0 {name=p10 lab=avdd}
C {iopin.sym} -300 -700 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MENP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {enable inverter} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MENN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSW l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {series switch, few mV at 1 uA} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MSHI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {takes the ibias current while disabled} 820 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MSHN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MREF l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {1 uA reference unit} 1340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MMBP l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {1 uA} 1600 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MBP l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=avdd}
T {1 uA pmos reference unit} 1860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vtop}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MMTOP l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {2 uA in two fingers of the unit, so vtop settles within the hold} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 230 0 1 {name=l37 lab=vtop}
C {lab_pin.sym} 280 170 0 1 {name=l38 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MTOP l=10u w=5.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=vtop}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=avdd}
T {one 10 um segment, width set for today's vtop at tt} 300 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 170 0 1 {name=l41 lab=mmcp_1}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MMCPa l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vss}
T {0.5 uA as two unit lengths} 560 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=mmcp_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MMCPb l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1060 230 0 1 {name=l49 lab=mcp_1}
C {lab_pin.sym} 1060 170 0 1 {name=l50 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MCPa l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=avdd}
T {1.7 V gate drop leaves 0.7 V across the top source} 1080 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 230 0 1 {name=l53 lab=mcp_2}
C {lab_pin.sym} 1320 170 0 1 {name=l54 lab=mcp_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MCPb l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=vcp}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=avdd}
C {lab_pin.sym} 1580 230 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 1580 170 0 1 {name=l58 lab=mcp_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=MCPc l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=vcp}
C {lab_pin.sym} 1580 200 0 1 {name=l60 lab=avdd}
C {lab_pin.sym} 20 430 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 20 370 0 1 {name=l62 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MMG l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 20 400 0 1 {name=l64 lab=avdd}
T {1 uA} 40 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 370 0 1 {name=l65 lab=vcn}
C {lab_pin.sym} 280 430 0 1 {name=l66 lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MCN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l67 lab=vcn}
C {lab_pin.sym} 280 400 0 1 {name=l68 lab=vss}
T {one third of the mop nmos cascode} 300 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 370 0 1 {name=l69 lab=mg_1}
C {lab_pin.sym} 540 430 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MGa l=10u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l71 lab=vg}
C {lab_pin.sym} 540 400 0 1 {name=l72 lab=vss}
T {one third of a magfet half in three segments, sized for today's vg at tt} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 1 {name=l73 lab=mg_2}
C {lab_pin.sym} 800 430 0 1 {name=l74 lab=mg_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MGb l=10u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l75 lab=vg}
C {lab_pin.sym} 800 400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1060 370 0 1 {name=l77 lab=vg}
C {lab_pin.sym} 1060 430 0 1 {name=l78 lab=mg_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MGc l=10u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 1060 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l81 lab=vrep}
C {lab_pin.sym} 20 630 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MMREP l=8u w=8.4u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 20 600 0 1 {name=l84 lab=vss}
T {4.2 uA in 10 fingers of the 0.84 um unit, stiff against the amplifier during hold} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 1 {name=l85 lab=mrep_1}
C {lab_pin.sym} 280 570 0 1 {name=l86 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=MREPa l=8u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l87 lab=vrep}
C {lab_pin.sym} 280 600 0 1 {name=l88 lab=avdd}
T {ring control source replica, 10 fingers of 2 um} 300 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 1 {name=l89 lab=vrep}
C {lab_pin.sym} 540 570 0 1 {name=l90 lab=mrep_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MREPb l=8u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l91 lab=vrep}
C {lab_pin.sym} 540 600 0 1 {name=l92 lab=avdd}
C {lab_pin.sym} 20 830 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 20 770 0 1 {name=l94 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MOFFP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l95 lab=en}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=avdd}
T {power-down pull-ups} 40 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 830 0 1 {name=l97 lab=vtop}
C {lab_pin.sym} 280 770 0 1 {name=l98 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=MOFFT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=l99 lab=en}
C {lab_pin.sym} 280 800 0 1 {name=l100 lab=avdd}
C {lab_pin.sym} 540 830 0 1 {name=l101 lab=vcp}
C {lab_pin.sym} 540 770 0 1 {name=l102 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MOFFC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l103 lab=en}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=avdd}
C {lab_pin.sym} 800 830 0 1 {name=l105 lab=vrep}
C {lab_pin.sym} 800 770 0 1 {name=l106 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MOFFR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 800 0 0 {name=l107 lab=en}
C {lab_pin.sym} 800 800 0 1 {name=l108 lab=avdd}
C {lab_pin.sym} 1060 770 0 1 {name=l109 lab=vg}
C {lab_pin.sym} 1060 830 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MOFFG l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 800 0 0 {name=l111 lab=enb}
C {lab_pin.sym} 1060 800 0 1 {name=l112 lab=vss}
T {power-down pull-downs} 1080 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 770 0 1 {name=l113 lab=vcn}
C {lab_pin.sym} 1320 830 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MOFFN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 1320 800 0 1 {name=l116 lab=vss}
