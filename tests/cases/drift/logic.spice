* logic block for the drift deck builder

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt trim_logic VDD VSS
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]
.ends trim_logic
