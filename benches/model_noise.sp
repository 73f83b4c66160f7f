gibcts model: noise estimate of the divider at TAP and of the comparator's input stage while it integrates

.include ../spice/sense.spice

* DIVIDER
* VOUT held at 2.50 V, TAP loaded by the closed tap switch and the hold capacitor as it is while regulating.
vout_source vout_drive 0 dc 2.5 ac 1
rout vout_drive vout 100
xdivider vout tap 0 sense_divider
vcal_low cal_low 0 0
vsupply_divider supply_divider 0 {vdd}
vref_divider reference_divider 0 0.8
rref_divider reference_divider vref_divider 10k
cref_divider vref_divider 0 1p
xswitch cal_low tap vref_divider inp_divider inn_divider supply_divider 0 sense_switch
cw_tap tap 0 5f

* COMPARATOR
* The clock is high and OP and ON sit just under VDD, so the input pair conducts through M4 and M5 as in the
* integration phase before the latch regenerates. The output is the pair's current into OP and ON, read on
* noiseless 10 kohm resistors, because M4 and M5 cascode the pair and add almost nothing to that current.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vclock clock 0 {vdd}
rclock clock cmpclk 50
vinp inp_drive 0 dc 0.8 ac 1
rinp inp_drive inp 100
vinn inn_drive 0 0.8
rinn inn_drive inn 100
xhold_p inp 0 cap_cmim w=10u l=10u
xhold_n inn 0 cap_cmim w=10u l=10u
xcomparator cmpclk inp inn op on dp dn vdd 0 sense_comparator
rop vdd op 10k noisy=0
ron vdd on 10k noisy=0
vlow low 0 0
xtrim low low low low low low dp dn vdd 0 sense_trim
cw_dp dp 0 1f
cw_dn dn 0 1f

.control
set num_threads=1
* The script sets both bands on the noise lines below.
noise v(tap) vout_source dec 20 1 1e9
echo "divider_noise = $&onoise_total"
noise v(op, on) vinp dec 20 1e6 250e6
echo "comparator_noise = $&inoise_total"
echo "comparator_output_noise = $&onoise_total"
quit 0
.endc
