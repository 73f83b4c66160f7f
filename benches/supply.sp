gibcts supply rejection: 40 uA, clean supply, then a 100 mV, 1 MHz square wave added from 6 us

.include ../spice/gibcts.spice
.include ../build/stress/supply.save
.param iload=40u

* SUPPLY
* The square wave is centred on the corner's supply and has 10 ns edges. Two sources in series hold the
* supply clean until 6 us: the pulse rises by 100 mV as the offset steps down by 50 mV.
vclean supply_clean 0 {vdd}
vsquare supply_square supply_clean pulse(0 0.1 6u 10n 10n 490n 1u)
voffset supply_offset supply_square pwl(0 0 6u 0 6.01u -0.05)
rsup supply_offset vdd 0.5
* The host rail's own decoupling, 1 nF, without which the 0.5 ohm leaves vdd a picosecond pole that
* stops the integration.
cdecouple vdd 0 1n

* INPUTS
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p

xdut vdd 0 clk en vref vout ready gibcts
cready ready 0 10f

* LOAD
* A mirrored thick-oxide sink: it cannot pull VOUT below VSS, unlike an ideal current source. Long
* channels keep its current within a few percent of iload from 0.7 to 2.6 V.
vbias bias_supply 0 1.2
ibias bias_supply bias {iload}
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1
xmsink vout bias 0 0 sg13_hv_nmos w=20u l=4u ng=4 m=1

.ic v(vout)=2.53 v(xdut.va)=2.53 v(xdut.v1)={vdd}
.tran 0.2n 10u

.control
set num_threads=1
run
write supply.raw
.endc
