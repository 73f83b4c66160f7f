v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 0 {name=pin1 lab=A}
C {iopin.sym} -200 -20 0 0 {name=pin2 lab=B}
C {iopin.sym} -200 20 0 0 {name=pin3 lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=pa l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=W}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=W}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=pb l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=B}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=W}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=W}
T {well to the higher of A and B} -40 -110 0 0 0.3 0.3 {}
T {10 um charges a large switch well in well under 1 ns} -40 60 0 0 0.2 0.2 {}
