v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 -20 0 0 {name=pin1 lab=A}
C {opin.sym} 480 0 0 0 {name=pin2 lab=Y}
C {iopin.sym} -240 -100 0 0 {name=pin3 lab=VDD}
C {iopin.sym} -240 100 0 0 {name=pin4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=p1 l=0.88u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=n1 l=1.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=p2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 260 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 260 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=n2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 260 70 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 40 0 0 {name=c1 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 120 70 0 1 {name=l18 lab=VSS}
T {weak long first stage into 18 fF: 2.3 ns rising and 3.0 ns falling at typ, 2.8 and 3.8 ns at slow_cold} -200 180 0 0 0.2 0.2 {}
T {the MIM keeps the input edge from kicking mid past the rails} -200 210 0 0 0.2 0.2 {}
T {second stage of 0.25 um: longer draws less crowbar current from the slow ramp on mid, but leaves Y too weak against the next gate's coupling} -200 240 0 0 0.2 0.2 {}
