v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ab}
C {opin.sym} -600 -320 0 0 {name=p3 lab=y}
C {opin.sym} -600 -280 0 0 {name=p4 lab=yb}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=avdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MC1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=mid}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=avdd}
T {control source, the bias replica copies both segments} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MC2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=s}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=avdd}
T {second segment, W/L 1/8 in all for 0.45 V overdrive at 0.42 uA} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MSY l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l16 lab=y}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=avdd}
T {steers the source into y while a is low, wide so it drops little} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSYB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=yb}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=s}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=avdd}
T {steers into yb while ab is low, matches MSY} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MDY l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=y}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vss}
T {fixed sink, holds the high level near V_TN + 0.3 V, 8 um2 for matching} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MXY l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l28 lab=y}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 420 300 0 1 {name=l31 lab=vss}
T {latch half, 1.2 times the sink so the stage regenerates at V_TN} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MDYB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l32 lab=yb}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=yb}
C {lab_pin.sym} 820 300 0 1 {name=l35 lab=vss}
T {fixed sink, matches MDY} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MXYB l=8u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l36 lab=yb}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1220 300 0 1 {name=l39 lab=vss}
T {latch half, matches MXY} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CY model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l40 lab=y}
C {lab_pin.sym} 0 630 0 0 {name=l41 lab=vss}
T {with the gate load sets f0 near 1 MHz} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CYB model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 400 630 0 0 {name=l43 lab=vss}
T {equal load on the other output} 460 540 0 0 0.2 0.2 {}
T {current-steered differential stage, not the C2MOS stage of the specification: the input steers the controlled source into one output, diode and latch nmos loads} -600 -500 0 0 0.3 0.3 {}
