gibcts pump core: clock generator, CTS and output stages, a pulse after each skip, then a pulse every cycle, into VOUT at 2.50 V

.include ../spice/clkgen.spice
.include ../spice/cts_stage.spice
.include ../spice/out_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND INPUTS
* No series resistance: 0.5 ohm on a rail with no decoupling made a picosecond pole that stopped
* trapezoidal integration ("timestep too small", trouble with node vdd).
vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_source clk 50
* A pulse every other cycle up to 1.5 us, then every cycle: the decision changes while the clock is low, as
* the comparator's does.
vskip skip 0 pulse(0 {vdd} 30n 1n 1n 49n 100n)
vrun run 0 pwl(0 0 1.53u 0 1.531u {vdd})
bpump pump 0 v = max(v(skip), v(run))
vready ready 0 {vdd}

* Each block on its own meter
vclock_meter vdd vdd_clock 0
vcts_meter vdd vdd_cts 0
vout_meter vdd vdd_out 0
xclkgen vdd_clock 0 clk ready pump ph1 ph2 off1 on2 cmpclk sclk clkgen
xcts vdd_cts 0 ph1 off1 v1 cts_stage
xout vdd_out 0 v1 ph2 on2 va vout out_stage

* OUTPUT
* VOUT is held at its regulated value through 20 ohm, so every pulse meets the same output.
vout_source vout_hold 0 2.5
rout vout_hold vout 20
ccmp cmpclk 0 20f
csclk sclk 0 10f

* THRESHOLD REPLICA
* A diode-connected copy of MA at 100 nA x W/L gives the high-voltage PMOS threshold at this corner, the
* source-gate voltage below which a switch is taken as off.
vreplica replica_source 0 2.5
ireplica replica_gate 0 16u
xreplica replica_gate replica_gate replica_source replica_source sg13_hv_pmos w=80u l=0.5u ng=8

.ic v(v1)={vdd} v(va)=2.5 v(xout.vh)=2.5

.save v(vdd) v(ph1) v(ph2) v(xcts.g1) v(xout.g2) v(v1) v(va) v(vout) v(xout.vh) v(xcts.xvc1.z) v(xout.xvc2.g2b)
.save i(vsup) i(vout_source) v(replica_gate) i(vclock_meter) i(vcts_meter) i(vout_meter)
.save @n.xout.xpf.nsg13_hv_pmos[ids]
.save @n.xcts.xmp1.nsg13_hv_pmos[ids] @n.xout.xma.nsg13_hv_pmos[ids] @n.xout.xmd.nsg13_hv_pmos[ids]
.save @n.xout.xvc2.xpa.nsg13_hv_pmos[ids] @n.xout.xvc2.xpb.nsg13_hv_pmos[ids]
.save @n.xcts.xvc1.xpup.nsg13_hv_pmos[ids] @n.xcts.xvc1.xpcl.nsg13_hv_pmos[ids]
.save @n.xcts.xmp1.nsg13_hv_pmos[ijs] @n.xcts.xmp1.nsg13_hv_pmos[ijd]
.save @n.xcts.xwell.xpa.nsg13_hv_pmos[ijs] @n.xcts.xwell.xpa.nsg13_hv_pmos[ijd]
.save @n.xcts.xwell.xpb.nsg13_hv_pmos[ijs] @n.xcts.xwell.xpb.nsg13_hv_pmos[ijd]
.save @n.xcts.xvc1.xpup.nsg13_hv_pmos[ijs] @n.xcts.xvc1.xpup.nsg13_hv_pmos[ijd]
.save @n.xcts.xvc1.xpcl.nsg13_hv_pmos[ijs] @n.xcts.xvc1.xpcl.nsg13_hv_pmos[ijd]
.save @n.xout.xma.nsg13_hv_pmos[ijs] @n.xout.xma.nsg13_hv_pmos[ijd]
.save @n.xout.xmd.nsg13_hv_pmos[ijs] @n.xout.xmd.nsg13_hv_pmos[ijd]
.save @n.xout.xms.nsg13_hv_pmos[ijs] @n.xout.xms.nsg13_hv_pmos[ijd]
.save @n.xout.xvha.nsg13_hv_pmos[ijs] @n.xout.xvha.nsg13_hv_pmos[ijd]
.save @n.xout.xvhb.nsg13_hv_pmos[ijs] @n.xout.xvhb.nsg13_hv_pmos[ijd]
.save @n.xout.xvhp.nsg13_hv_pmos[ijs] @n.xout.xvhp.nsg13_hv_pmos[ijd]
.save @n.xout.xpf.nsg13_hv_pmos[ijs] @n.xout.xpf.nsg13_hv_pmos[ijd]
.save @n.xout.xwa.xpa.nsg13_hv_pmos[ijs] @n.xout.xwa.xpa.nsg13_hv_pmos[ijd]
.save @n.xout.xwa.xpb.nsg13_hv_pmos[ijs] @n.xout.xwa.xpb.nsg13_hv_pmos[ijd]
.save @n.xout.xwd.xpa.nsg13_hv_pmos[ijs] @n.xout.xwd.xpa.nsg13_hv_pmos[ijd]
.save @n.xout.xwd.xpb.nsg13_hv_pmos[ijs] @n.xout.xwd.xpb.nsg13_hv_pmos[ijd]
.save @n.xout.xwh.xpa.nsg13_hv_pmos[ijs] @n.xout.xwh.xpa.nsg13_hv_pmos[ijd]
.save @n.xout.xwh.xpb.nsg13_hv_pmos[ijs] @n.xout.xwh.xpb.nsg13_hv_pmos[ijd]
.save @n.xout.xvc2.xpa.nsg13_hv_pmos[ijs] @n.xout.xvc2.xpa.nsg13_hv_pmos[ijd]
.save @n.xout.xvc2.xpb.nsg13_hv_pmos[ijs] @n.xout.xvc2.xpb.nsg13_hv_pmos[ijd]

