# The pump could not hold 2.50 V at 40 uA at slow_cold

At slow_cold the regulate bench at 40 uA pumped every cycle and VOUT still fell (supply bench: 2.41 V mean
over 3 us), and start-up from a discharged output reached only 0.97 V in 12 us (schematic, first full
sign-off run). The pump-core bench gave 2.28 pC per pulse after a skip into 2.50 V, against 2.05 pC per
cycle that 41 uA needs.

First recorded attempt named MP1 as the cause (its gate gets only VDD of drive) and left the row open. That
was wrong. The split by meter shows VA handing out 4.04 pC per pulse at slow_cold, 2.25 to MD and 1.79 to VH,
from which VC2 drew its gate charge. MP1 moves 90 % of its charge in 7.6 ns of a 12.6 ns window, and V1 is
within 13 mV of VDD when G1 rises, so MP1 was never the limit. With VC2 fed from an ideal 2.5 V rail the
delivered charge rose from 1.93 to 4.07 pC.

Fix: VC2 was redesigned so that it takes charge only to switch MA (see the note on VC2's draw from VH), and
MA was narrowed from 80 to 20 um. MP1 was then narrowed from 200 to 120 um, which cuts VC1's draw from V1
without losing capacity (slow_cold, a pulse every cycle: 60.4 uA at 120 um, 54.8 uA at 80 um, pump-core
bench with MA at 30 um). The pump-core bench now gives 61.8 uA at slow_cold with a pulse every cycle
(`signoff run signoff/gibcts.toml`, schematic), and the drawn core 55.3 uA on its extracted netlist
(`signoff run signoff/pump_core.toml`).

A 22 us start-up at slow_cold parked the output at 1.02 V with the old VC2: VH sat at 1.52 to 1.59 V and
G2B a diode drop above VSS, so the latch PMOS had about its threshold of drive and G2 rose only to 0.6 to
1.0 V in phase A. MA stayed on while PH2 was high and VA fell back into V1. The new VC2 pulls G2B to VSS in
its window, so G2 reaches VH from any VH above a threshold.
