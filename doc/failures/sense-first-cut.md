# Sense block: kickback, divider lag and trim step

- Kickback offset: the first comparator tail (1/0.5 um) finished integrating within the clock edge, and the
  input pair kicked INP, which sits behind a transmission gate, about 50 mV down (threshold 2.673 V). Fix: a
  150 fF hold capacitor on each input, a matching always-on gate on INN and a 0.3/2 um tail, so that
  integration lasts about 2 ns.
- Divider lag: capacitors sized by the 17:8 ratio alone left the tap 8 mV behind a 0.13 V/us ramp, because each
  rhigh unit has about 17 fF to the substrate. Fix: 2.0 pF and 3.76 pF, sized for no lag on a ramp; a step now
  overshoots by about 4 % and settles within 1 us.
- Trim step: the first DAC capacitors gave 3.3 mV and then 1.85 mV per step. Fix: 0.3/0.18 um MOS capacitors,
  about 1.06 mV at typ.
- Seeds: `set rndseed` in the deck did not repeat the mismatch draws; `.option seed` does, and signoff sets it.

Figures: sense block bench, hand runs at the three corners, schematic.
