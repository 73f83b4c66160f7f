# Start-up stalled at 0.2 V without a start-up path

The first whole-circuit start-up (typ, 40 uA sink, schematic) reached only 0.42 V in 12 us. MD conducts only
while VA exceeds its gate V1 by a threshold; at rest V1 is VDD, so VA parked near 1.8 V and MD passed charge
only for a few nanoseconds after each PH1 fall, about as much as the 40 uA load took away.

Fix: a diode-connected PMOS from VA to VOUT (xms in out_stage, 20 um) carries the output up to about 1.8 V,
where MD takes over. It is off in phase B (VA below VOUT) and only conducts forward in regulation. The
start-up then settled at 2.50 V in 9.1 us (same bench and corner); with the later changes the CI
sign-off reads 8.86 us.