.control
set num_threads=1
* Steps of at most 50 ps: with 0.2 ns steps the phase driver's three stages switched within two steps and
* the next step failed to converge ("timestep too small") at some sizes of the output stage.
tran 0.2n 2.5u 0 0.05n
let g1 = v(xcts.g1)
let g2 = v(xout.g2)
let vh = v(xout.vh)
let g2b = v(xout.xvc2.g2b)
let z = v(xcts.xvc1.z)
* The kit's PSP reports ids as a magnitude, so the direction comes from the terminal voltages.
let mp1_current = @n.xcts.xmp1.nsg13_hv_pmos[ids] * ((v(vdd) gt v(v1)) - (v(vdd) lt v(v1)))
let ma_current = @n.xout.xma.nsg13_hv_pmos[ids] * ((v(v1) gt v(va)) - (v(v1) lt v(va)))
let pf_current = @n.xout.xpf.nsg13_hv_pmos[ids] * ((v(va) gt g2) - (v(va) lt g2))
let md_current = @n.xout.xmd.nsg13_hv_pmos[ids] * ((v(va) gt v(vout)) - (v(va) lt v(vout)))
* What VC2 takes from VH, and VC1 from V1, through the PMOS whose sources sit on those rails
let vc2_current = @n.xout.xvc2.xpa.nsg13_hv_pmos[ids] * ((vh gt g2) - (vh lt g2))
let vc2_current = vc2_current + @n.xout.xvc2.xpb.nsg13_hv_pmos[ids] * ((vh gt g2b) - (vh lt g2b))
let vc1_current = @n.xcts.xvc1.xpup.nsg13_hv_pmos[ids] * ((v(v1) gt g1) - (v(v1) lt g1))
let vc1_current = vc1_current + @n.xcts.xvc1.xpcl.nsg13_hv_pmos[ids] * ((v(v1) gt z) - (v(v1) lt z))
* Junction current of every high-voltage PMOS in the core, each counted by its magnitude
let well_current = 0 * time
let well_current = well_current + abs(@n.xcts.xmp1.nsg13_hv_pmos[ijs]) + abs(@n.xcts.xmp1.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xcts.xwell.xpa.nsg13_hv_pmos[ijs]) + abs(@n.xcts.xwell.xpa.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xcts.xwell.xpb.nsg13_hv_pmos[ijs]) + abs(@n.xcts.xwell.xpb.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xcts.xvc1.xpup.nsg13_hv_pmos[ijs]) + abs(@n.xcts.xvc1.xpup.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xcts.xvc1.xpcl.nsg13_hv_pmos[ijs]) + abs(@n.xcts.xvc1.xpcl.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xma.nsg13_hv_pmos[ijs]) + abs(@n.xout.xma.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xmd.nsg13_hv_pmos[ijs]) + abs(@n.xout.xmd.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xms.nsg13_hv_pmos[ijs]) + abs(@n.xout.xms.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xvha.nsg13_hv_pmos[ijs]) + abs(@n.xout.xvha.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xvhb.nsg13_hv_pmos[ijs]) + abs(@n.xout.xvhb.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xvhp.nsg13_hv_pmos[ijs]) + abs(@n.xout.xvhp.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xpf.nsg13_hv_pmos[ijs]) + abs(@n.xout.xpf.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwa.xpa.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwa.xpa.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwa.xpb.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwa.xpb.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwd.xpa.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwd.xpa.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwd.xpb.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwd.xpb.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwh.xpa.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwh.xpa.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xwh.xpb.nsg13_hv_pmos[ijs]) + abs(@n.xout.xwh.xpb.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xvc2.xpa.nsg13_hv_pmos[ijs]) + abs(@n.xout.xvc2.xpa.nsg13_hv_pmos[ijd])
let well_current = well_current + abs(@n.xout.xvc2.xpb.nsg13_hv_pmos[ijs]) + abs(@n.xout.xvc2.xpb.nsg13_hv_pmos[ijd])
let vdd = v(vdd)
let threshold = 2.5 - v(replica_gate)
let ph1 = v(ph1)
let ph2 = v(ph2)
let v1 = v(v1)
let va = v(va)
let vout = v(vout)
write core.raw vdd threshold ph1 ph2 g1 g2 v1 va vout vh mp1_current ma_current md_current vc2_current vc1_current well_current i(vsup) i(vout_source) i(vclock_meter) i(vcts_meter) i(vout_meter) pf_current
.endc
