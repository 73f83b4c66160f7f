gibcts pulse gate: clock generator against the sense block, VOUT stepped across the threshold every cycle

.include ../spice/clkgen.spice
.include ../spice/sense.spice
.include ../spice/cts_stage.spice
.include ../spice/out_stage.spice
.include ../build/stress/clkgen.save
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
vready ready 0 {vdd}
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p
vlow low 0 0

* VOUT
* The search below sets vbase to the threshold, and the first two comparisons are made there. vstep then moves
* VOUT by the overdrive either side of it at each falling clock edge, half a cycle before the comparison: pump,
* skip, skip, pump, pump, skip, pump, three skips, three pumps, skip, pump, skip.
* The comparator's threshold moves 3 to 10 mV at VOUT towards its last decision, so 10 mV either side of the
* searched threshold leaves a few millivolts after each change, 1 to 2 mV at the comparator input, as in the
* sense bench's ramp.
.param overdrive=10m
vbase vout_base 0 2.5
vstep vout_drive vout_base pwl(0 0
+ 85n 0 86n {-overdrive} 135n {-overdrive} 136n {overdrive} 235n {overdrive} 236n {-overdrive}
+ 335n {-overdrive} 336n {overdrive} 385n {overdrive} 386n {-overdrive} 435n {-overdrive} 436n {overdrive}
+ 585n {overdrive} 586n {-overdrive} 735n {-overdrive} 736n {overdrive} 785n {overdrive} 786n {-overdrive}
+ 835n {-overdrive} 836n {overdrive})
rout vout_drive vout 100

* CLOCK GENERATOR
* The body of clkgen, with the logic and the drivers each on a metered supply.
vlogic vdd vdd_logic 0
vdrivers vdd vdd_drivers 0
xlogic vdd_logic 0 clk ready pump ph1_n ph2_n off1 on2 cmpclk sclk clock_logic
xdrv1 ph1_n ph1 vdd_drivers 0 phase_driver
xdrv2 ph2_n ph2 vdd_drivers 0 phase_driver

* LOADS
xsense vdd 0 vout vref low cmpclk low low low low low low pump sense
xcts vdd 0 ph1 off1 v1 cts_stage
xout vdd 0 v1 ph2 on2 va vpump out_stage
* The pump's output is held apart from the sensed VOUT, so that every comparison sees exactly the stepped level.
vpump_source vpump_hold 0 2.5
rpump vpump_hold vpump 20
* Routes between blocks as at the top level; SCLK runs to the trim logic.
cw_pump pump 0 10f
cw_cmpclk cmpclk 0 10f
cw_sclk sclk 0 10f

.ic v(v1)={vdd} v(va)=2.5 v(xout.vh)=2.5

.save v(vdd) v(cmpclk) v(pump) v(xlogic.want) v(xlogic.latch_open) v(ph1) v(ph2) v(off1) v(on2) i(vlogic)
.save i(vdrivers) i(vpump_source)

.control
set num_threads=1
* Gear integration here: trapezoidal integration rang on the sharp kit-cell edges and left a stacked node of the
* OFF1 gate 0.5 V below VSS at fast_hot, a false stress reading.
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11

* THRESHOLD SEARCH
* Each probe reads the second comparison from rest, because the first one's kickback shifts the inputs by a few
* millivolts for the comparisons after it. Eight halvings of 100 mV leave the threshold within 0.4 mV.
let low = 2.46
let high = 2.56
repeat 8
  let middle = (low + high) / 2
  alter vbase dc = $&middle
  tran 0.1n 80n
  meas tran decision find v(pump) at=78n
  if decision > 0.5 * v(vdd)[0]
    let low = middle
  else
    let high = middle
  end
end
let threshold = (low + high) / 2
echo "threshold = $&threshold"

* STEPPED RUN
alter vbase dc = $&threshold
tran 0.1n 910n
write clkgen.raw
.endc
