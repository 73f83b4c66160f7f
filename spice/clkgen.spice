* Clock generator: pulse gate, edge sequencer and phase drivers

.subckt clkgen VDD VSS CLK READY PUMP PH1 PH2 OFF1 ON2 CMPCLK SCLK

* INPUT BUFFER
xin1 clk_n CLK VDD VSS sg13g2_inv_2
xin2 clk_buf clk_n VDD VSS sg13g2_inv_4

* COMPARATOR AND LOGIC CLOCKS
* The comparator fires on the rising edge, about 20 ns after PH2 rose in a pumped cycle; the logic is
* clocked on the falling edge, so that it reads a decision that settled half a cycle earlier.
xcmp CMPCLK clk_buf VDD VSS sg13g2_buf_2
xsclk SCLK clk_n VDD VSS sg13g2_buf_1

* PULSE GATE
* Each cycle starts one delay cell (about 2.6 ns) after the clock edge, while the comparator resolves. The
* latch is open only while the delayed clock is low, so a cycle is either whole or absent.
xdly0 clk_buf clk_late VDD VSS delay_cell
xlate_n clk_late_n clk_late VDD VSS sg13g2_inv_1
xwant want PUMP READY VDD VSS sg13g2_and2_1
xlatch enable want clk_late_n VDD VSS sg13g2_dlhq_1
xgate b0 clk_late enable VDD VSS sg13g2_and2_2

* EDGE SEQUENCER
* Three equal steps of one delay cell each (about 2.6 ns at typ and 3.2 ns at slow_cold).
xdly1 b0 b1 VDD VSS delay_cell
xdly2 b1 b2 VDD VSS delay_cell
xdly3 b2 b3 VDD VSS delay_cell

* Rising order: OFF1, PH1, PH2 falls, ON2. Falling order: ON2, PH2 rises, PH1, OFF1.
* ON2 ends with the undelayed clock, two steps before PH2 rises, because G2 needs that long to reach VH at
* slow_cold.
xoff1 OFF1 b0 b3 VDD VSS sg13g2_or2_1
xon2 ON2 clk_buf b3 VDD VSS sg13g2_and2_1
xph1_n ph1_n b1 b2 VDD VSS sg13g2_nor2_1
xph2_n ph2_n b1 b2 VDD VSS sg13g2_and2_1

* PHASE DRIVERS
xdrv1 ph1_n PH1 VDD VSS phase_driver
xdrv2 ph2_n PH2 VDD VSS phase_driver

* WIRE LOADS
* OFF1 and ON2 run about 150 um to the gate controls of the pump stages, at 0.1 fF/um of Metal2.
Cw_off1 OFF1 VSS 15f
Cw_on2 ON2 VSS 15f
.ends clkgen
