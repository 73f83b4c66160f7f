# A delay chain of kit cells made the clock generator the costliest block to simulate

The first clock generator made its steps from 19 kit delay cells (eight transistors each). A 3 us pump run
took 7.8 minutes against 20 s for the pump with ideal clocks (hand runs at typ in a scratch bench that
is not kept), and the delay cells drew about 2 uA per
nanosecond of delay at full pumping.

Fix: one leaf delay cell of two long-channel inverters (L = 2 um) per step. It gives 2.9 ns at typ and
within 10 % at the other corners (hand run of three cells in series at the three corners), because the long devices vary less, and draws about 0.5 uA per inverter at
20 MHz.

The long-channel cell then failed the stress check: the fast clock edge coupled through the first stage's
large gate-drain capacitance and kicked its output to 1.69 V, over the 1.65 V rating of a thin-oxide pair
(start-up bench, typ, schematic). The cell now has a weak short first stage (0.15 and 0.3 um wide, L = 0.5 um)
loading a 73 fF MIM, which keeps the overshoot to about 10 mV and gives 2.6 ns at typ, 3.2 ns at slow_cold and
2.4 ns at fast_hot (hand run of two cells driven by a kit inv_4).

The 73 fF MIMs later made the delay cells the larger part of the clock logic's charge. The cell now has a longer,
weaker first stage (0.15 um wide, L = 0.88 um PMOS and 1.8 um NMOS) into 18 fF and a minimum second stage. It
gives about 2.4 ns rising and 3.0 ns falling at typ. Its middle node now passes the rails by up to 0.08 V, and
that of the gate delay cell by up to 0.2 V, which leaves every device of the clock generator at least 0.13 V
inside its rating (clkgen bench at the three corners, schematic).
