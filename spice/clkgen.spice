* Clock generator: pulse gate, edge sequencer and phase drivers

* The logic is a subcircuit of its own, so that a testbench can meter its supply apart from the drivers'.
.subckt clock_logic VDD VSS CLK READY PUMP PH1_N PH2_N OFF1 ON2 CMPCLK SCLK

* INPUT BUFFER
xin1 clk_n CLK VDD VSS sg13g2_inv_1
xin2 clk_buf clk_n VDD VSS sg13g2_inv_1

* COMPARATOR AND LOGIC CLOCKS
* The comparator fires on the rising edge, about 15 ns after PH2 rose in a pumped cycle; the logic is
* clocked on the falling edge, so that it reads a decision that settled half a cycle earlier.
xcmp CMPCLK clk_buf VDD VSS sg13g2_buf_1
xsclk SCLK clk_n VDD VSS sg13g2_buf_1

* PULSE GATE
* The latch is open while the delayed clock is low, so a cycle is either whole or absent. It closes about 5 ns
* after the comparator clock rises at every corner, at least 1.3 ns after the decision has settled, so that each
* comparison gates the cycle that starts there and not the one after it.
xwait clk_buf clk_late VDD VSS gate_delay
xopen latch_open clk_late VDD VSS sg13g2_inv_1
xwant want PUMP READY VDD VSS sg13g2_and2_1
xlatch enable want latch_open VDD VSS sg13g2_dlhq_1
xgate b0 clk_late enable VDD VSS sg13g2_and2_1

* EDGE SEQUENCER
* Four steps of one delay cell each, about 2.4 ns rising and 3.0 ns falling at typ. Only a pumped cycle moves them.
xdly1 b0 b1 VDD VSS delay_cell
xdly2 b1 b2 VDD VSS delay_cell
xdly3 b2 b3 VDD VSS delay_cell
xdly4 b3 b4 VDD VSS delay_cell

* Rising order: OFF1, PH1, PH2 falls, ON2. Falling order: ON2, PH2 rises, PH1, OFF1.
* ON2 ends with the cycle, two steps before PH2 rises, because G2 needs that long to reach VH at slow_cold.
xoff1 OFF1 b0 b4 VDD VSS sg13g2_or2_1
xon2 ON2 b0 b3 VDD VSS sg13g2_and2_1
xph1_n PH1_N b1 b3 VDD VSS sg13g2_nor2_1
* The AND with READY serves as the buffer of the PH2 path.
xph2_n PH2_N READY b2 VDD VSS sg13g2_and2_1

* WIRE LOADS
* OFF1 and ON2 run about 150 um to the gate controls of the pump stages, at 0.1 fF/um of Metal2.
Cw_off1 OFF1 VSS 15f
Cw_on2 ON2 VSS 15f
.ends clock_logic

.subckt clkgen VDD VSS CLK READY PUMP PH1 PH2 OFF1 ON2 CMPCLK SCLK
xlogic VDD VSS CLK READY PUMP ph1_n ph2_n OFF1 ON2 CMPCLK SCLK clock_logic

* PHASE DRIVERS
xdrv1 ph1_n PH1 VDD VSS phase_driver
xdrv2 ph2_n PH2 VDD VSS phase_driver
.ends clkgen
