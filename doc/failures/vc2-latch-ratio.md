# VC2: the latch pull-up won against the pull-down at slow_cold

With a 12 um latch PMOS the cascoded NMOS pull-down (60 um per device, 1.08 V of gate drive) could not pull G2
low at slow_cold: G2 stopped at 1.4 V, the latch drew current from VH and VH fell from 2.5 to 1.7 V during
the pulse (pump-core bench, slow_cold, schematic).

Fix: the latch PMOS was cut to 5 um and the G2 kick capacitor helps both edges. The ratio of the pull-down
to the latch PMOS now holds at slow_cold, and the rise of G2 is carried by the kick.
