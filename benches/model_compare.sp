gibcts whole circuit for the model comparison: regulation at a set load from near 2.50 V

.include ../spice/gibcts.spice

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
* The host rail's own decoupling, as in the regulate bench.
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
* The regulate bench's mirrored sink. Its bias rises once the calibration is over, so that the record starts
* near regulation without the calibration's droop.
vbias bias_supply 0 1.2
ibias bias_supply bias pwl(0 0 @load_at@ 0 @load_on@ @iload@)
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
vload vout sink 0
xmsink sink bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
cready ready 0 10f

.ic v(vout)=@vstart@ v(xdut.va)=@vstart@ v(xdut.v1)={vdd}
.save v(vout) v(xdut.ph2) v(xdut.cmpclk) v(xdut.pump) v(ready) i(vsup) i(vload)
* Gear integration with steps capped at 0.1 ns, as in the regulate bench under load.
.tran 0.2n @stop@ 0 0.1n

.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11
run
write model_compare.raw v(vout) v(xdut.ph2) v(xdut.cmpclk) v(xdut.pump) v(ready) i(vsup) i(vload)
.endc
