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
We have not changed the circuit. The rule is only a recommendation, but signoff counts it as a DRC error, so the
core stays unsigned until one of these is done:

- CB reduced to 25 units (208 pF), which leaves about 9,400 um2 for the sense block, with the ripple rows rerun.
- Part of CB built as thick-oxide MOS capacitance between VOUT and VSS, which is denser than the MIM and is
  rated for 3.3 V across its gate oxide.
