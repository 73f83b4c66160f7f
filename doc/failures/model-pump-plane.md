# The model's pump sagged too far at 1.03 V

The first pump model took the charge per pulse as one plane in VDD and VOUT, fitted on the core run's corner
supply and 50 mV either side. At slow_cold, with VDD held at 1.03 V and 40 uA drawn, it put VOUT at 2.39 V,
while the whole circuit settled at 2.4576 V with a pulse every cycle (scratch command bench on the comparison
run's deck, extracted core). The supply projection at slow_cold came out far too large.

The cause was the bend of the pump's characteristic at low supply. At 1.03 V the steady charge of a burst
into 2.50, 2.46 and 2.42 V is 1.0, 2.0 and 2.6 pC (core run at slow_cold), so c = dq/dVOUT is about 25 pF just
below 2.50 V, against 7 pF at 1.08 V. A plane cannot follow it.

Fix: the model keeps the measured charge on a grid of three supplies and three outputs (2.44, 2.50 and
2.56 V), one grid after a skip and one in a burst, and interpolates along VOUT, then along VDD (model/pump.py).
It now gives 2.4521 V in steady state at that point, and 2.4539 V against the whole circuit's 2.4594 V over
the same cycles from the same start. The supply projection at slow_cold still misses, which is the circuit's
miss (note on the supply projection at slow_cold).
