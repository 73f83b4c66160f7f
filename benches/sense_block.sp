sense block: output-referred threshold and trim step on a slow VOUT ramp, three trim codes side by side

.include ../spice/sense.spice
.include ../build/xschem/sense_divider.spice
.include ../build/xschem/sense_switch.spice
.include ../build/xschem/sense_comparator.spice
.include ../build/xschem/sense_trim.spice
.include ../build/xschem/sense_latch.spice

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vclk cmpclk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
* The ramp steps about 6 mV a comparison, 2 mV at the comparator input.
vout_source vout_drive 0 pwl(0 2.3 200n 2.3 3.4u 2.7)
rout vout_drive vout 100
vref vref_source 0 0.8
vlow low 0 0
vhigh high 0 {vdd}

* CODE 0
vmeter_zero vdd vdd_zero 0
vclock_zero cmpclk_source clock_meter 0
rclk_zero clock_meter cmpclk_zero 50
rref_zero vref_source vref_zero 10k
cref_zero vref_zero 0 1p
xzero vdd_zero 0 vout vref_zero low cmpclk_zero low low low low low low pump_zero sense
* 20 fF of route and a kit-cell input of about 3 fF
cpump_zero pump_zero 0 23f

* CODE +31
vmeter_up vdd vdd_up 0
rclk_up cmpclk_source cmpclk_up 50
rref_up vref_source vref_up 10k
cref_up vref_up 0 1p
xup vdd_up 0 vout vref_up low cmpclk_up low high high high high high pump_up sense
cpump_up pump_up 0 23f

* CODE -31
vmeter_down vdd vdd_down 0
rclk_down cmpclk_source cmpclk_down 50
rref_down vref_source vref_down 10k
cref_down vref_down 0 1p
xdown vdd_down 0 vout vref_down low cmpclk_down high high high high high high pump_down sense
cpump_down pump_down 0 23f

.save v(vdd) v(vout) v(pump_zero) v(pump_up) v(pump_down) v(xzero.tap) i(vmeter_zero) i(vclock_zero)
.tran 0.2n 3.4u

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran fall_zero when v(pump_zero)=$&half fall=1 td=150n
meas tran fall_up when v(pump_up)=$&half fall=1 td=150n
meas tran fall_down when v(pump_down)=$&half fall=1 td=150n
meas tran threshold_zero find v(vout) at=$&fall_zero
meas tran threshold_up find v(vout) at=$&fall_up
meas tran threshold_down find v(vout) at=$&fall_down
meas tran tap_at_threshold find v(xzero.tap) at=$&fall_zero
meas tran supply_zero avg i(vmeter_zero) from=1u to=3u
* A driver from VDD supplies only the charging half of the clock current.
let charging = (i(vclock_zero) gt 0) * i(vclock_zero)
meas tran clock_zero avg charging from=1u to=3u
let ratio = tap_at_threshold / threshold_zero
let lsb_up = (threshold_up - threshold_zero) * ratio / 31 * 1000
let lsb_down = (threshold_zero - threshold_down) * ratio / 31 * 1000
let current = supply_zero * 1e6
let clock = clock_zero * 1e6
let delay = (fall_zero - floor(fall_zero / 50n) * 50n - 10.5n) * 1e9
echo "threshold = $&threshold_zero"
echo "lsb_up = $&lsb_up"
echo "lsb_down = $&lsb_down"
echo "supply_current = $&current"
echo "clock_current = $&clock"
echo "decision_delay = $&delay"
echo "tap_ratio = $&ratio"
.endc
