Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
architecture, working concrete cases by hand. A second review of the corrected plan followed. Each
finding below was fixed in the plan or in the circuit, and each has a test or run that covers it. The
"Status" column says what that test has shown so far; a run that has not been made is listed in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The comparator fired at the start of a cycle, before that cycle's charge reached VOUT, so the
       first pulse was judged low and a second followed: about 75 mV peak to peak at fast_hot, 40 uA.
     - high
     - The comparator fires at a fixed point of every cycle, well after PH2 rises, and its latched
       decision is ready before the next cycle's first edge.
     - The comparator fires on the rising clock edge, 14 to 17 ns after PH2 rose, and the pulse gate
       closes about 5 ns later, at least 1.3 ns after the decision (rows clkgen_gate_margin and
       clkgen_next_cycle). The regulate bench prints the longest burst (rows burst_max and
       burst_max_slow_cold).
   * - 2
     - VC2 referred to VDD has no supply when VA falls to VOUT minus VDD in phase B, so G2 sticks and
       MA moves no charge at slow_cold, or conducts backwards where it does switch.
     - high
     - VC2 swings G2 between VSS (cascoded HV NMOS pull-down) and the held rail VH, the larger of VA
       and VOUT.
     - core bench prints the backward charge through MA per pulse (row core_backflow_ma);
       startup_time and overstress rows at every corner.
   * - 3
     - Dead times sized at fast_hot are too short at slow_cold, where VC1 is five times slower, so PH1
       rises with MP1 on and about 1 pC a pulse returns to VDD.
     - medium
     - Dead times are sized at slow_cold.
     - core bench prints G1 as PH1 crosses mid-rail, the charge back through MP1 and the least gap
       of the sequence (rows core_g1_off, core_backflow_mp1, core_dead_time, core_edge_order).
   * - 4
     - With C1 equal to CA, MD conducts backwards at the end of phase B (0.59 V of source-gate voltage
       at fast_hot).
     - medium
     - C1 = 2 CA (20 and 10 pF).
     - core bench prints the backward charge through MD per pulse at every corner (row
       core_backflow_md). The fast, hot, 1.08 V crossing is not run yet.
   * - 5
     - Divider units of minimum rhigh size give 29 mV at 3 sigma on VOUT against an 8 mV share, and
       calibration cannot remove it.
     - medium
     - Units of at least 187 um2.
     - The trim bench holds the divider with mismatch models, so trim_threshold carries its error.
   * - 6
     - V1 dips below VDD after PH1 falls, forward-biasing the junction of a well fixed to V1, or
       emptying C1 into VDD through one fixed to VDD.
     - medium
     - Well selectors tie each switch well to the larger of its two terminals.
     - core bench prints the junction charge of the switch wells per pulse (row core_well);
       overstress row.
   * - 7
     - At slow_cold the fixed charge of each pulse nearly uses the 83 uA that 45 % efficiency allows.
     - medium
     - MA is driven harder rather than made wider; the SAR clock is gated once READY is high; the fixed
       charge per pulse is budgeted at both extreme corners.
     - efficiency row at every corner; the core bench prints the supply charge per pulse and the
       part beyond three times the delivered charge (row core_overhead).
   * - 8
     - At no load and fast_hot one limit cycle lasts about 10 us, so a 15 us record leaves the mean
       uncertain by 20 mV.
     - medium
     - The no-load run starts just after a pulse, covers at least three limit cycles and averages
       between burst starts.
     - regulate prints limit_cycles, and its measurement code fails on fewer than three; a test with
       a known period.
   * - 9
     - A gate-level SAR in ngspice costs more CPU than the whole analog part.
     - medium
     - trim_sar enters every ngspice bench through d_cosim of its RTL, its outputs driven by kit cells.
     - Each bench's CPU time is in the README.
   * - 10
     - An ideal load current source drags VOUT negative while the pump is held off for calibration.
     - medium
     - Every bench loads VOUT with a mirrored HV NMOS sink.
     - startup uses that load from a discharged output.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The node table's VA peak assumes equal flying capacitors. With C1 = 2 CA, one pulse after a skip
       at fast_hot lifts VA and VH to about 3.47 V, and 3.57 V on the high half of the supply square
       wave, so a VC2 that spans VH to VSS overstresses its pull-up PMOS.
     - high
     - VC2 was rebuilt: a small latch on VH whose low side (G2B) stops one NMOS threshold above VSS,
       and G2 is low only in phase B, when VH equals VOUT. No pair spans the peak of VH to VSS.
     - overstress row (start-up bench) and supply_overstress (supply bench, with the square wave), both
       at every corner. The start-up bench meets it at typ and slow_cold; the supply bench misses it at
       fast_hot on a thin-oxide inverter of VC1, not on VC2 (signoff/pending).
   * - 12
     - A trim code found at a cold enable leaves 4 to 7 mV at the comparator once the chip is hot,
       because a capacitor DAC's step follows the input pair's I/gm while the offset does not.
     - medium
     - The trim step is measured at each corner so that its drift is known and budgeted.
     - The sense bench prints the trim step at every corner (0.77 to 1.29 mV in the CI sign-off, slow_cold to
       fast_hot). The trim_drift bench calibrates at -20 C and 1.08 V and at 85 C and 1.32 V, holds each code
       at the other extreme and reads the threshold there (rows trim_drift_hot and trim_drift_cold).
   * - 13
     - The trim bench's threshold error leaves out the mean's offset above the threshold (about half
       the ripple), so a chip with both errors can sit outside 2.50 V plus or minus 60 mV while both
       rows pass.
     - medium
     - Each sample's mean output is predicted as its threshold plus the offset of the regulate bench's
       mean above the threshold of the circuit without mismatch, at the same corner and the worse load.
     - Goals mean_output_high_v and mean_output_low_v add the figures of the trim and regulate rows at
       typ, so no bench reads another's results.

