gibcts pump model: the drawn core and clock generator, VDD and VOUT stepped through set levels, pulses in a fixed pattern

.include ../spice/clkgen.spice

* SUPPLY AND INPUTS
* The run writes every level into the PWL lists. The supply, clock and READY step together while the clock is
* low, and PUMP changes 15 ns before each clock edge, as the comparator's decision does half a cycle earlier.
vsup vdd 0 pwl(@supply@)
vclk clk_source 0 pwl(@clock@)
rclk clk_source clk 50
vpump pump_source 0 pwl(@pump@)
rpump pump_source pump 1k
vready ready_source 0 pwl(@supply@)
rready ready_source ready 1k

xclkgen vdd 0 clk ready pump ph1 ph2 off1 on2 cmpclk sclk clkgen
xcore vdd 0 ph1 off1 ph2 on2 v1 va vout pump_core
ccmp cmpclk 0 20f
csclk sclk 0 10f

* OUTPUT
* The divider and its wiring load VOUT as in the whole circuit. The source holds VOUT through 20 ohm.
xdivider vout tap 0 sense_divider
cw_plate vout 0 27f
cw_tap tap 0 5f
rout vout vout_hold 20
vout_source vout_hold 0 pwl(@output@)

.ic v(v1)=@vdd@ v(va)=2.5 v(vout)=2.5 v(xcore.vh)=2.5

.control
set num_threads=1
* Gear integration with steps capped at 0.1 ns, as in the whole-circuit benches under load.
option method=gear
tran 0.2n @stop@ 0 0.1n
let delivered = i(vout_source)
let supply = -i(vsup)
let vout = v(vout)
let cmpclk = v(cmpclk)
let ph2 = v(ph2)
write model_core.raw delivered supply vout cmpclk ph2
.endc
