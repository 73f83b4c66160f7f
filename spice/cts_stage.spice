* CTS stage: lifts V1 from VDD to 2 VDD on PH1

.subckt cts_stage VDD VSS PH1 OFF1 V1

* TRANSFER SWITCH
* Its gate gets only VDD, 0.3 V over threshold at slow_cold, and V1 must recover within phase A. Wider than
* 120 um buys little capacity and costs VC1 charge from V1.
xmp1 V1 G1 VDD W1 sg13_hv_pmos w=120u l=0.5u ng=12
xwell VDD V1 W1 well_select

* GATE CONTROL
xvc1 VDD VSS OFF1 V1 W1 G1 vc1

* FLYING CAPACITOR
* 20 pF, twice CA, in four 5 pF units; bottom plates (MINUS, Metal5) on the driver.
xc1_1 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_2 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_3 V1 PH1 cap_cmim w=57.7u l=57.7u
xc1_4 V1 PH1 cap_cmim w=57.7u l=57.7u

* WIRE LOADS
* Bottom plates to substrate: 13,300 um2 of Metal5 at about 0.01 fF/um2, plus 100 um of wide Metal2.
Cw_ph1 PH1 VSS 150f
* V1 between the top plates, MP1, MA and the gate of MD: about 300 um of 2 um Metal4.
Cw_v1 V1 VSS 60f
.ends cts_stage