Review of the first circuit
---------------------------

The first whole circuit, regulating at typ, was reviewed from its netlists and from pump-core runs with
every block on its own supply meter. The figures in the failing cases are from that circuit; the fixes and
their figures are described in the notes under doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - VC2 drew 1.85 to 2.00 pC per pulse from VH, at three times VDD cost, against 0.34 to 0.53 pC of
       MA gate charge: 54 to 69 % of the overhead.
     - critical
     - VC2 rebuilt: G2B is pulled low only in a window from ON2's fall to PH2's rise, no kick capacitor
       on G2, a PMOS pf ties G2 to VA in phase A, MA cut from 80 to 20 um, the phase drivers to half
       their width.
     - core bench rows core_vc2_draw (at most 0.6 pC) and core_vc1_draw (at most 0.4 pC), parts of the
       core_overhead budget (5 pC), at every corner.
   * - 2
     - The same draw, not MP1, limited slow_cold capacity; the failure note named the wrong cause.
     - critical
     - As 1, and MP1 cut from 200 to 120 um; the note was corrected.
     - core bench prints capacity_ua with a pulse every cycle into 2.50 V (row
       core_capacity_schematic, and core_capacity on the extracted core).
   * - 3
     - VH lagged VA's peak, so MA conducted backwards from PH2's rise until PH1 fell (1.03 pC at
       fast_hot).
     - high
     - pf pulls G2 to VA as soon as VA passes V1 by a threshold. At fast_hot V1 ends phase B above
       VH, so MA still turns on for about 25 ps as PH2 rises (0.002 pC back); see the failure note on
       MA's backflow for the attempts.
     - core_backflow_ma and core_edge_order at every corner; core_edge_order is pending at fast_hot.
   * - 4
     - xvha forward-biased its own well on every pulse (0.27 pC at fast_hot); core_well summed only MP1,
       MA and MD.
     - high
     - xvha's well on a selector of VA and VH; core_well sums every high-voltage PMOS of the core.
     - core_well at every corner. With the well moved back onto VH the meter reads 0.045 pC at
       fast_hot against 2.4e-5 pC.
   * - 5
     - The edge-order check took G2 off at VOUT less VDD, 2.2 to 3.2 ns before PH2 rose, and passed a
       sequence that was out of order.
     - high
     - Each switch edge is taken where its source-gate voltage crosses the HV PMOS threshold, found
       at each corner on a copy of MA in the bench.
     - core_edge_order and core_dead_time; a test waveform with MA on at PH2's rise fails the row.
   * - 6
     - The core bench counted MD's forward charge as delivered; overhead read 1.0 pC low at slow_cold.
     - high
     - Delivered charge is the net charge into the output source.
     - core bench q_delivered_pc and q_overhead_pc; capacity_ua.
   * - 7
     - VC1's thin-oxide kick inverter was pushed to -0.24 V; supply bench margin -0.09 V at fast_hot.
     - medium
     - The pull-up and boost capacitor shrank with MP1 and the inverter is four times wider.
     - supply_overstress at every corner.
   * - 8
     - At fast and hot with 1.08 V the whole circuit missed its main function (2.409 V mean), with MD
       conducting backwards through phase B.
     - high
     - The new core (VC2 no longer drawing from VA) regulates there: 2.497 V mean, 27 mV ripple,
       45.5 % at 40 uA. MD still returns 0.71 pC a pulse at that crossing, against 0.5 pC.
     - `make crossings` (doc/crossings.md); the MD backflow there is listed in signoff/pending.
   * - 9
     - Re-enable with a charged output drops it to 1.835 V because calibration repeats with the pump
       off; back within 2 % after 3.45 us.
     - medium
     - Kept: calibration repeats at every enable, so a re-enable also corrects the offset's drift since
       the last one. The dip is stated in the README.
     - reenable bench (row reenable_recovery at typ): 1.82 V least, back within 2 % 3.1 us after EN
       rises; with CB at 208 pF 1.69 V least and 3.0 us.
   * - 10
     - Whole-circuit runs stopped with "timestep too small" at fast_hot, and the slow_cold start-up
       parked at 1.02 V.
     - high
     - The stall was VC2 (see 1): the extracted core now starts up at slow_cold (2.5 V by about
       10 us). The step failures come from steps that jump over the phase drivers' edges; the
       pump-core benches cap the step at 50 ps and the start-up, supply and re-enable benches at
       0.1 ns, and the regulate bench, with gear integration too, at 0.1 ns under load and 0.2 ns at no load.
     - Every bench must run to its end at every corner: a run with no value fails its row.
   * - 11
     - The loop never gave a single pulse: the pulse gate acted on the previous cycle's decision.
     - critical
     - The gate latch closes after the comparator has decided.
     - clkgen bench rows and burst_max at every corner.
   * - 12
     - The README did not list the tools and variables, hid thin margins and the lower trim threshold.
     - low
     - README rewritten for a new user.
     - Read on a fresh clone by the CI run.

