gibcts start-up from enable with every node discharged, 40 uA load

.include ../spice/gibcts.spice
.include ../build/stress/startup.save
.param iload=40u
* The record ends 2 us after the output has settled at typ and fast_hot, and at 22 us at slow_cold, where the
* start-up is slowest, so that an output still moving at 20 us shows as a miss.
.param tstop={vdd < 1.1 ? 22u : 12u}

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
* The host rail's own decoupling, 1 nF, without which the 0.5 ohm leaves vdd a picosecond pole that
* stops the integration.
cdecouple vdd 0 1n
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 200n 0 201n {vdd})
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

.ic v(vout)=0 v(xdut.v1)=0 v(xdut.va)=0

* Steps are capped at 0.25 ns: a 0.5 ns step into a comparison during calibration stopped the run with
* "timestep too small".
.tran 0.5n {tstop} 0 0.25n uic

.control
set num_threads=1
* Gear integration here: trapezoidal integration, which the other benches use, stopped this bench at every
* corner with "timestep too small".
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11
run
write startup.raw
.endc
