# VC2: cascoded latch with its cascodes on VDD could not turn MA off

The first VC2 was a cross-coupled PMOS latch on VH with PMOS cascodes whose gates sat on VDD, so that no pair
spans VH to VSS when VH peaks. With VH near VOUT (2.5 V) the low latch node stops one threshold above VDD, and
the latch PMOS then had about 0.5 V of gate drive. At typ G2 stayed low, MA stayed on through phase A and
VOUT fell instead of rising (a scratch bench of the two stages with ideal phase sources, typ, schematic; the bench is not kept).

Fix: the latch was replaced (see the note on the final VC2). The stress case is now met differently: G2B,
the only latch node that swings low, stops one NMOS threshold above VSS, and G2 is low only in phase B, when
VH equals VOUT.
