* Pump core as drawn: CTS stage, output stage, VC1, VC2 and the well selectors, flattened for LVS

.subckt pump_core VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT

* CTS STAGE
xmp1 V1 G1 VDD W1 sg13_hv_pmos w=120u l=0.5u ng=12
xw1a W1 V1 VDD W1 sg13_hv_pmos w=10u l=0.5u ng=2
xw1b W1 VDD V1 W1 sg13_hv_pmos w=10u l=0.5u ng=2
xc1_1 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_2 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_3 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_4 V1 PH1 cap_cmim w=57.7u l=57.7u

* VC1
xvc1_pi1 vc1_off1b OFF1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xvc1_ni1 vc1_off1b OFF1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xvc1_pi2 vc1_kick vc1_off1b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xvc1_ni2 vc1_kick vc1_off1b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xvc1_pk vc1_kickn vc1_kick VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
xvc1_nk vc1_kickn vc1_kick VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xvc1_cz vc1_z vc1_kickn cap_cmim w=22u l=22u
xvc1_pup G1 vc1_z V1 W1 sg13_hv_pmos w=24u l=0.5u ng=4
xvc1_pcl vc1_z G1 V1 W1 sg13_hv_pmos w=1u l=0.5u ng=1
xvc1_ndn G1 vc1_off1b VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2

* OUTPUT STAGE
xma VA G2 V1 WA sg13_hv_pmos w=20u l=0.5u ng=2
xwaa WA VA V1 WA sg13_hv_pmos w=10u l=0.5u ng=2
xwab WA V1 VA WA sg13_hv_pmos w=10u l=0.5u ng=2
xmd VOUT V1 VA WD sg13_hv_pmos w=100u l=0.5u ng=10
xwda WD VOUT VA WD sg13_hv_pmos w=10u l=0.5u ng=2
xwdb WD VA VOUT WD sg13_hv_pmos w=10u l=0.5u ng=2
xms VOUT VOUT VA WD sg13_hv_pmos w=20u l=0.5u ng=4
xpf G2 V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8
xca_1 VA PH2 cap_cmim w=57.7u l=57.7u
xca_2 VA PH2 cap_cmim w=57.7u l=57.7u

* HELD RAIL
xvha VH V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8
xwha WH VH VA WH sg13_hv_pmos w=10u l=0.5u ng=2
xwhb WH VA VH WH sg13_hv_pmos w=10u l=0.5u ng=2
xvhb VH VA VOUT VH sg13_hv_pmos w=40u l=0.5u ng=8
xvhp VH VOUT VDD VH sg13_hv_pmos w=2u l=0.5u ng=1
xch VH VSS cap_cmim w=63u l=63u

* VC2
xvc2_pi1 vc2_on2b ON2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_ni1 vc2_on2b ON2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_pi2 vc2_on2d vc2_on2b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xvc2_ni2 vc2_on2d vc2_on2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xvc2_ps1 vc2_sm PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_ps2 vc2_armed vc2_armedb vc2_sm VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_ns1 vc2_armed PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_ns2 vc2_armed vc2_armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_pr1 vc2_rm ON2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_pr2 vc2_armedb vc2_armed vc2_rm VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_nr1 vc2_armedb ON2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_nr2 vc2_armedb vc2_armed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_pw1 vc2_wm ON2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xvc2_pw2 vc2_w vc2_armedb vc2_wm VDD sg13_lv_pmos w=2u l=0.13u ng=1
xvc2_nw1 vc2_w ON2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_nw2 vc2_w vc2_armedb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_pk vc2_kick vc2_w VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xvc2_nk vc2_kick vc2_w VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xvc2_pa G2 vc2_g2b VH VH sg13_hv_pmos w=6u l=0.5u ng=1
xvc2_pb vc2_g2b G2 VH VH sg13_hv_pmos w=1u l=1u ng=1
xvc2_nc G2 VDD vc2_nmid VSS sg13_hv_nmos w=30u l=0.6u ng=6
xvc2_ns vc2_nmid vc2_on2d VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xvc2_nbh vc2_g2b VDD vc2_nbm VSS sg13_hv_nmos w=4u l=0.6u ng=1
xvc2_nbl vc2_nbm vc2_w VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xvc2_cb vc2_g2b vc2_kick cap_cmim w=5u l=5u
xvc2_cb2 vc2_g2b vc2_on2d cap_cmim w=8u l=8u

* OUTPUT RESERVOIR
xcb_01 VOUT VSS cap_cmim w=75u l=75u
xcb_02 VOUT VSS cap_cmim w=75u l=75u
xcb_03 VOUT VSS cap_cmim w=75u l=75u
xcb_04 VOUT VSS cap_cmim w=75u l=75u
xcb_05 VOUT VSS cap_cmim w=75u l=75u
xcb_06 VOUT VSS cap_cmim w=75u l=75u
xcb_07 VOUT VSS cap_cmim w=75u l=75u
xcb_08 VOUT VSS cap_cmim w=75u l=75u
xcb_09 VOUT VSS cap_cmim w=75u l=75u
xcb_10 VOUT VSS cap_cmim w=75u l=75u
xcb_11 VOUT VSS cap_cmim w=75u l=75u
xcb_12 VOUT VSS cap_cmim w=75u l=75u
xcb_13 VOUT VSS cap_cmim w=75u l=75u
xcb_14 VOUT VSS cap_cmim w=75u l=75u
xcb_15 VOUT VSS cap_cmim w=75u l=75u
xcb_16 VOUT VSS cap_cmim w=75u l=75u
xcb_17 VOUT VSS cap_cmim w=75u l=75u
xcb_18 VOUT VSS cap_cmim w=75u l=75u
xcb_19 VOUT VSS cap_cmim w=75u l=75u
xcb_20 VOUT VSS cap_cmim w=75u l=75u
xcb_21 VOUT VSS cap_cmim w=75u l=75u
xcb_22 VOUT VSS cap_cmim w=75u l=75u
xcb_23 VOUT VSS cap_cmim w=75u l=75u
xcb_24 VOUT VSS cap_cmim w=75u l=75u
xcb_25 VOUT VSS cap_cmim w=75u l=75u
.ends pump_core
