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
C {ipin.sym} -300 -550 0 0 {name=p6 lab=phi1b}
C {ipin.sym} -300 -580 0 0 {name=p7 lab=phi2b}
C {iopin.sym} -300 -610 0 0 {name=p8 lab=avdd}
C {iopin.sym} -300 -640 0 0 {name=p9 lab=vss}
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
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=rtp}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=SRP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=phi1b}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=avdd}
T {single pmos, every switched node stays above 1.6 V} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 230 0 1 {name=l13 lab=rbp}
C {lab_pin.sym} 280 170 0 1 {name=l14 lab=vtop}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=SRP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l15 lab=phi1b}
C {lab_pin.sym} 280 200 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} 540 230 0 1 {name=l17 lab=rtp}
C {lab_pin.sym} 540 170 0 1 {name=l18 lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=SRP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l19 lab=phi2b}
C {lab_pin.sym} 540 200 0 1 {name=l20 lab=avdd}
C {lab_pin.sym} 800 230 0 1 {name=l21 lab=rbp}
C {lab_pin.sym} 800 170 0 1 {name=l22 lab=cmc}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=SRP4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l23 lab=phi2b}
C {lab_pin.sym} 800 200 0 1 {name=l24 lab=avdd}
C {lab_pin.sym} 1060 230 0 1 {name=l25 lab=rtn}
C {lab_pin.sym} 1060 170 0 1 {name=l26 lab=vrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=SRN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l27 lab=phi1b}
C {lab_pin.sym} 1060 200 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} 1320 230 0 1 {name=l29 lab=rbn}
C {lab_pin.sym} 1320 170 0 1 {name=l30 lab=vtop}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=SRN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l31 lab=phi1b}
C {lab_pin.sym} 1320 200 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 1580 230 0 1 {name=l33 lab=rtn}
C {lab_pin.sym} 1580 170 0 1 {name=l34 lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=SRN3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l35 lab=phi2b}
C {lab_pin.sym} 1580 200 0 1 {name=l36 lab=avdd}
C {lab_pin.sym} 1840 230 0 1 {name=l37 lab=rbn}
C {lab_pin.sym} 1840 170 0 1 {name=l38 lab=cmc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=SRN4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l39 lab=phi2b}
C {lab_pin.sym} 1840 200 0 1 {name=l40 lab=avdd}
T {while hold both phases are on, so the outputs sit at vrep and cmc at vtop} 0 320 0 0 0.2 0.2 {}
T {wire estimate on nodes that float while their switches are off, without which ngspice stops at the clock edges} 0 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=CW0 m=1 value=5f}
C {lab_pin.sym} 0 570 0 0 {name=lw0a lab=rtp}
C {lab_pin.sym} 0 630 0 0 {name=lw0b lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 120 570 0 0 {name=lw1a lab=rbp}
C {lab_pin.sym} 120 630 0 0 {name=lw1b lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 240 570 0 0 {name=lw2a lab=rtn}
C {lab_pin.sym} 240 630 0 0 {name=lw2b lab=vss}
C {devices/capa.sym} 360 600 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 360 570 0 0 {name=lw3a lab=rbn}
C {lab_pin.sym} 360 630 0 0 {name=lw3b lab=vss}
