gibcts re-enable with a charged output: regulating at 40 uA, EN low for 3 us, then high again

.include ../spice/gibcts.spice
.param iload=40u

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
* The host rail's own decoupling, as in the start-up bench
cdecouple vdd 0 1n
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
* Enabled at 0.2 us, disabled from 5 us to 8 us
ven en_source 0 pwl(0 0 200n 0 201n {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd})
ren en_source en 1k
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p

xdut vdd 0 clk en vref vout ready gibcts

* LOAD
* The start-up bench's thick-oxide sink
vbias bias_supply 0 1.2
ibias bias_supply bias {iload}
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
vload vout sink 0
xmsink sink bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
cready ready 0 10f

.ic v(vout)=2.5 v(xdut.va)=2.5 v(xdut.v1)={vdd}

.save v(vout) v(en) v(xdut.cal)

.control
set num_threads=1
* The start-up bench's integration settings
option method=gear reltol=1e-3 abstol=1e-11 vntol=5e-5 rshunt=1e11 trtol=2
tran 0.5n 14u
write reenable.raw v(vout) v(en) v(xdut.cal)
.endc
