# The pump cannot hold 2.50 V at 40 uA at slow_cold

At slow_cold the regulate bench at 40 uA pumps every cycle and VOUT still falls (supply bench: 2.41 V mean
over 3 us), and start-up from a discharged output reaches only 0.97 V in 12 us (schematic, first full
sign-off run). The pump-core bench in the CI sign-off gives 2.28 pC per pulse after a skip into 2.50 V, against 2.05 pC per cycle
that 41 uA needs, and back-to-back pulses give less because V1 does not recover.

Cause, from the pump-core waveforms: MP1 gets only VDD of gate drive (1.08 V against a 0.78 V threshold), so
C1 recovers slowly and V1 enters phase B below 2 VDD; the parasitic capacitance on VA takes a further tenth of
each PH2 step. This is the first recorded attempt; the row stays open in signoff/pending with these figures.
Candidates for the next attempt: a wider MP1 driven from V1's own boost (its gate charge comes back as
overhead), a longer phase A for the recharge, and less parasitic capacitance on VA.

A 22 us start-up at slow_cold (`signoff sim signoff/gibcts.toml startup --corner slow_cold`) parks the output
at 1.02 V: below about 1.8 V only the start-up diode from VA carries charge, and at slow_cold its threshold
and the 40 uA sink leave it no margin.
