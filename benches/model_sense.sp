gibcts model: sense blocks side by side, each with its own VOUT ramp, supply, clock, reference and trim code

.include ../spice/sense.spice

* Gear integration, because trap stopped one mismatch run at 0.1 ns steps with 'timestep too small' in the
* first nanosecond; gear at 0.1 ns gave that run's offsets to the microvolt of trap at 0.2 ns.
.option method=gear

* The script sets the ramp's times here and writes the sources and one sense instance per copy below. Every
* copy ramps its own VOUT over the same comparisons, from its own start to its own stop.
.param ramp_at=110n ramp_stop=2.11u tstop=2.165u

* COPIES

.tran 0.2n {tstop}

.control
set num_threads=1
run
write model_sense.raw
.endc
