* Output stage: lifts VA to 3 VDD on PH2 and hands its charge to VOUT through MD

.subckt out_stage VDD VSS V1 PH2 ON2 VA VOUT

* SWITCHES
* MA gets 2 VDD of drive in phase B from G2 at VSS. Its gate charge comes from VA at three times VDD cost,
* and 20 um still shares C1 into CA within phase B at slow_cold.
xma VA G2 V1 WA sg13_hv_pmos w=20u l=0.5u ng=2
xwa V1 VA WA well_select
* MD's gate is V1, low while VA is high.
xmd VOUT V1 VA WD sg13_hv_pmos w=100u l=0.5u ng=10
xwd VA VOUT WD well_select
* Start-up path: a diode from VA to VOUT. MD conducts only while VA exceeds V1 by a threshold, which VA does
* not do while VOUT is below about 1.8 V, so this device carries the output up to there.
xms VOUT VOUT VA WD sg13_hv_pmos w=20u l=0.5u ng=4

* HELD RAIL
* VH takes VA through a switch gated by V1 (low in phase A) and VOUT through one gated by VA (low in
* phase B), so it follows the larger node without a threshold of loss. It is precharged from VDD while VOUT
* is below VDD.
* xvha's VA end rises above VH at each PH2 rise, so its well sits on the larger of the two.
xvha VH V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8
xwh VA VH WH well_select
xvhb VH VA VOUT VH sg13_hv_pmos w=40u l=0.5u ng=8
xvhp VH VOUT VDD VH sg13_hv_pmos w=2u l=0.5u ng=1
* 6 pF: the charge of G2 in one rise (about 0.5 pC) moves VH by less than 0.1 V
xch VH VSS cap_cmim w=63u l=63u

* GATE CONTROL
* pf ties G2 to VA's peak in phase A, when VH still lags VA, so MA cannot conduct back into V1.
xvc2 VDD VSS ON2 PH2 VH G2 vc2
xpf G2 V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8

* FLYING CAPACITOR
* 10 pF in two 5 pF units; bottom plates on the driver.
xca_1 VA PH2 cap_cmim w=57.7u l=57.7u
xca_2 VA PH2 cap_cmim w=57.7u l=57.7u

* OUTPUT RESERVOIR
* 208 pF in twenty-five 75 um units, bottom plates on VSS. Thirty units (250 pF) put the core over
* the kit's recommended MIM total for a chip (MIM.gR, 174,800 um2); twenty-five leave room for the sense block.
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

* WIRE LOADS
* CA bottom plates: 6,700 um2 of Metal5 at about 0.01 fF/um2, plus the drive route.
Cw_ph2 PH2 VSS 80f
* VA between the top plates, MA, MD and the VH switch: about 250 um of 2 um Metal4.
Cw_va VA VSS 50f
.ends out_stage
