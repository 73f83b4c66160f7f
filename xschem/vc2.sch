v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ON2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PH2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VH}
C {opin.sym} -400 200 0 0 {name=p6 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=pi1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ON2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=on2b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=ni1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=on2b}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=ON2}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=pi2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=on2b}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=on2d}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=ni2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=on2d}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=on2b}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=ps1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=PH2}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=sm}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=ps2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=sm}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=armedb}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=armed}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=ns1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=armed}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=PH2}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=ns2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=armed}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=armedb}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=pr1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ON2}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=rm}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=pr2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=rm}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=armed}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=armedb}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=nr1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=armedb}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=ON2}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=nr2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=armedb}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=armed}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=pw1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=ON2}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=wm}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=pw2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=wm}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=armedb}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=W}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=nw1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=W}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=ON2}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=nw2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=W}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=armedb}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=pk w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=W}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=nk w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=kick}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=W}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=pa w=6u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=VH}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=G2B}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=G2}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=pb w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=VH}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=G2}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=G2B}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VH}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=nc w=30u l=0.6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=G2}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=nmid}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=ns w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=nmid}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=on2d}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=nbh w=4u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=G2B}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=nbm}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=nbl w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=nbm}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=W}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=cb w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l97 lab=G2B}
C {lab_pin.sym} 0 630 0 0 {name=l98 lab=kick}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=cb2 w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 240 570 0 0 {name=l99 lab=G2B}
C {lab_pin.sym} 240 630 0 0 {name=l100 lab=on2d}
T {input inverters on VDD} -60 50 0 0 0.15 0.15 {}
T {armed, a NOR latch: set by ON2, cleared by PH2, so only a pumped cycle opens the window} 900 50 0 0 0.15 0.15 {}
T {window W from ON2's fall to PH2's rise} 900 250 0 0 0.15 0.15 {}
T {latch on VH; pb only refreshes G2B, so it is weak and long} 420 450 0 0 0.15 0.15 {}
T {cascoded pull-down, upper gate at VDD; the NMOS below sees at most VDD} 900 450 0 0 0.15 0.15 {}
T {G2B is pulled down only in the window, then lifted by about 0.8 V by cb, so pa never sees all of VH} 1380 450 0 0 0.15 0.15 {}
T {ON2's rise lifts G2B again through cb2, so pa yields to the pull-down} 1620 450 0 0 0.15 0.15 {}
T {Generated by xschem/gen/vc2_cell.py from its device list; edit that, not this file.} -400 -120 0 0 0.2 0.2 {}
