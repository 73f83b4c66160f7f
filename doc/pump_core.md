# Pump core layout

The pump core is one leaf cell, pump_core, drawn by layout/pump_core.tcl in Magic with the kit's device
generators. `make layout` runs the script in batch from the project root and writes build/gds/pump_core.gds.
Its LVS schematic is spice/pump_core.spice, a flat copy of the CTS stage, the output stage, VC1, VC2 and the
well selectors, without wire loads. tests/test_pump_core_netlist.py holds it to those blocks by device count
and total width per model, so a change in a block must be made in both.

![pump_core](pump_core.png)

## Floorplan

- Every transistor stands in one row at the bottom, fingers vertical and in the same orientation, each in its
  own tie ring (p+ for NMOS, n+ inside the well for PMOS). The order follows the signal path: VC1, the W1
  selector and MP1, then MA, pf and VC2, the held-rail switches, and MD with the start-up device.
- Above the row runs a channel of horizontal Metal3 tracks, one per net. Devices reach their tracks on Metal2
  drops and the capacitors on Metal4 drops, so the two never cross on one layer.
- Above the channel sit VC1's boost capacitor, C1 (4 units), CA (2 units) and CH, each array with a Metal5 bar
  joining its bottom plates and a TopMetal1 bar under it joining its top plates. VC2's two boost capacitors
  (5 and 8 um) stand in the transistor row next to its latch.
- CB (5 by 5 units of 75 um, 208 pF) fills the top. Its plates come down a lane on the right, VOUT on TopMetal1 and VSS
  on Metal5.

The flying capacitors have their bottom plates on the clock side (C1 on PH1, CA on PH2), and CB and CH have
theirs on VSS. MP1's finger count is `mp1_fingers` at the top of the script.

## Ports

Each port is labelled on Metal3 at the left end of its track.

| Port | Use |
|---|---|
| VDD, VSS | supply and substrate |
| PH1, PH2 | clock phases, bottom plates of C1 and CA |
| OFF1, ON2 | gate-control inputs of VC1 and VC2 |
| V1, VA | pump nodes, brought out for the benches |
| VOUT | output |

## Results

From `signoff run signoff/pump_core.toml` in CI at commit db35727, on the extracted layout. Its analog
blocks are those of 37eb2b9 (CB at 208 pF). That run ended SIGNOFF PASS, so the planted fault (CA's bottom plates on VA)
was caught by LVS.

| Check | typ | slow_cold | fast_hot |
|---|---|---|---|
| Capacity into 2.50 V, a pulse every cycle (at least 40 uA) | 118.3 uA | 58.2 uA | 183.3 uA |
| LVS | match | | |
| LU.b and wide-line spacing, our own measurement | 0 and 0 violations | | |
| Kit DRC | no error | | |

The pump-core bench of signoff/gibcts.toml on the schematic gave 63.3 uA at slow_cold in the same CI run; the
wiring load behind that difference is split in the failure note on the core's wiring load. The core holds
165,142 um2 of MIM, under the kit's recommended total for a chip once the sense block is added (see the
failure note on MIM area), so MIM.gR is met. The cell's bounding box is 479.9 by 539.4 um (0.259 mm2), read
from build/gds/pump_core.gds of `make layout` with KLayout.

Run times on this machine: the script 3 s, extraction and LVS 3 s, KLayout DRC 12 to 21 s alone and up to
105 s beside other simulations, our rule measurement 15 s, the core bench 1 to 2 minutes a corner, and the
whole sign-off about 3 minutes.
