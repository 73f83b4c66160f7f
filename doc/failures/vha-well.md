# The VH switch forward-biased its own well

xvha, the PMOS from VA to VH, had its well on VH. When PH2 rose, its VA terminal sat 0.67 to 1.00 V above the
well for 3 to 4.5 ns: 0.27 pC a pulse and 0.63 mA peak at fast_hot, injected into the substrate through the
parasitic vertical PNP. The well row read about zero because it summed only MP1, MA and MD.

Fix: xvha's well is on a well selector (xwh) that takes the larger of VA and VH, as MP1's, MA's and MD's
are, and pf shares it. The well row now sums the junction current of every high-voltage PMOS in the core,
each by its magnitude. As a check of that meter, the redesigned core with xvha's well moved back onto VH
reads 0.045 pC a pulse at fast_hot, against 2.4e-5 pC with the selector (`signoff sim signoff/gibcts.toml
core --corner fast_hot`, schematic, on a copy of the project). The forward bias is smaller than before
because pf and the new VC2 keep VH closer to VA. That planted 0.045 pC is under the row's 0.1 pC, so the row
alone would not catch this slip in the present circuit; the meter shows it.
