gibcts regulation from initial conditions near 2.50 V, load {iload}

.include ../spice/gibcts.spice
.param iload=40u
* At no load one limit cycle lasts 6.1, 4.1 and 6.0 us at typ, slow_cold and fast_hot (signoff run of the
* whole circuit on the extracted core, 48 us records), so 30 us hold three whole cycles after the 3.5 us warm-up
* with 2.8 us to spare at typ. The record starts just above the threshold so that the first pulse comes soon
* after calibration.
.param tstop={iload > 1u ? 10u : 30u}
.param vstart={iload > 1u ? 2.53 : 2.51}

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
* The host rail's own decoupling, 1 nF, without which the 0.5 ohm leaves vdd a picosecond pole that
* stops the integration.
cdecouple vdd 0 1n
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p

xdut vdd 0 clk en vref vout ready gibcts

* LOAD
* A mirrored thick-oxide sink: it cannot pull VOUT below VSS, unlike an ideal current source. Long
* channels keep its current within a few percent of iload from 0.7 to 2.6 V.
vbias bias_supply 0 1.2
ibias bias_supply bias {iload}
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
vload vout sink 0
xmsink sink bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
cready ready 0 10f

.ic v(vout)={vstart} v(xdut.va)={vstart} v(xdut.v1)={vdd}
.save v(vout) v(xdut.ph2) i(vsup) i(vload)
.param tmax={iload > 1u ? 0.1n : 0.2n}
* Gear integration with steps capped at 0.1 ns under load: trapezoidal integration with 0.2 ns steps
* stopped the fast_hot run at 40 uA with "timestep too small" at 2.81 us, as in the start-up bench.
.tran 0.2n {tstop} 0 {tmax}

.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11
run
write regulate.raw v(vout) v(xdut.ph2) i(vsup) i(vload)
.endc
