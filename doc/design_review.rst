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
     - The sense bench prints the trim step at every corner (0.77 to 1.29 mV in the CI sign-off, slow_cold to fast_hot). A bench that calibrates at one extreme and
       measures at the other is not built yet and is listed as pending.
   * - 13
     - The trim bench's threshold error leaves out the mean's offset above the threshold (about half
       the ripple), so a chip with both errors can sit outside 2.50 V plus or minus 60 mV while both
       rows pass.
     - medium
     - trim.vout_error is to become the predicted mean output: each sample's threshold plus the
       mean-to-threshold offset of the regulate bench at the same corner.
     - Not built yet: signoff runs each bench alone and shares no figures between them, so the offset
       must come from the model's projection. Listed as pending.
