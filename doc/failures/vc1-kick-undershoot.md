# VC1's kick inverter was pushed beyond its rails

The thin-oxide inverter that drives VC1's boost capacitor (kickn) was pushed to -0.23 V and to 1.41 V with a
1.32 V supply (pump-core bench at fast_hot, schematic), and the supply bench gave -0.09 V of margin to the
thin-oxide rating at fast_hot.

Cause: each step of V1 reaches Z through the gate capacitance of the 40 um pull-up PMOS, and the 1.2 pF
boost capacitor passes it on to kickn, which a 4 um / 2 um inverter could not hold, so its junctions clamped
it.

Fix: the pull-up shrank with MP1 (MP1 120 um, pull-up 24 um) and the boost capacitor with it (0.75 pF), so
the disturbance is smaller at its source, and the inverter is four times wider (16 um / 8 um). kickn now
stays within -0.04 and 1.36 V at fast_hot (same bench).
