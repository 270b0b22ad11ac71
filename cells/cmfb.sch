v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=outn}
C {opin.sym} -300 -460 0 0 {name=p3 lab=cmc}
C {ipin.sym} -300 -490 0 0 {name=p4 lab=vrep}
C {ipin.sym} -300 -520 0 0 {name=p5 lab=vtop}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=phi1}
C {ipin.sym} -300 -580 0 0 {name=p7 lab=phi1b}
C {ipin.sym} -300 -610 0 0 {name=p8 lab=phi2}
C {ipin.sym} -300 -640 0 0 {name=p9 lab=phi2b}
C {ipin.sym} -300 -670 0 0 {name=p10 lab=hold}
C {ipin.sym} -300 -700 0 0 {name=p11 lab=holdb}
C {iopin.sym} -300 -730 0 0 {name=p12 lab=avdd}
C {iopin.sym} -300 -760 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cmc}
T {2 pF sense, about half of the cmc gate load} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CSN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CRP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=rtp}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=rbp}
T {2 pF refresh, ratio 1 to the sense cap} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CRN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=rtn}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=rbn}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=rtp}
C {lab_pin.sym} 1060 30 0 1 {name=l10 lab=vrep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=SRP1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=phi1}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {minimum transmission gates, injection below 1 mV on cmc} 1100 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l13 lab=rtp}
C {lab_pin.sym} 1320 -30 0 1 {name=l14 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=SRP1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l15 lab=phi1b}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} 1580 -30 0 1 {name=l17 lab=rbp}
C {lab_pin.sym} 1580 30 0 1 {name=l18 lab=vtop}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=SRP2N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l19 lab=phi1}
C {lab_pin.sym} 1580 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1840 30 0 1 {name=l21 lab=rbp}
C {lab_pin.sym} 1840 -30 0 1 {name=l22 lab=vtop}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=SRP2P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l23 lab=phi1b}
C {lab_pin.sym} 1840 0 0 1 {name=l24 lab=avdd}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=rtp}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=outp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=SRP3N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=phi2}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=rtp}
C {lab_pin.sym} 280 170 0 1 {name=l30 lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=SRP3P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l31 lab=phi2b}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=rbp}
C {lab_pin.sym} 540 230 0 1 {name=l34 lab=cmc}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=SRP4N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l35 lab=phi2}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=rbp}
C {lab_pin.sym} 800 170 0 1 {name=l38 lab=cmc}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=SRP4P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l39 lab=phi2b}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 1060 170 0 1 {name=l41 lab=rtn}
C {lab_pin.sym} 1060 230 0 1 {name=l42 lab=vrep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=SRN1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=phi1}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=rtn}
C {lab_pin.sym} 1320 170 0 1 {name=l46 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=SRN1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=phi1b}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 1580 170 0 1 {name=l49 lab=rbn}
C {lab_pin.sym} 1580 230 0 1 {name=l50 lab=vtop}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=SRN2N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l51 lab=phi1}
C {lab_pin.sym} 1580 200 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1840 230 0 1 {name=l53 lab=rbn}
C {lab_pin.sym} 1840 170 0 1 {name=l54 lab=vtop}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=SRN2P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l55 lab=phi1b}
C {lab_pin.sym} 1840 200 0 1 {name=l56 lab=avdd}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=rtn}
C {lab_pin.sym} 20 430 0 1 {name=l58 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=SRN3N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=phi2}
C {lab_pin.sym} 20 400 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 280 430 0 1 {name=l61 lab=rtn}
C {lab_pin.sym} 280 370 0 1 {name=l62 lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=SRN3P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l63 lab=phi2b}
C {lab_pin.sym} 280 400 0 1 {name=l64 lab=avdd}
C {lab_pin.sym} 540 370 0 1 {name=l65 lab=rbn}
C {lab_pin.sym} 540 430 0 1 {name=l66 lab=cmc}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=SRN4N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l67 lab=phi2}
C {lab_pin.sym} 540 400 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 800 430 0 1 {name=l69 lab=rbn}
C {lab_pin.sym} 800 370 0 1 {name=l70 lab=cmc}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=SRN4P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l71 lab=phi2b}
C {lab_pin.sym} 800 400 0 1 {name=l72 lab=avdd}
C {lab_pin.sym} 1060 370 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1060 430 0 1 {name=l74 lab=vrep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=SHPN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l75 lab=hold}
C {lab_pin.sym} 1060 400 0 1 {name=l76 lab=vss}
T {precharge to the ring replica while held} 1100 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 430 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1320 370 0 1 {name=l78 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=SHPP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l79 lab=holdb}
C {lab_pin.sym} 1320 400 0 1 {name=l80 lab=avdd}
C {lab_pin.sym} 1580 370 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1580 430 0 1 {name=l82 lab=vrep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=SHNN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l83 lab=hold}
C {lab_pin.sym} 1580 400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1840 430 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1840 370 0 1 {name=l86 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=SHNP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 400 0 0 {name=l87 lab=holdb}
C {lab_pin.sym} 1840 400 0 1 {name=l88 lab=avdd}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=cmc}
C {lab_pin.sym} 20 630 0 1 {name=l90 lab=vtop}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=SHCN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l91 lab=hold}
C {lab_pin.sym} 20 600 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 280 630 0 1 {name=l93 lab=cmc}
C {lab_pin.sym} 280 570 0 1 {name=l94 lab=vtop}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=SHCP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l95 lab=holdb}
C {lab_pin.sym} 280 600 0 1 {name=l96 lab=avdd}
