# MA conducted backwards from PH2's rise until PH1 fell

When PH2 rose, VH was 2.23 to 2.30 V and G2 2.0 to 2.2 V while VA peaked at 2.90 to 3.34 V, so MA conducted
from VA back into V1 until PH1 fell, at every corner: 0.3 to 0.95 mA peak, 1.03 pC a pulse at fast_hot
(pump-core bench, schematic). xvha, the switch from VA to VH, is gated by V1, still at 2 VDD then, and late in
phase B xvhb has only VOUT less VA (about 0.5 V) of drive, so VH floated on its 6 pF and sagged while VC2
charged G2. With an ideal VH the backflow still read 0.04 to 0.07 pC, because the 5 um latch PMOS left G2
0.1 to 0.25 V below VH.

The edge-order row passed this sequence because it took "G2 off" at VOUT less VDD (about 1.3 V), which G2
crossed 2.2 to 3.2 ns before PH2 rose.

Fix in the circuit: a PMOS pf from VA to G2, gated by V1, pulls G2 to VA's peak as soon as VA passes V1 by a
threshold. With pf at 20 um MA still turned on for 1.3 ns at PH2's rise at typ (0.55 V of source-gate
voltage, 10 uA peak back); 40 um cleared typ and slow_cold but left 14 ps at fast_hot with MA at 20 um;
60 um clears every corner.

Fix in the measurement: each gate edge is now taken where its switch stops conducting, that is where the
source-gate voltage of MP1 (source the higher of VDD and V1) or MA (the higher of V1 and VA) crosses the
high-voltage PMOS threshold. The bench finds that threshold at its own corner on a diode-connected copy of
MA at 100 nA x W/L: 0.64, 0.75 and 0.51 V at typ, slow_cold and fast_hot by a DC sweep at 1 V drain-source.
A test waveform with MA still on at PH2's rise fails the row.
