gibcts trim drift: the trim bench's circuit at one extreme, with the code found there or held from the other

.include ../spice/clkgen.spice
.include ../spice/sense.spice
.include ../spice/trim_logic.spice

* The measure script sets these for each deck, with the temperature and supply.
.param enable_at=60n vstart=2.42 vstop=2.58 ramp_at=110n ramp_stop=0.6u tstop=0.7u

* SUPPLY AND INPUTS
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
ren en_source en 1k
vref vref_source 0 0.8
rref vref_source vref 10k
cref vref 0 1p
vout_source vout_drive 0 pwl(0 {vstart} {ramp_at} {vstart} {ramp_stop} {vstop})
rout vout_drive vout 100

* CLOCKS
* The circuit matches the trim bench instance for instance, so that one seed draws the same mismatch in both.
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
.tran 0.2n {tstop}

.control
set num_threads=1
run
write trim_drift.raw v(vdd) v(vout) v(ready) v(cmpclk) v(pump) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
