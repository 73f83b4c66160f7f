gibcts model: sense blocks side by side on one VOUT ramp, each with its own supply, clock route, reference and trim code

.include ../spice/sense.spice

* The script sets the ramp here and writes one block of sources and one sense instance per copy below.
.param vstart=2.38 vstop=2.62 ramp_at=100n ramp_stop=5u tstop=5.1u

* VOUT
vout_source vout_drive 0 pwl(0 {vstart} {ramp_at} {vstart} {ramp_stop} {vstop})
rout vout_drive vout 100

* COPIES

.tran 1n {tstop}

.control
set num_threads=1
run
write model_sense.raw
.endc
