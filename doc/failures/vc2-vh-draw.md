# VC2 drew three times MA's gate charge from VH

VC2 took 1.85 to 2.00 pC per pulse from VH, while MA's gate needed 0.34 to 0.53 pC (pump-core bench with
every block on its own supply meter, a pulse after each skip, VOUT held at 2.50 V, schematic). VH is charged
from VA, so each picocoulomb there costs three at VDD, and VC2 made 54 to 69 % of the pulse's overhead:

| Source of supply charge per pulse | typ | slow_cold | fast_hot |
|---|---|---|---|
| Delivered, net into VOUT | 4.84 pC | 1.93 pC | 7.54 pC |
| Overhead (supply less 3 q) | 8.27 | 8.15 | 9.96 |
| of which VC2, drawn from VH at about 3x | 5.22 | 5.62 | 5.40 |
| of which phase drivers' own share | 1.70 | 1.47 | 2.85 |
| of which clock logic | 0.73 | 0.57 | 1.03 |
| of which VC1 | 0.61 | 0.48 | 0.69 |

Cause, from the meters: the 0.5 pF kick capacitor on G2 moved about 1.1 pC each way and returned it to VDD,
not VH. The latch crowbarred on both ON2 edges (0.24 pC), and the G2B side with its 30 um diode took 0.38 pC.
The same draw, not MP1, set the slow_cold capacity (see the note on it).

First attempt: no kick capacitor on G2, a 6 um latch PMOS, a 1 um by 1 um refresh PMOS, a 30 um cascoded
pull-down and a 10 um diode on G2B. The draw fell to 0.75, 0.69 and 0.84 pC, but the slow_cold start-up
stalled with G2B parked 0.35 to 0.45 V above VSS, so the latch PMOS had no drive from a VH near VDD.

Fix (second attempt): G2B is pulled to VSS only in a window from ON2's fall to PH2's rise, through an HV
cascode over an LV NMOS. A NOR latch set by ON2 and cleared by PH2 opens the window only in a pumped cycle.
A 5 um capacitor lifts G2B by about 0.8 V as the window closes, so the latch PMOS never sees all of VH. A
separate PMOS (pf, gate V1) ties G2 to VA in phase A, and MA was cut from 80 to 20 um, because its gate
charge, not its resistance, set the delivered charge (slow_cold, charge per pulse delivered: 2.91 pC at
80 um, 3.03 at 60, 3.15 at 40, 3.21 at 30).

Figures after the fix, with the clock generator's mended pulse gate and smaller delay cells, from the
pump-core bench in a whole `signoff run signoff/gibcts.toml` (schematic):

| Per pulse | typ | slow_cold | fast_hot |
|---|---|---|---|
| Delivered, net into VOUT | 6.20 pC | 3.26 pC | 9.39 pC |
| Overhead | 3.99 | 4.14 | 4.66 |
| VC2 from VH | 0.21 | 0.47 | 0.12 |
| pf from VA | 0.38 | 0.25 | 0.51 |
| VC1 from V1 | 0.24 | 0.18 | 0.29 |
| Clock generator, logic and drivers | 15.35 | 9.58 | 22.25 |
| Capacity, a pulse every cycle | 122 uA | 61.8 uA | 186 uA |

MA still conducts for about 25 ps at PH2's rise at fast_hot (see the note on MA's backflow).
