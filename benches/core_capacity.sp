gibcts pump core capacity: the drawn core clocked every cycle into VOUT held at 2.50 V

.include ../spice/clkgen.spice
.include ../build/xschem/phase_driver.spice
.include ../build/xschem/delay_cell.spice
.include ../build/xschem/gate_delay.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND INPUTS
* An ideal supply, as in the pump-core bench of the schematic: 0.5 ohm with no decoupling stopped the run.
vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
vpump pump 0 {vdd}
vready ready 0 {vdd}

xclkgen vdd 0 clk ready pump ph1 ph2 off1 on2 cmpclk sclk clkgen
xcore vdd 0 ph1 off1 ph2 on2 v1 va vout pump_core
ccmp cmpclk 0 20f
csclk sclk 0 10f

* OUTPUT
* The source holds VOUT at its regulated value through 20 ohm; the current into it is the capacity.
rout vout vout_hold 20
vout_source vout_hold 0 2.5

.ic v(v1)={vdd} v(va)=2.5 v(xcore.vh)=2.5

.save v(ph1) v(ph2) v(v1) v(va) v(vout) i(vout_source) i(vsup)

.control
set num_threads=1
* Steps of at most 50 ps, as in the pump-core bench of the schematic: longer steps jumped over the phase
* drivers' edges and the run stopped with "timestep too small".
tran 0.2n 1.5u 0 0.05n
let delivered = i(vout_source)
let supply = -i(vsup)
let ph1 = v(ph1)
let ph2 = v(ph2)
let v1 = v(v1)
let va = v(va)
let vout = v(vout)
write capacity.raw delivered supply ph1 ph2 v1 va vout
.endc
