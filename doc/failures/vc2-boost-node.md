# VC2: a boosted pull-up gate drifted and left G2 low between pulses

Three versions drove the G2 pull-up from a boost capacitor kicked by a VDD-level inverter, with its top plate
clamped while G2 was low (to VH, then to a node one threshold below VOUT, then to VOUT). Each worked from a
discharged start but failed in the pump-core bench with VOUT held at 2.50 V at typ: the upward kick drove the
top plate above the clamp level, the clamp dumped that charge into VH (VH rose by 0.28 V) or into the
reference node, and the next downward kick left the pull-up with about 0.7 V of drive. G2 then rose to
about 0.5 V only and stayed there, MA conducted both ways and about 100 pC per pulse flowed back to VDD.

Fix: a plain latch on VH with a small pull-up (5 um), a strong cascoded pull-down, a diode-stopped low side
and a 0.5 pF capacitor that kicks G2 itself at each ON2 edge. Nothing in it floats, so no state is
remembered from one pulse to the next.
