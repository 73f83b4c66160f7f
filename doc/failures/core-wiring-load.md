# Wiring load on VC2 cost a quarter of the core's capacity at slow_cold

After the VC2 redesign the core bench gave 63.4 uA at slow_cold on the schematic
(`signoff sim signoff/pump_core.toml core --corner slow_cold --schematic`) but 48.1 uA on the first extracted
layout (`signoff run signoff/pump_core.toml`, slow_cold). We split the loss by rerunning that extracted
slow_cold deck with the extracted capacitors of one group of nets removed at a time.

| Extracted capacitors removed | Capacity (uA) | Gain (uA) |
|---|---|---|
| none | 48.1 | |
| all | 71.0 | 22.8 |
| ON2 and the nets inside VC2 | 62.4 | 14.2 |
| G2 | 55.8 | 7.7 |
| V1, VA, VOUT, PH1, PH2 and VDD | 53.7 | 5.5 |
| VH | 53.3 | 5.2 |
| WA, WD and WH | 50.2 | 2.1 |
| G1, OFF1, W1 and the nets inside VC1 | 48.8 | 0.7 |

The groups overlap where a capacitor joins two of them. With no wiring capacitance at all the layout gives more
than the schematic, because the drawn fingers share their diffusions and so carry less junction area than the
schematic's estimate.

Cause: VC2's minimum-size logic drove far more metal than gate. Every net reached the channel through Metal2
drops of 12 to 40 um onto 1 um tracks at a 2.2 um pitch, ON2 ran from the left edge of the cell to VC2 (66 fF),
and VC2's devices were not ordered by net.

Fix, in the layout only: the channel starts 7 um above the diffusions instead of 12, the tracks of VC1, VC2
and the gate controls are 0.5 um wide at a 1.1 um pitch, each port is labelled at the start of its own track,
VC2's devices are ordered so that each net's devices are neighbours, and CH sits next to the VH switches. ON2
fell to 25 fF, G2 from 64 to 47 fF and the latch node of VC2 from 27 to 16 fF. The capacity at slow_cold rose
to 55.2 uA (`signoff run signoff/pump_core.toml`, extracted layout).
