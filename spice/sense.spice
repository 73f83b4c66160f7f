* sense: divider, cal switch, StrongARM comparator with trim DAC, output latch

.subckt sense VDD VSS VOUT VREF CAL CMPCLK T5 T4 T3 T2 T1 T0 PUMP

xdivider VOUT TAP VSS sense_divider
xswitch CAL TAP VREF INP INN VDD VSS sense_switch
xcomparator CMPCLK INP INN OP ON DP DN VDD VSS sense_comparator
xtrim T5 T4 T3 T2 T1 T0 DP DN VDD VSS sense_trim
xlatch OP ON PUMP VDD VSS sense_latch

* WIRE LOADS
* The bottom plate of the upper compensation MIM sits on VOUT, about 0.02 fF/um2 of Metal5 over 1330 um2.
Cw_plate VOUT VSS 27f
* Tap to the cal switch and on to the input pair, about 50 um of Metal2 at 0.1 fF/um each.
Cw_tap TAP VSS 5f
Cw_inp INP VSS 5f
Cw_vref VREF VSS 5f
Cw_inn INN VSS 5f
* Integrating nodes and outputs, short local routes kept equal on both sides.
Cw_dp DP VSS 1f
Cw_dn DN VSS 1f
Cw_op OP VSS 1f
Cw_on ON VSS 1f
.ends sense
