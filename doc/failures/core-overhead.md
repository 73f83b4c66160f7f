# Pump-core overhead was above its 5 pC budget

The overhead row takes the supply charge of one pulse and its skipped cycle beyond three times the charge
delivered into VOUT. The first circuit gave 8.2, 7.5 and 10.3 pC at typ, slow_cold and fast_hot against 5 pC.
Attempts, each in the pump-core bench with every block on its own meter (`signoff sim signoff/gibcts.toml core
--corner CORNER`, schematic, VOUT held at 2.50 V, a pulse after each skip):

| Attempt | typ | slow_cold | fast_hot |
|---|---|---|---|
| First circuit (delivered charge counted as MD's forward charge) | 8.63 | 8.38 | 10.45 |
| 1. VC2 redesigned, pf added, well of the VH switch on a selector | 6.01 | 6.13 | 6.97 |
| 2. MA 80 to 20 um, MP1 200 to 120 um, VC1 resized | 4.73 | 4.75 | 5.61 |
| 3. Phase drivers at half width | 4.35 | 4.41 | 5.07 |
| With the mended pulse gate and smaller delay cells (whole sign-off run) | 3.99 | 4.14 | 4.66 |

Split of attempt 3 at fast_hot, per pulse: 9.49 pC delivered, 33.55 pC from the supply, of which the clock
generator with its drivers took 22.89 pC (2.4 times the delivered charge, 3.90 pC above twice it) and the CTS
stage 10.62 pC (1.13 pC above it). VA gave 0.63 pC beyond the delivered charge to G2 and VH, and V1 gave 0.29 pC
to VC1. The excess in the clock generator is the largest part: the charge that VA and V1 give away comes back
through the drivers at twice its value (about 1.9 pC), and the drivers' and logic's own charge is about 2 pC.

The row is met at every corner after the third attempt and the clock generator's changes.
