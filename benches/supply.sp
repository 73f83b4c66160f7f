gibcts supply rejection: 40 uA with a clean supply and with a 100 mV, 1 MHz square wave, side by side

.include ../spice/gibcts.spice
.include ../build/stress/supply.save
.param iload=40u

* SUPPLIES
* The square wave is centred on the corner's supply, 10 ns edges.
vclean clean_source 0 {vdd}
rclean clean_source vdd_clean 0.5
vsquare square_source 0 pulse({vdd - 0.05} {vdd + 0.05} 0 10n 10n 490n 1u)
rsquare square_source vdd_square 0.5

* INPUTS
* Both copies take the same clock, enable and reference, each through its own source impedance.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk_clean clk_source clk_clean 50
rclk_square clk_source clk_square 50
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren_clean en_source en_clean 1k
ren_square en_source en_square 1k
vref vref_source 0 0.8
rref_clean vref_source vref_clean 10k
rref_square vref_source vref_square 10k
cref_clean vref_clean 0 1p
cref_square vref_square 0 1p

xclean vdd_clean 0 clk_clean en_clean vref_clean vout_clean ready_clean gibcts
xsquare vdd_square 0 clk_square en_square vref_square vout_square ready_square gibcts
cready_clean ready_clean 0 10f
cready_square ready_square 0 10f

* LOADS
vbias bias_supply 0 1.2
ibias bias_supply bias {iload}
xmbias bias bias 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1
xmsink_clean vout_clean bias 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1
xmsink_square vout_square bias 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1

.ic v(vout_clean)=2.53 v(xclean.va)=2.53 v(xclean.v1)={vdd} v(vout_square)=2.53 v(xsquare.va)=2.53 v(xsquare.v1)={vdd}
.tran 0.2n 9u

.control
option method=gear reltol=1e-4
run
write supply.raw
.endc
