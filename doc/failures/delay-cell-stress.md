# The sequencer's last delay cell overstressed its output PMOS

With the fourth sequencer step added, the supply bench at fast_hot gave a stress margin of -0.009 V on
xclkgen.xlogic.xdly4.xp2 (drain-source 1.659 V against 1.65 V) with the 100 mV supply square wave
(`signoff sim signoff/gibcts.toml supply --corner fast_hot`, extracted core, other blocks from the schematic).

Cause: the delay cell's output stage was 0.3 um / 0.15 um at 0.5 um length, too weak to hold its output
against the coupling of the OR gate it drives, so the output was pushed below VSS.

Fix: the output stage's length is 0.25 um, which doubles its drive. The same bench then gave +0.054 V, and the
clock generator's gate margin stayed 1.36 ns at slow_cold (`signoff sim signoff/gibcts.toml clkgen --corner
slow_cold`). The change moved the integration of the regulate run at fast_hot and 40 uA, which now stops with
"timestep too small" (see that note and signoff/pending).
