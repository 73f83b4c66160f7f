test deck for the drift deck builder

.include logic.spice

.param enable_at=60n vstart=2.42 vstop=2.58 ramp_at=110n tstop=0.7u

vsup vdd 0 {vdd}
xlogic vdd 0 trim_logic
.tran 0.5n {tstop}
.end
