gibcts load step 10 uA to 40 uA and back, regulating from initial conditions near 2.50 V

.include ../spice/gibcts.spice
.param ilow=10u
.param ihigh=40u
.param tup=5u
.param tdown=10u
.param tedge=20n

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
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
* The regulate bench's thick-oxide mirror, with its reference current ramped in 20 ns. The mirror's own gate
* capacitance then sets the edge that VOUT sees.
vbias bias_supply 0 1.2
ibias bias_supply bias pwl(0 {ilow} {tup} {ilow} {tup + tedge} {ihigh} {tdown} {ihigh} {tdown + tedge} {ilow})
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
vload vout sink 0
xmsink sink bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
cready ready 0 10f

.ic v(vout)=2.53 v(xdut.va)=2.53 v(xdut.v1)={vdd}
.save v(vout) v(xdut.ph2) i(vsup) i(vload)
.tran 0.2n 15u 0 0.1n

.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11
run
write load_step.raw v(vout) v(xdut.ph2) i(vsup) i(vload)

* FIGURES
* The measures stay in the control block: with .meas cards ngspice ran the whole analysis a second time in
* batch mode, with the logic's co-simulation already spent.
meas tran vout_least_before min v(vout) from=3.5u to=5u
meas tran vout_least_at_40u min v(vout) from=5u to=10u
meas tran vout_most_after max v(vout) from=10u to=15u
meas tran iload_low avg i(vload) from=3.5u to=5u
meas tran iload_high avg i(vload) from=6u to=10u
.endc
