v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -100 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -240 -60 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -240 -20 0 0 {name=pin3 lab=OFF1}
C {iopin.sym} -240 20 0 0 {name=pin4 lab=V1}
C {iopin.sym} -240 60 0 0 {name=pin5 lab=W1}
C {opin.sym} -240 100 0 0 {name=pin6 lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=pi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=OFF1}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=off1b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=ni1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=OFF1}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=off1b}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=pi2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 0 {name=l9 lab=off1b}
C {lab_pin.sym} 260 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -70 0 1 {name=l11 lab=kick}
C {lab_pin.sym} 260 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=ni2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 0 {name=l13 lab=off1b}
C {lab_pin.sym} 260 70 0 1 {name=l14 lab=kick}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=pk l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l17 lab=kick}
C {lab_pin.sym} 500 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 500 -70 0 1 {name=l19 lab=kickn}
C {lab_pin.sym} 500 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=nk l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 0 {name=l21 lab=kick}
C {lab_pin.sym} 500 70 0 1 {name=l22 lab=kickn}
C {lab_pin.sym} 500 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=cz model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=Z}
C {lab_pin.sym} 720 30 0 1 {name=l26 lab=kickn}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=pup l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -100 0 0 {name=l27 lab=Z}
C {lab_pin.sym} 980 -130 0 1 {name=l28 lab=V1}
C {lab_pin.sym} 980 -70 0 1 {name=l29 lab=G1}
C {lab_pin.sym} 980 -100 0 1 {name=l30 lab=W1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=pcl l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l31 lab=G1}
C {lab_pin.sym} 1220 -130 0 1 {name=l32 lab=V1}
C {lab_pin.sym} 1220 -70 0 1 {name=l33 lab=Z}
C {lab_pin.sym} 1220 -100 0 1 {name=l34 lab=W1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=ndn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 100 0 0 {name=l35 lab=off1b}
C {lab_pin.sym} 980 70 0 1 {name=l36 lab=G1}
C {lab_pin.sym} 980 130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 980 100 0 1 {name=l38 lab=VSS}
T {input inverters on VDD} -40 -200 0 0 0.3 0.3 {}
T {kick follows OFF1} 200 -170 0 0 0.2 0.2 {}
T {kickn drives the boost capacitor; wide, because V1 steps reach it through the pull-up gate and Z} 440 -170 0 0 0.2 0.2 {}
T {boost capacitor, about 0.75 pF} 660 -80 0 0 0.2 0.2 {}
T {Four times the pull-up gate, so most of the kick reaches Z} 660 60 0 0 0.2 0.2 {}
T {pull-up of G1 to V1, sized with MP1 (a fifth of its width)} 920 -200 0 0 0.2 0.2 {}
T {clamp restores Z to V1 while G1 is low} 1160 -170 0 0 0.2 0.2 {}
T {pull-down of G1} 920 160 0 0 0.2 0.2 {}