Review of the reservoir cut
---------------------------

The drawn core held 193,204 um2 of MIM, over the kit's recommended 174,800 um2 for a chip (rule MIM.gR), so
the plan was changed to cut CB from 250 to 208 pF (25 units) and nothing else. One reviewer had only the
specification and the changed plan, worked cases by hand and ran nothing. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The supply shift at slow_cold, 14.0 mV against 15 mV with 250 pF, comes from a charge deficit
       while the square wave holds VDD at 1.03 V, so it grows as 1/CB: about 16.8 mV with 208 pF.
     - high
     - Shown by the supply bench at slow_cold (17.4 mV). VC2 gained a second boost capacitor that
       ends the fight between pa and the pull-down when ON2 rises; the capacity at 1.03 V rose from
       35.3 to 44.1 uA (failure note on the supply shift at slow_cold).
     - Supply bench at slow_cold, extracted core: 9.5 mV (row supply_ripple at every corner).
   * - 2
     - The loop-delay term of the output-error budget scales with 1/CB too: 40 uA x 50 ns / 208 pF is
       9.6 mV, not 8, and the margin is 7.4 mV, not 9. Twenty-five units of 75 um give 211 pF by
       area, not 208 pF.
     - low
     - The budget's margin is taken as 7.4 mV. 208 pF is the plan's 250 pF scaled by 25/30; by
       area at 1.5 fF/um2 the units give 211 pF now and gave 253 pF before. The benches simulate
       the units as drawn, so no figure depends on the rounding.
     - Rows vout_mean at both loads and every corner, and goals mean_output_high_v and
       mean_output_low_v.
   * - 3
     - The ripple at typ rises to about 34 mV and misses the 30 mV stretch row.
     - low
     - None: ripple_stretch is printed and gates nothing; the 60 mV row is met.
     - Row ripple at every corner.
   * - 4
     - 165,100 um2 in the core and about 4,100 um2 in the sense block leave about 5,600 um2 (8 pF) of
       MIM for the rest of a chip; a second CTS stage for a 3.3 V option would break MIM.gR.
     - low
     - Recorded: a 3.3 V option must take its flying capacitance out of CB.
     - The kit's DRC on the drawn core (`signoff run signoff/pump_core.toml`).


Findings of the model
---------------------

Building the Python model turned up three faults in the plan and in its verification. No review was held
for them. They are listed here with their tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The sense budget of the block plan takes the trim residual as half a step. trim_sar keeps a
       bit while the majority has not turned, so a block that pumps at its final code is left up to
       one whole step off, with the offset's own sign.
     - low
     - None in the logic: one step is 2.5 to 4.1 mV at VOUT. The model's search repeats trim_sar's
       rule, so the projection carries the whole step.
     - tests/test_model_trim.py; row model_trim_projection at every corner.
   * - 2
     - The comparator's threshold in the loop lies 2.4 to 8.9 mV below the threshold read on a ramp
       (typ 7.6 mV), and the model does not yet explain the gap. It takes up most of the agreement's
       margin at fast_hot (15.1 mV against 20).
     - medium
     - Open. The model uses the ramp's threshold, so its projections of the mean output err high by
       about the gap.
     - Row model_agreement at every corner (model bench).
   * - 3
     - The pump-core bench reads MA's backflow only at the corner's supply. At slow_cold and 1.03 V,
       the low half of a 100 mV supply wave, G2 rises late and MA returns 1.39 pC a pulse to V1, and
       the core's charge into 2.50 V falls from 3.06 to 1.11 pC.
     - high
     - Open: a 12 x 12 um cb2 in VC2 restores 2.14 pC on a scratch copy of the extracted netlist and
       is not drawn yet (failure note on the supply projection at slow_cold).
     - Row model_supply_projection at every corner (model bench); pending at slow_cold.
