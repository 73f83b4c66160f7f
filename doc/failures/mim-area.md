# The drawn core exceeds the recommended MIM area of a chip

The kit's DRC deck fails the drawn core on MIM.gR, which recommends at most 174,800 um2 of MIM on a whole chip.
The core alone holds 193,204 um2 (`signoff run signoff/pump_core.toml`, check drc on
the drawn layout), and the sense block adds its own cap_cmim on top of that.

| Array | Units | Area (um2) | Share |
|---|---|---|---|
| CB, output reservoir | 30 of 75 x 75 um | 168,750 | 87 % |
| C1, CTS flying capacitor | 4 of 57.7 x 57.7 um | 13,317 | 7 % |
| CA, output flying capacitor | 2 of 57.7 x 57.7 um | 6,658 | 3 % |
| CH, held rail | 1 of 63 x 63 um | 3,969 | 2 % |
| VC1 and VC2 boost capacitors | 22 and 5 um | 509 | under 1 % |

The flying capacitors set the capacity and cannot shrink, so the reservoir is where the area must come from.
## Fix

CB is cut to 25 units (208 pF). The core now holds 165,142 um2 of MIM: CB 140,625, C1 13,317, CA 6,658,
CH 3,969 and the boost capacitors 573 (VC1's 22 um, VC2's 5 and 8 um). The sense block's cap_cmim add
4,094 um2 (its two compensation capacitors of 36.5 and 50 um, the comparator's two 10 um input
capacitors and the delay cells' small ones), so the chip stays under 174,800 um2 with about 5,600 um2 to
spare. A part of CB as thick-oxide MOS capacitance was not taken, because the specification makes the
output capacitors cap_cmim.

The cut was reviewed before it was made (design review, review of the reservoir cut). The review showed
that the supply shift at slow_cold would rise with 250/208 above its limit, and it did (17.4 mV against
15 mV); the note on the supply shift at slow_cold gives the split and the fix in VC2 that brought it to
9.5 mV. `signoff run signoff/pump_core.toml` on the drawn core then reports no DRC error.
