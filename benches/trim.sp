gibcts offset trim: divider, sense and trim_sar, then the output-referred threshold on a slow ramp

.include ../spice/clkgen.spice
.include ../spice/sense.spice
.include ../spice/trim_logic.spice

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 200n 0 201n {vdd})
ren en_source en 1k
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p
* Calibration ends near 1.6 us; the ramp then crosses 2.40 to 2.60 V at about 3.3 mV a comparison.
vout_source vout_drive 0 pwl(0 2.4 1.8u 2.4 4.8u 2.6)
rout vout_drive vout 100

* CLOCKS
* The clock generator is held at rest (RUN low) and only clocks the comparator and the logic.
vrun run 0 0
xclkgen vdd 0 clk run pump ph1 ph2 off1 on2 cmpclk sclk clkgen
cph1 ph1 0 1p
cph2 ph2 0 1p
coff1 off1 0 10f
con2 on2 0 10f

xsense vdd 0 vout vref cal cmpclk t5 t4 t3 t2 t1 t0 pump sense

* CALIBRATION LOGIC
xlogic vdd 0 sclk en pump cal ready t5 t4 t3 t2 t1 t0 trim_logic
cready ready 0 10f

.save v(vdd) v(vout) v(ready) v(cmpclk) v(pump) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.tran 0.2n 4.8u

.control
set num_threads=1
run
write trim.raw v(vout) v(ready) v(cmpclk) v(pump)
let code = (v(t4) gt v(vdd)/2)*16 + (v(t3) gt v(vdd)/2)*8 + (v(t2) gt v(vdd)/2)*4 + (v(t1) gt v(vdd)/2)*2 + (v(t0) gt v(vdd)/2)
let trim_magnitude = code[length(code) - 1]
let sign = (v(t5) gt v(vdd)/2)
let trim_sign = sign[length(sign) - 1]
print trim_magnitude trim_sign
.endc
