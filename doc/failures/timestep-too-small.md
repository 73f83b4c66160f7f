# Whole-circuit runs stopped with "timestep too small"

With `reltol=1e-3` alone the start-up bench stopped at 10.9 us and 7.1 us and the regulate bench at 2.6 to
3.3 us (typ, schematic), always on a falling clock edge once the loop was regulating. With `reltol=1e-4` the
same start-up ran through but took 24 minutes, which CI cannot afford three times. The last points of a
failing regulate run showed the old long-channel delay cell's output 0.13 V above VDD, kicked by the clock
edge.

Fix, in two steps. The delay cell was redesigned (see the note on the delay chain) and every deck got
`abstol=1e-11 vntol=5e-5 rshunt=1e11`, which gives each node 100 Gohm to ground (25 pA at 2.5 V) and loosens
the absolute tolerances; start-up and regulate then ran to the end at typ. At fast_hot three benches still
stopped (start-up at 6.2 us, regulate at 2.4 us, supply at 9.7 us). Three variants (trapezoidal integration,
gear with reltol=5e-4, gear with looser charge and time tolerances) all ran the regulate case past its failing
point; trapezoidal integration, the only one also run on the start-up case, passed that too and is kept.

With the redesigned output stage the pump-core bench stopped again, at about 190 ns at typ and slow_cold, on
nodes of the clock generator ("trouble with node" vdd, clk_n, clk_buf or a delay cell's capacitor node).
Saving every node of a failing run showed the cause at its last points: the step was at its 0.2 ns limit
while the PH2 driver's three stages switched within two steps, and the step at PH2's rise did not converge
at any size. Gear integration failed earlier (80 ns), and a larger iteration limit (itl4=100) did not help
at slow_cold. A 50 ps step limit ran the same deck through, at about three times the run time; the
pump-core bench now has it. The node named by ngspice was not the node that forced the step.

The 0.5 ohm supply resistance with no decoupling also gives vdd a picosecond pole. The pump-core bench now
meters an ideal supply, and the whole-circuit benches keep the 0.5 ohm with 1 nF of the host rail's
decoupling.

With the mended pulse gate the start-up bench stopped again at typ, at 11.49 us on a falling clock edge. Two
trial variants of the clock generator's delay cells stopped it at 6.89 us and at 0.51 us. The one that stopped
early had taken 0.5 ns steps straight into a comparison during calibration, where the comparator is near its
metastable point. Capping the start-up bench's steps at 0.25 ns carried that variant past its failing point
(hand run to 1.2 us), and with the clock generator as committed the whole start-up at typ then ran to the end:
2.500 V, 8.96 us to settle, no pump edge during calibration and a stress margin of 0.18 V (`signoff sim
signoff/gibcts.toml startup --corner typ`, schematic). Gear with reltol=5e-4 and 0.5 ns steps stopped at
10.96 us instead (hand run). The other decks already take 0.2 ns steps. With the cap, fast_hot still stops,
now at 10.8 us during a comparison (6.2 us before), and slow_cold runs to the end as before, stalled at 1.00 V.
The start-up took 16.5 minutes at typ and 29 at slow_cold with other runs sharing the machine.

The start-up, supply and re-enable benches now use gear integration with steps of at most 0.1 ns. Runs that
had stopped then ran through: the start-up at typ (stopped at 5.9 us with 0.25 ns steps) and slow_cold
(stopped at 3.5 us with gear and trtol=2, and at 18.2 us with trapezoidal integration and trtol=1), and the
supply bench at fast_hot (stopped at 8.9 us). The cost is about 50 minutes for the start-up at slow_cold.
After the delay cell's output stage was strengthened, the regulate run at fast_hot and 40 uA (trapezoidal,
0.2 ns steps), which had run through before, stopped at 2.81 us in the CI run on a fresh clone. The regulate
bench now integrates with gear as well, with steps of at most 0.1 ns under load and 0.2 ns at no load (the
no-load record cut from 48 to 30 us, which still holds three whole limit cycles). The fast_hot run at 40 uA then
ran to its end in 10.5 minutes: 2.503 V mean, 36.0 mV ripple, 49.3 % efficiency, bursts of one (`signoff sim
signoff/gibcts.toml regulate --corner fast_hot --at iload=40u`, extracted core with CB at 250 pF).
