# The kit's PSP reports ids as a magnitude

The pump-core bench first took the current of MP1, MA and MD from the device's ids. The backward charge came
out as exactly zero at every corner while VOUT was known to feed back. A one-device operating point showed the
reason: with drain and source swapped, ids keeps its sign.

Fix: the bench multiplies ids by the sign of the voltage across the switch, and the measurement tests keep
their known-answer waveforms with both directions.
