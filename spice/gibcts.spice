* gibcts: regulated 2.50 V charge-pump supply, top level

.include clkgen.spice
.include cts_stage.spice
.include out_stage.spice
.include sense.spice
.include trim_logic.spice

.subckt gibcts VDD VSS CLK EN VREF VOUT READY

* ANALOG BLOCKS
xclkgen VDD VSS CLK READY PUMP PH1 PH2 OFF1 ON2 CMPCLK SCLK clkgen
xcts VDD VSS PH1 OFF1 V1 cts_stage
xout VDD VSS V1 PH2 ON2 VA VOUT out_stage
xsense VDD VSS VOUT VREF CAL CMPCLK T5 T4 T3 T2 T1 T0 PUMP sense

* CALIBRATION LOGIC
xlogic VDD VSS SCLK EN PUMP CAL READY T5 T4 T3 T2 T1 T0 trim_logic

* WIRE LOADS
* Routes between blocks, about 100 um of Metal2 at 0.1 fF/um, until the top is drawn.
Cw_pump PUMP VSS 10f
Cw_cmpclk CMPCLK VSS 10f
Cw_cal CAL VSS 10f
Cw_ready READY VSS 10f
.ends gibcts
