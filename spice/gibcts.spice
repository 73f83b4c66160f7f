* gibcts: regulated 2.50 V charge-pump supply, top level

.include clkgen.spice
.include pump_core.spice
.include sense.spice
.include trim_logic.spice

.subckt gibcts VDD VSS CLK EN VREF VOUT READY

* ANALOG BLOCKS
xclkgen VDD VSS CLK READY PUMP PH1 PH2 OFF1 ON2 CMPCLK SCLK clkgen
xcore VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT pump_core
xsense VDD VSS VOUT VREF CAL CMPCLK T5 T4 T3 T2 T1 T0 PUMP sense

* CALIBRATION LOGIC
xlogic VDD VSS SCLK EN PUMP CAL READY T5 T4 T3 T2 T1 T0 trim_logic

* WIRE LOADS
* Routes between blocks, about 100 um of Metal2 at 0.1 fF/um, until the top is drawn.
Cw_pump PUMP VSS 10f
Cw_cmpclk CMPCLK VSS 10f
Cw_cal CAL VSS 10f
Cw_ready READY VSS 10f
* PH1 and PH2 from the drivers to the core's bottom-plate bars, about 150 um of 10 um Metal5
Cw_ph1 PH1 VSS 30f
Cw_ph2 PH2 VSS 30f
.ends gibcts
