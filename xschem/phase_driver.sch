v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -20 0 0 {name=pin1 lab=A}
C {opin.sym} 720 0 0 0 {name=pin2 lab=Y}
C {iopin.sym} -240 -100 0 0 {name=pin3 lab=VDD}
C {iopin.sym} -240 100 0 0 {name=pin4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=p2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 260 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 260 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=n2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 260 70 0 1 {name=l14 lab=n2}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=p3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 500 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -70 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 500 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=n3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 500 70 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 500 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l24 lab=VSS}
T {three inverting stages tapered by four} -40 -200 0 0 0.3 0.3 {}
