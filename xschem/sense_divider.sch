v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 40 0 0 {name=p2 lab=TAP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=u1}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=R2 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=u1}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=u2}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R3 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=u2}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=u3}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R4 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=u3}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=u4}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R5 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=u4}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=u5}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R6 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=u5}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=u6}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=R7 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=u6}
C {lab_pin.sym} 1440 30 0 0 {name=l14 lab=u7}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=R8 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=u7}
C {lab_pin.sym} 1680 30 0 0 {name=l16 lab=u8}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R9 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=u8}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=u9}
C {sg13g2_pr/rhigh.sym} 240 200 0 0 {name=R10 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 240 170 0 0 {name=l19 lab=u9}
C {lab_pin.sym} 240 230 0 0 {name=l20 lab=u10}
C {sg13g2_pr/rhigh.sym} 480 200 0 0 {name=R11 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 480 170 0 0 {name=l21 lab=u10}
C {lab_pin.sym} 480 230 0 0 {name=l22 lab=u11}
C {sg13g2_pr/rhigh.sym} 720 200 0 0 {name=R12 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 720 170 0 0 {name=l23 lab=u11}
C {lab_pin.sym} 720 230 0 0 {name=l24 lab=u12}
C {sg13g2_pr/rhigh.sym} 960 200 0 0 {name=R13 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 960 170 0 0 {name=l25 lab=u12}
C {lab_pin.sym} 960 230 0 0 {name=l26 lab=u13}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R14 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l27 lab=u13}
C {lab_pin.sym} 1200 230 0 0 {name=l28 lab=u14}
C {sg13g2_pr/rhigh.sym} 1440 200 0 0 {name=R15 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l29 lab=u14}
C {lab_pin.sym} 1440 230 0 0 {name=l30 lab=u15}
C {sg13g2_pr/rhigh.sym} 1680 200 0 0 {name=R16 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l31 lab=u15}
C {lab_pin.sym} 1680 230 0 0 {name=l32 lab=u16}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R17 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=u16}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=TAP}
C {sg13g2_pr/rhigh.sym} 240 400 0 0 {name=R18 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 240 370 0 0 {name=l35 lab=TAP}
C {lab_pin.sym} 240 430 0 0 {name=l36 lab=d1}
C {sg13g2_pr/rhigh.sym} 480 400 0 0 {name=R19 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 480 370 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 480 430 0 0 {name=l38 lab=d2}
C {sg13g2_pr/rhigh.sym} 720 400 0 0 {name=R20 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 720 370 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 720 430 0 0 {name=l40 lab=d3}
C {sg13g2_pr/rhigh.sym} 960 400 0 0 {name=R21 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 960 370 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 960 430 0 0 {name=l42 lab=d4}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R22 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 lab=d4}
C {lab_pin.sym} 1200 430 0 0 {name=l44 lab=d5}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=R23 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l45 lab=d5}
C {lab_pin.sym} 1440 430 0 0 {name=l46 lab=d6}
C {sg13g2_pr/rhigh.sym} 1680 400 0 0 {name=R24 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l47 lab=d6}
C {lab_pin.sym} 1680 430 0 0 {name=l48 lab=d7}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R25 w=1.62u l=116u b=0 body=VSS model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=d7}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=C1 w=36.5u l=36.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 240 570 0 0 {name=l51 lab=TAP}
C {lab_pin.sym} 240 630 0 0 {name=l52 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=C2 w=50u l=50u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 480 570 0 0 {name=l53 lab=TAP}
C {lab_pin.sym} 480 630 0 0 {name=l54 lab=VSS}
T {100 kohm units, 1.62 x 116 um (188 um2) for a 0.11 % ratio sigma} -60 50 0 0 0.15 0.15 {}
T {compensation, 2.0 pF and 3.75 pF, bottom plates on VOUT and VSS, C2 trimmed with the tap load so a ramp shows no lag} 180 650 0 0 0.15 0.15 {}
T {Generated by xschem/gen/sense_cells.py from its device list; edit that, not this file.} -400 -120 0 0 0.2 0.2 {}
