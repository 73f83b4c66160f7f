gibcts pump core: clock generator, CTS and output stages, one pulse after each skip into VOUT at 2.50 V

.include ../spice/clkgen.spice
.include ../spice/cts_stage.spice
.include ../spice/out_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
* Pump every other cycle: the decision changes while the clock is low, as the comparator's does.
vpump pump 0 pulse(0 {vdd} 30n 1n 1n 49n 100n)
vready ready 0 {vdd}

xclkgen vdd 0 clk ready pump ph1 ph2 off1 on2 cmpclk sclk clkgen
xcts vdd 0 ph1 off1 v1 cts_stage
xout vdd 0 v1 ph2 on2 va vout out_stage

* OUTPUT
* VOUT is held at its regulated value through 20 ohm, so every pulse meets the same output.
vout_source vout_hold 0 2.5
rout vout_hold vout 20
ccmp cmpclk 0 20f
csclk sclk 0 10f

.ic v(v1)={vdd} v(va)=2.5 v(xout.vh)=2.5

.save v(vdd) v(ph1) v(ph2) v(xcts.g1) v(xout.g2) v(v1) v(va) v(vout) v(xout.vh) i(vsup)
.save @n.xcts.xmp1.nsg13_hv_pmos[ids] @n.xout.xma.nsg13_hv_pmos[ids] @n.xout.xmd.nsg13_hv_pmos[ids]
.save @n.xcts.xmp1.nsg13_hv_pmos[ijs] @n.xcts.xmp1.nsg13_hv_pmos[ijd] @n.xout.xma.nsg13_hv_pmos[ijs]
.save @n.xout.xma.nsg13_hv_pmos[ijd] @n.xout.xmd.nsg13_hv_pmos[ijs] @n.xout.xmd.nsg13_hv_pmos[ijd]

.control
set num_threads=1
tran 0.2n 1.5u
let g1 = v(xcts.g1)
let g2 = v(xout.g2)
let vh = v(xout.vh)
* The kit's PSP reports ids as a magnitude, so the direction comes from the terminal voltages.
let mp1_current = @n.xcts.xmp1.nsg13_hv_pmos[ids] * ((v(vdd) gt v(v1)) - (v(vdd) lt v(v1)))
let ma_current = @n.xout.xma.nsg13_hv_pmos[ids] * ((v(v1) gt v(va)) - (v(v1) lt v(va)))
let md_current = @n.xout.xmd.nsg13_hv_pmos[ids] * ((v(va) gt v(vout)) - (v(va) lt v(vout)))
let well_current = @n.xcts.xmp1.nsg13_hv_pmos[ijs] + @n.xcts.xmp1.nsg13_hv_pmos[ijd] + @n.xout.xma.nsg13_hv_pmos[ijs] + @n.xout.xma.nsg13_hv_pmos[ijd] + @n.xout.xmd.nsg13_hv_pmos[ijs] + @n.xout.xmd.nsg13_hv_pmos[ijd]
let ph1 = v(ph1)
let ph2 = v(ph2)
let v1 = v(v1)
let va = v(va)
let vout = v(vout)
write core.raw ph1 ph2 g1 g2 v1 va vout vh mp1_current ma_current md_current well_current i(vsup)
.endc
