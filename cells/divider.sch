v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 -430 0 0 {name=p2 lab=outn}
C {opin.sym} -300 -460 0 0 {name=p3 lab=inp}
C {opin.sym} -300 -490 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R2P w=0.5e-6 l=1234e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inn}
T {4 MOhm feedback, r = 3 keeps 1.2 kHz/mT at fast with 20 fF a ring node} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=R2N w=0.5e-6 l=1234e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=inp}
T {4 MOhm feedback, r = 3 keeps 1.2 kHz/mT at fast with 20 fF a ring node} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=R1P w=0.5e-6 l=617e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=centre}
T {2 MOhm to the floating centre} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=R1N w=0.5e-6 l=617e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=centre}
T {2 MOhm to the floating centre} 820 -80 0 0 0.2 0.2 {}
