# The supply shift at slow_cold missed once the reservoir was cut

To bring the drawn core under the kit's recommended MIM total (see the note on MIM area), CB was cut from 30
to 25 units (250 to 208 pF). The supply bench at slow_cold then gave a mean shift of 17.4 mV against 15 mV
(`signoff sim signoff/gibcts.toml supply --corner slow_cold`, extracted core); it had given 14.0 mV with
250 pF.

## Split

Read from the same run, half period by half period of the square wave (vout and the PH2 pulses saved by
the bench):

| Half period | VDD | Pulses | Mean VOUT |
|---|---|---|---|
| before the square wave | 1.080 V | 7 to 8 of 10 | 2.496 to 2.498 V |
| high half | 1.129 V | 7 of 10 | 2.487 to 2.488 V |
| low half | 1.031 V | 10 of 10 | 2.467 to 2.473 V |

In the low half the pump runs every cycle and VOUT still falls about 55 mV in 500 ns: at 1.03 V the core
delivers less than the 41 uA of load and divider. About 13.6 mV of the 17.4 mV shift comes from the low
half and 3.7 mV from the high half, which recovers the deficit. The deficit is a charge, so its dip is
that charge over CB, and the cut raised the shift by 250/208, as the design review of the cut predicted.

The pump-core bench at slow_cold and 1.03 V (`signoff sim signoff/gibcts.toml core --corner slow_cold
--at vdd=1.03`, schematic) then split the pulse: 1.98 pC delivered, and 0.86 pC drawn by VC2 from VH,
against 0.47 pC at 1.08 V. A copy of that run with VC2's PMOS currents saved split VC2's draw further:
of the 1.16 pC through pa, 0.30 pC flowed while G2 rose (the charge MA's gate needs) and 0.86 pC while G2
fell or stood. When ON2 rises, ns pulls G2 down while pa, whose gate G2B floats about 0.8 V above VSS, is
still on; the two fight until the weak pb has lifted G2B to VH. At 1.03 V the cascoded pull-down is slow,
so the fight is long. The capacity there was 35.3 uA into 2.50 V.

## Fix

A second boost capacitor in VC2, cb2, from G2B to on2d: ON2's rise lifts G2B once more, so pa is nearly off
while the pull-down acts. Trials in the same copy of the run:

| Variant | pa charge while G2 falls or stands | Capacity at 1.03 V |
|---|---|---|
| as drawn | 0.86 pC | 35.3 uA |
| cb2 of 5 x 5 um | 0.49 pC | 40.9 uA |
| cb2 of 8 x 8 um | 0.30 pC | 44.1 uA |
| pb widened to 2 um, no cb2 | the latch no longer switched | |

With cb2 of 8 x 8 um and CB at 208 pF the supply bench at slow_cold gives 9.5 mV (same command, extracted
core). At 1.08 V the change is small: VC2 draws 0.46, 0.29 and 0.20 pC from VH at slow_cold, typ and
fast_hot (0.47, 0.21 and 0.12 before), the overhead is 4.00, 4.12 and 4.78 pC, and the extracted core's
capacity at slow_cold rose from 55.3 to 58.2 uA (`signoff run signoff/pump_core.toml`).
