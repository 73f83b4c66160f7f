# The pulse gate acted on the previous cycle's decision

The comparator fires on the rising clock edge, and the pulse gate's latch passes its decision to the cycle
that starts a few nanoseconds later. In the first clock generator the latch closed one delay cell after the
edge, before the comparator had decided, so each cycle followed the comparison made 50 ns earlier. That
comparison had seen VOUT before the previous pulse landed, so bursts grew to two or three pulses. The regulate
bench at 40 uA gave a ripple of 40 mV at typ and 60.3 mV at fast_hot, with bursts of up to three pulses (whole
sign-off run, schematic).

## Split by timing

The clkgen bench drives the real comparator with VOUT stepped across its threshold and reads, for every change
of decision, the time from the comparator clock to the decision settling at the latch input and to the latch
closing (`signoff sim signoff/gibcts.toml clkgen --corner CORNER`, schematic). The old gate was run in the
same bench from a copy of the project with the old clock generator and delay cell.

| Corner | Decision settles | Latch closes, old gate | Margin, old gate | Latch closes, new gate | Margin, new gate |
|---|---|---|---|---|---|
| typ | 3.06 ns | 2.16 ns | -0.88 ns | 4.78 ns | 1.73 ns |
| slow_cold | 3.83 ns | 2.78 ns | -1.04 ns | 5.22 ns | 1.36 ns |
| fast_hot | 2.89 ns | 2.04 ns | -0.84 ns | 5.15 ns | 2.29 ns |

Decision times are the latest over the record, and the old gate's runs gave the same within 0.04 ns. The old
gate missed by about 1 ns at every corner, and its next-cycle check failed at all three. The decision times
agree with the sense bench's 3.06, 3.99 and 3.19 ns, which are taken from the clock source rather than from
CMPCLK.

## Fix

The latch now closes on the rising edge of a new leaf cell, gate_delay, whose long NMOS (4.6 um) discharges an
18 fF MIM. Its rising delay stays between 4.7 and 5.1 ns at the three corners, and its falling delay is about
one sequencer step. The pumped cycle starts on the same edge, so it follows the comparison that has just been
made. ON2 now ends with the gated cycle rather than with the clock, and the sequencer gained a fourth step to
keep two steps from ON2 falling to PH2 rising. The pump-core bench still gives the planned edge order with a
least dead time of 1.45, 1.33 and 1.75 ns at typ, slow_cold and fast_hot.

The margin is held by the rows clkgen_gate_margin (at least 1 ns) and clkgen_next_cycle, and the regulate
bench prints the longest burst (rows burst_max and burst_max_slow_cold).

## Bursts that remain at typ

One regulate run at typ and 40 uA with the new gate (`signoff sim signoff/gibcts.toml regulate --corner typ
--at iload=40u`, schematic) gave a ripple of 29.0 mV, a mean of 2.4999 V and an efficiency of 42.7 %. Bursts
alternate between one and two pulses, so burst_max reads 2 against its limit of 1. A pulse raises VOUT by
about 18 mV and the load takes about 7.7 mV a cycle.

The second pulse is not the gate's doing. In that record the comparator asked for a pulse at VOUT up to 2.5031
V after a pulse but skipped at VOUT down to 2.4982 V after a skip, so its threshold sat at least 4.9 mV higher
at VOUT after a pump decision. We replayed the record's VOUT into the sense block with its clock logic (hand
runs at typ with trim code 0, scratch decks that are not kept) to split this further:

- The tap follows VOUT without lag. A fit over the comparisons gives 0.327 of VOUT plus 0.006 of the last
  cycle's change, a 2 % overshoot.
- INP sits 0.08 to 0.09 mV from the tap and INN 0.13 mV from VREF before each comparison, whatever the
  previous decision.
- Referred to its inputs, the comparator's threshold lay between -2.01 and -1.22 mV after a skip and between
  -0.19 and +1.34 mV after a pump decision, a hysteresis of 1 to 3.4 mV (3 to 10 mV at VOUT).
- With two minimum inverters between each comparator output and the output latch, the same record gave one
  threshold between -1.16 and -0.24 mV, whatever the previous decision.

The output latch of the sense block loads OP and ON by different amounts depending on the state that it holds,
and this shifts the StrongARM's threshold towards the previous decision. Buffering OP and ON ahead of the
latch is the fix that we expect to give single-pulse bursts at typ. It belongs to the sense block and has not
been made here, so burst_max at typ stays open in signoff/pending.

## Clock-logic charge

The bench meters the logic's supply and the phase drivers' supply apart, and meters the charge delivered into
the held 2.50 V output. Logic and driver figures are per window between comparisons. The delivered charge and
the drivers' excess over twice that charge are summed over the record and divided by the pulses, because a
transfer runs on past the next comparison (new gate, same runs as the table above).

| Corner | Logic, pumped cycle | Logic, skipped cycle | Drivers, pumped cycle | Delivered per pulse | Drivers' excess per pulse |
|---|---|---|---|---|---|
| typ | 0.47 pC | 0.16 pC | 15.1 pC | 4.71 pC | 5.69 pC |
| slow_cold | 0.37 pC | 0.13 pC | 9.4 pC | 1.90 pC | 5.58 pC |
| fast_hot | 0.72 pC | 0.25 pC | 21.4 pC | 7.43 pC | 6.65 pC |

The old logic took 0.74, 0.58 and 1.05 pC per pumped cycle and 0.25, 0.20 and 0.38 pC per skipped cycle in the
same bench. Its four delay cells each loaded a 73 fF MIM. The new one has five cells of 18 fF, minimum-size
gates and inv_1 input buffers, which saves about a third.

The drivers' excess holds their own gate and crossover charge and everything that the pump takes from V1, VA
and VH besides its output (VC1, VC2, the switch gates and wells, the bottom plates). The two drivers alone,
unloaded, draw 0.71 pC a cycle at typ (hand run of the phase_driver cell driven by an inv_1, scratch deck not
kept), so about 5 pC of the excess lies in the pump core. The logic is a small part of the overhead budget of
5 pC per pulse, and further savings there would do little for efficiency.

With the redesigned pump core (narrower MA, MP1 and phase drivers, new VC1 and VC2) the same bench still holds
both rows. The margin is 1.72, 1.36 and 2.29 ns at typ, slow_cold and fast_hot, the logic takes 0.46, 0.36 and
0.71 pC per pumped cycle, the delivered charge is 6.15, 3.18 and 9.07 pC per pulse, and the drivers' excess
falls to 2.32, 2.55 and 3.01 pC per pulse (`signoff sim signoff/gibcts.toml clkgen --corner CORNER`,
schematic). The regulate and start-up figures above were made with the first core and have not been rerun.
