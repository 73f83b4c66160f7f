# The model's supply projection missed at slow_cold

The row model_supply_projection takes the worst mean shift of VOUT at 40 uA under long supply records. The model
gives 24.3 mV at slow_cold against 15 mV, from the square wave at 10 kHz. In the low half of that wave (1.03 V)
the drawn core brings 1.11 pC per pulse into 2.50 V, while 40 uA and the divider take 2.04 pC a cycle, so the
pump runs every cycle and VOUT sags by about 45 mV for as long as the supply stays low.

All figures below come from the model's core run (benches/model_core.sp) on the extracted core at slow_cold with
a 0 V meter on each switch and flying capacitor. The run is `python3 scripts/supply_attempts.py VARIANT
--shift`, a command bench with the model bench's cells in a scratch configuration, called as `signoff sim CONFIG
VARIANT --corner CORNER`. The worst shift is model.supply.worst_shift on the fitted Pump with the sense half's
slow_cold threshold (2.5082 V, dVth/dVDD of 0.005 V/V).

## Split

The ladder follows one pulse after a skip into VOUT held at 2.50 V. It is read just before PH1 rises, just
before PH2 rises and 23 ns later, so its steps add up to 3 VDD - VOUT. A droop is split by the charge that each
meter saw, over the flying capacitor's own capacitance from the same run (18.0 pF for C1 and 9.0 pF for CA).

| Step (mV) | 1.08 V | 1.03 V | 1.03 V, schematic |
|---|---|---|---|
| 3 VDD - VOUT | 740 | 590 | 590 |
| MP1 short of VDD at the end of the refill | 6 | 5 | 6 |
| PH1 and PH2 swings short of VDD | -1 | 0 | 0 |
| V1 droop, charge passed through MA | 225 | 176 | 169 |
| V1 droop, other draws from V1 | 27 | 30 | 34 |
| MA short at the end of phase A | 5 | 2 | 4 |
| VA droop, charge delivered through MD | 345 | 119 | 260 |
| VA droop, MA conducting back into V1 | 0 | 154 | 1 |
| VA droop, VH switch | 61 | 62 | 46 |
| VA droop, pf | 39 | 15 | 30 |
| VA droop, VA's parasitics and switch wells | 31 | 28 | 40 |
| MD drop at the end of phase B | 1 | 0 | 1 |

The switches are not the limit. G1 and G2 reach VSS, MA and MD each move 90 % of their charge within 10 to 13 ns
of a 25 ns phase, and PH1 and PH2 rise in under 0.3 ns at either supply. At 1.03 V MA hands CA 3.16 pC in phase
A, and 1.39 pC of it flows back into V1 in phase B, which is the largest share.

The cause is the rise of G2. VC2's G2B rests at 0.24 V at 1.08 V but at 1.41 V at 1.03 V, because its pull-down
(nbh, a high-voltage NMOS gated by VDD, in series with nbl) barely conducts there. At the end of phase A it
falls only to 1.52 V, so pa has about 0.9 V of drive, G2 stands at 0.79 V when PH2 rises, and MA carries 0.9 mA
back into V1 until G2 passes 2 V about 3 ns later. The schematic core, run the same way with the extracted
capacitance of PH1, PH2, V1 and VA added by hand (`--schematic`), brings 2.37 pC at 1.03 V and gives a worst
shift of 0.85 mV. Its G2B falls to 0.21 V in the same pulse and MA returns 0.01 pC. The loss therefore comes
from what the extraction adds around VC2, not from the flying capacitors' parasitics. That schematic run's
operating point needed source stepping. Its charges match an earlier schematic run with fewer meters, whose
operating point converged, to 0.001 pC.

## Attempts

Each change was written into a scratch copy of the extracted netlist. A wider device is added as copies of its
extracted fingers, so the wiring of a change is not in these figures. Charges are per pulse after a skip into
2.50 V. The overhead at fast_hot is the model's (supply charge beyond 3 q).

| Variant | q at 1.03 V | q at 1.08 V | MA back at 1.03 V | Worst shift | q at fast_hot | Overhead at fast_hot |
|---|---|---|---|---|---|---|
| Drawn | 1.11 pC | 3.06 pC | 1.39 pC | 24.3 mV | 9.22 pC | 5.40 pC |
| 1. cb2 of 12 x 12 um (was 8 x 8) | 2.14 pC | 3.22 pC | 0.35 pC | 6.1 mV | 9.10 pC | 5.65 pC |
| 2. pf of 80 um (was 40) | 0.83 pC | 2.99 pC | 1.60 pC | 26.7 mV | 9.16 pC | 5.51 pC |
| 3. MA of 14 um (was 20) | 1.72 pC | 2.96 pC | 0.73 pC | 17.7 mV | 8.79 pC | 5.36 pC |
| 4. G2B pull-down doubled | 1.93 pC | 3.03 pC | 0.00 pC | 22.7 mV | 9.14 pC | 5.60 pC |
| 5. Attempts 1 and 4 together | 1.91 pC | 2.95 pC | 0.00 pC | 24.5 mV | 9.04 pC | 5.80 pC |

Every worst shift is from the square wave at 10 kHz.

1. The larger cb2 couples ON2's fall more strongly into G2B, which stands 0.1 V lower as PH2 rises. G2 is then
   at 1.53 V instead of 0.79 V, and MA returns 0.35 pC. G2B still does not reach VSS at 1.03 V (its low is 1.10
   V), so the cause remains. The overhead at slow_cold fell from 4.88 to 4.33 pC. At fast_hot G2B's peak fell
   from 2.45 to 2.35 V. It adds 80 um2 of MIM, well within the chip's spare MIM area.
2. pf conducts only once V1 has fallen, which is after the backflow, and the wider device loads G2 further, so
   MA returned more.
3. A narrower MA returns less charge, but it also passes less in phase A (MA short of 10 mV at 1.03 V).
4. Doubling nbh and nbl brings G2B to VSS and removes the backflow, but pa then fights the G2 pull-down at the
   start of phase A. VC2 took 0.49 pC from pa at 1.03 V (0.16 pC in the drawn core), and VH drew 0.27 pC back
   from VOUT. Its slow_cold run's operating point needed source stepping, which the model's run rejects, so its
   figures were read from the kept record (`--reread`).
5. With both changes pa's draw rises to 0.40 pC at 1.03 V and outweighs what cb2 gains. The slow_cold run's
   operating point again needed source stepping.

We checked attempt 1 in the whole circuit with the supply held at 1.03 V (model.compare_run's deck at 40 uA,
slow_cold, extracted core, `python3 scripts/supply_attempts.py VARIANT --whole 1.03` in the same scratch
configuration). The drawn core gave a mean of 2.4595 V and attempt 1 gave 2.4912 V over 2.2 to 5.5 us. Both
still pulse in every cycle, because a pulse right after another brings only 1.95 pC into 2.50 V with attempt 1.
The model, started at 2.50 V and run over the same 66 cycles, gives 2.4582 and 2.4913 V, and 2.4521 and 2.4889 V
in steady state.

The charge per pulse at fast_hot, which sets the ripple there, fell by 1.3 % with attempt 1, so the ripple does
not grow. VA's peak at fast_hot moved from 3.250 V to between 3.227 and 3.251 V. The stress and supply benches,
the pump-core bench rows and the layout were not run on any attempt.

## Conclusion

The row is within reach. Attempt 1 brings the model's worst shift at slow_cold to 6.1 mV and leaves the charge
at fast_hot nearly unchanged. Its costs are 80 um2 of MIM and 0.25 pC more overhead at fast_hot. The pump-core
bench recorded 4.78 pC of overhead there against its 5 pC limit (note on the supply shift at slow_cold), so that
row may not hold if the rise carries over. Before it is taken, the supply bench at slow_cold must run on the
redrawn and extracted core, along with the pump-core rows and the stress bench at fast_hot.

Attempt 1 only eases the cause. G2B's pull-down still barely conducts at 1.03 V, and attempts 4 and 5 show that
a stronger pull-down alone reopens the fight between pa and the G2 pull-down. A lasting fix needs a G2B
pull-down that works at 1.03 V and releases pa only after the G2 pull-down has let go. Note that the pump-core
bench reads MA's backflow only at the corner's supply (1.08 V at slow_cold), so it cannot see this failure.
