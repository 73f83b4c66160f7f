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
threshold. The backward charge through MA is now 0.0001 pC at typ and 0.002 pC at fast_hot (pump-core bench,
schematic).

What is left is at fast_hot only. There V1 ends phase B at 2.60 V, above VH (2.51 V), so as VA rises MA's
source-gate voltage crosses its threshold (0.52 V there) before pf's does, and MA conducts for 14 to 50 ps
at PH2's rise. Attempts, each a pump-core run at fast_hot on the schematic:

1. pf at 20, 40 and 60 um with MA at 80 um: 60 um cleared it (MA's own gate-drain capacitance helped lift
   G2), but 80 um of MA cost about 1 pC of overhead.
2. pf at 40 and 60 um with MA at 30 and 20 um and the phase drivers at full and half width: MA on for 14 to
   50 ps in every case.
3. A capacitor from PH2 onto G2 (96 fF, then 37 fF): it cleared PH2's rise but pushed G2 down at PH2's fall,
   so MA turned on for 10 ps there instead, and overhead rose by 0.4 pC.

The circuit keeps MA at 20 um and pf at 40 um, and core_edge_order stays pending at fast_hot. A fix would hold
VH at or above V1 in phase B, or gate pf from a node below V1.

Fix in the measurement: each gate edge is now taken where its switch stops conducting, that is where the
source-gate voltage of MP1 (source the higher of VDD and V1) or MA (the higher of V1 and VA) crosses the
high-voltage PMOS threshold. The bench finds that threshold at its own corner on a diode-connected copy of
MA at 100 nA x W/L: 0.64, 0.75 and 0.51 V at typ, slow_cold and fast_hot by a DC sweep at 1 V drain-source.
A test waveform with MA still on at PH2's rise fails the row.
