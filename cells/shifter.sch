v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p5 lab=out}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=dvdd}
C {lab_pin.sym} -20 -100 0 0 {name=p7 lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=dvdd}
T {threshold 0.52 to 0.61 V over the corners, inside the ring swing} 70 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p9 lab=out}
C {lab_pin.sym} 20 130 0 1 {name=p10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=p11 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=p12 lab=vss}
T {as wide as the pmos, the ring high level is only about V_TN + 0.3 V} 70 80 0 0 0.2 0.2 {}
