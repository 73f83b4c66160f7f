v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=T5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=T4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=T0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=DP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=DN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSp w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=T5}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=t5b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MSn w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=t5b}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=T5}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP0pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=T0}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=cp0}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP0pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=t5b}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=cp0}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MP0na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=cp0}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=p0_stack}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MP0nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=p0_stack}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=t5b}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MN0pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=T0}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=cn0}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MN0pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=T5}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=cn0}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=cn0}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=T0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=n0_stack}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN0nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=n0_stack}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=T5}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP1pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=T1}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=cp1}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MP1pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=t5b}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=cp1}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MP1na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=cp1}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=p1_stack}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MP1nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=p1_stack}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=t5b}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MN1pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=T1}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=cn1}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MN1pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=T5}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=cn1}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=cn1}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=T1}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=n1_stack}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MN1nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=n1_stack}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=T5}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MP2pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=T2}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=cp2}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MP2pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=t5b}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=cp2}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MP2na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=cp2}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=T2}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=p2_stack}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MP2nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=p2_stack}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=t5b}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MN2pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=T2}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=cn2}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MN2pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=T5}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=cn2}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=cn2}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=T2}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=n2_stack}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MN2nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=n2_stack}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=T5}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MP3pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=T3}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=cp3}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MP3pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=t5b}
C {lab_pin.sym} 740 630 0 0 {name=l111 lab=cp3}
C {lab_pin.sym} 740 600 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MP3na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l113 lab=cp3}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=T3}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=p3_stack}
C {lab_pin.sym} 980 600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MP3nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=p3_stack}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=t5b}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MN3pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=T3}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=cn3}
C {lab_pin.sym} 1460 600 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MN3pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=T5}
C {lab_pin.sym} 1700 630 0 0 {name=l127 lab=cn3}
C {lab_pin.sym} 1700 600 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN3na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=cn3}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=T3}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=n3_stack}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MN3nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l133 lab=n3_stack}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=T5}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 260 800 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MP4pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=T4}
C {lab_pin.sym} 500 830 0 0 {name=l139 lab=cp4}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MP4pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=t5b}
C {lab_pin.sym} 740 830 0 0 {name=l143 lab=cp4}
C {lab_pin.sym} 740 800 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MP4na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l145 lab=cp4}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=T4}
C {lab_pin.sym} 980 830 0 0 {name=l147 lab=p4_stack}
C {lab_pin.sym} 980 800 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MP4nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=p4_stack}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=t5b}
C {lab_pin.sym} 1220 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MN4pa w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=T4}
C {lab_pin.sym} 1460 830 0 0 {name=l155 lab=cn4}
C {lab_pin.sym} 1460 800 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MN4pb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=T5}
C {lab_pin.sym} 1700 830 0 0 {name=l159 lab=cn4}
C {lab_pin.sym} 1700 800 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN4na w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=cn4}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=T4}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=n4_stack}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=MN4nb w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l165 lab=n4_stack}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=T5}
C {lab_pin.sym} 260 1030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 260 1000 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MCP0 w=0.3u l=0.18u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l169 lab=cp0}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=DP}
C {lab_pin.sym} 500 1030 0 0 {name=l171 lab=cp0}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MCN0 w=0.3u l=0.18u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l173 lab=cn0}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=DN}
C {lab_pin.sym} 740 1030 0 0 {name=l175 lab=cn0}
C {lab_pin.sym} 740 1000 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MCP1 w=0.3u l=0.18u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l177 lab=cp1}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=DP}
C {lab_pin.sym} 980 1030 0 0 {name=l179 lab=cp1}
C {lab_pin.sym} 980 1000 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MCN1 w=0.3u l=0.18u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l181 lab=cn1}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=DN}
C {lab_pin.sym} 1220 1030 0 0 {name=l183 lab=cn1}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MCP2 w=0.3u l=0.18u m=4 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l185 lab=cp2}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=DP}
C {lab_pin.sym} 1460 1030 0 0 {name=l187 lab=cp2}
C {lab_pin.sym} 1460 1000 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MCN2 w=0.3u l=0.18u m=4 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l189 lab=cn2}
C {lab_pin.sym} 1660 1000 0 0 {name=l190 lab=DN}
C {lab_pin.sym} 1700 1030 0 0 {name=l191 lab=cn2}
C {lab_pin.sym} 1700 1000 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MCP3 w=0.3u l=0.18u m=8 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=cp3}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=DP}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=cp3}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MCN3 w=0.3u l=0.18u m=8 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l197 lab=cn3}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=DN}
C {lab_pin.sym} 260 1230 0 0 {name=l199 lab=cn3}
C {lab_pin.sym} 260 1200 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MCP4 w=0.3u l=0.18u m=16 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l201 lab=cp4}
C {lab_pin.sym} 460 1200 0 0 {name=l202 lab=DP}
C {lab_pin.sym} 500 1230 0 0 {name=l203 lab=cp4}
C {lab_pin.sym} 500 1200 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MCN4 w=0.3u l=0.18u m=16 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l205 lab=cn4}
C {lab_pin.sym} 700 1200 0 0 {name=l206 lab=DN}
C {lab_pin.sym} 740 1230 0 0 {name=l207 lab=cn4}
C {lab_pin.sym} 740 1200 0 0 {name=l208 lab=VSS}
T {sign inverter} -60 50 0 0 0.15 0.15 {}
T {sign steering, static while regulating} 420 50 0 0 0.15 0.15 {}
T {MOS capacitors, on with source and drain low, binary by m, 0.3/0.18 for 1 mV at typ} 420 1050 0 0 0.15 0.15 {}
T {Generated by xschem/gen/sense_cells.py from its device list; edit that, not this file.} -400 -120 0 0 0.2 0.2 {}
