* trim_sar as it acts in ngspice: its RTL in Icarus through d_cosim, its outputs driven by kit cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt trim_logic VDD VSS SCLK EN PUMP CAL READY T5 T4 T3 T2 T1 T0

* The bridges stand for the input stage and output drivers of the registers: thresholds at mid-rail, 50 ps to
* sense an input, 100 ps edges out, so that the kit buffers see real edges.
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model trim_sar_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]
asar_in [SCLK EN PUMP] [d_sclk d_en d_pump] sar_in
asar [d_sclk d_en d_pump] [d_cal d_ready d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] trim_sar_model
asar_out [d_cal d_ready d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [sar_cal sar_ready sar_t5 sar_t4 sar_t3 sar_t2 sar_t1 sar_t0] sar_out

* OUTPUT BUFFERS
xbuf_cal CAL sar_cal VDD VSS sg13g2_buf_1
xbuf_ready READY sar_ready VDD VSS sg13g2_buf_2
xbuf_t5 T5 sar_t5 VDD VSS sg13g2_buf_1
xbuf_t4 T4 sar_t4 VDD VSS sg13g2_buf_1
xbuf_t3 T3 sar_t3 VDD VSS sg13g2_buf_1
xbuf_t2 T2 sar_t2 VDD VSS sg13g2_buf_1
xbuf_t1 T1 sar_t1 VDD VSS sg13g2_buf_1
xbuf_t0 T0 sar_t0 VDD VSS sg13g2_buf_1
.ends trim_logic
