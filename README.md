# gibcts

gibcts is a regulated 2.50 V, 40 uA supply for IHP SG13G2, pumped from the 1.2 V core rail. It is a tripler: a
static charge-transfer-switch (CTS) stage lifts V1 to 2 VDD and a modified cross-coupled output stage lifts VA
towards 3 VDD and hands its charge to VOUT. A StrongARM comparator reads the divided output against a 0.80 V
reference once a cycle and lets whole clock cycles through a glitch-free gate (pulse skipping). At enable a
SAR trims the comparator's offset with both inputs on the reference while the pump rests.

    CLK 20 MHz --> clkgen --PH1--> C1 bottom            PH2 --> CA bottom
    EN  ------->  (gate, sequencer,  OFF1 -> VC1 -> G1 -> MP1      ON2 -> VC2 -> G2 -> MA
                   drivers)                VDD --MP1--> V1 --MA--> VA --MD--> VOUT --> load
                     ^ PUMP, READY                          (MD gate: V1)      |  CB 250 pF
    VREF 0.80 V --> sense: StrongARM + trim DAC <-- cal switch <-- rhigh divider
                     ^ T5..T0, CAL
                   trim_sar (SystemVerilog; d_cosim in ngspice, sg13g2_stdcell in the flow)

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, blocks above them hand-written
SPICE, kit models), in ngspice through `signoff sim signoff/gibcts.toml BENCH --corner CORNER`, unless it
says otherwise. Nothing is drawn or extracted yet. The full list of what is not met or not built is
signoff/pending, which CI prints.

All figures are from the schematic, in the whole `signoff run signoff/gibcts.toml` that `bash .ci/run` made
on a fresh clone of this version (SIGNOFF OPEN). signoff/pending says which rows are open and why.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Whole circuit regulates from enable (startup.vout_final) | 2.44 to 2.56 V | 2.499 V | 1.02 V at 22 us (start-up stalls) | no value: ngspice stops | met at typ only |
| Start-up time, 40 uA | at most 20 us | 8.86 us | 15.2 us, to 1.02 V | no value | open |
| Pump edges during calibration | 0 | 0 | 0 | no value | open at fast_hot |
| Least stress margin, start-up | at least 0 V | 0.18 V | 0.30 V | no value | open at fast_hot |
| Least stress margin, supply square wave | at least 0 V | 0.12 V | 0.26 V | -0.09 V | missed at fast_hot |
| Mean output, 0 and 40 uA (regulate) | 2.44 to 2.56 V | 2.514 / 2.500 V | 2.506 / 2.448 V | 2.520 / 2.507 V | met |
| Ripple at 40 uA | at most 60 mV | 40 mV | 99 mV | 60.3 mV | missed |
| Supply square wave, mean shift | at most 15 mV | 1.0 mV | 50 mV | 0.8 mV | missed at slow_cold |
| Efficiency at 40 uA | at least 45 % | 42.4 % | 31.3 % | 41.1 % | missed |
| No-load supply current | at most 20 uA | 10.7 uA | | | met |
| Threshold error after trim, 12 samples, 3 sigma | within 60 mV | +20.8 mV (mean and 3 sigma) | | | met at typ |
| Logic bench, reset test, flow slack and routing | | 0 failures, 44 cases, 0 unknown, 23.5 / 0.08 ns slack, 0 violations | | | met |
| Pump core: edge order, least dead time | in order, at least 1 ns | 1.53 ns | 1.68 ns | 1.56 ns | met |
| Pump core: charge back through MP1 / MA / MD | at most 0.2 / 0.5 / 0.5 pC | 0.0005 / 0.34 / 0.012 pC | 0.0002 / 0.17 / 0.10 pC | 0.001 / 1.03 / 0.024 pC | MA missed at fast_hot |
| Pump core: overhead per pulse | at most 5 pC | 8.2 pC | 7.5 pC | 10.3 pC | missed |
| Sense: trim step, VDD current | 0.6 to 1.5 mV, at most 4 uA | 1.03 mV, 1.4 uA | 0.77 mV, 1.2 uA | 1.29 mV, 1.6 uA | met |
| Model rows | | | | | not built |

The pulse gate was mended after that run, so that each comparison gates the cycle that starts just after it
(failure note on the pulse gate). These figures come from `signoff sim` runs, one bench and one corner at a
time, made with the first pump core, before MA, MP1, VC1, VC2 and the phase drivers were redesigned. The
regulate bench was run once, at typ and 40 uA, where it also gave a mean of 2.4999 V, a ripple of 29.0 mV and
an efficiency of 42.7 %. The start-up bench now caps its steps at 0.25 ns (failure note on timestep too
small).

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Gate latch closes after the decision (clkgen_gate_margin) | at least 1 ns | 1.73 ns | 1.36 ns | 2.29 ns | met |
| Each cycle follows the comparison just before it (clkgen_next_cycle) | 1 | 1 | 1 | 1 | met |
| Longest burst at 40 uA (burst_max, burst_max_slow_cold) | at most 1; 2 at slow_cold | 2 | not run | not run | missed at typ |
| Whole circuit from enable: final output, settling time | 2.44 to 2.56 V, at most 20 us | 2.500 V, 8.96 us | 1.00 V at 22 us (start-up stalls) | no value: ngspice stops at 10.8 us | met at typ only |
| Pump core: edge order, least dead time | in order, at least 1 ns | 1.45 ns | 1.33 ns | 1.75 ns | met |
| Pump core: overhead per pulse | at most 5 pC | 7.98 pC | 7.26 pC | 10.17 pC | missed |

## Running it

Two commands do all set-up and work on a fresh machine:

    make signoff     # set-up, a build from source, then `signoff run` on signoff/gibcts.toml and signoff/pump_core.toml
    make test        # set-up of the Python packages, then the measurement code's tests (pytest)

The set-up installs the Python packages pytest, numpy and klayout with pip, and patch and make with apt. It
installs no EDA tool and no kit: it stops with "missing: TOOL" when one of these is not on PATH.

| Tool or variable | Used for |
|---|---|
| xschem | netlists of the leaf cells (xschem/) |
| ngspice | every analog bench |
| iverilog, vvp | the trim logic's benches, and the logic inside whole-circuit runs (d_cosim) |
| yosys, openroad | the flow of trim_sar on the kit's standard cells (flow/run.sh) |
| magic | draws the pump core from layout/pump_core.tcl |
| signoff | the sign-off, which runs KLayout, Magic and Netgen for DRC, extraction and LVS |
| PDK_ROOT | folder that holds the ihp-sg13g2 kit |
| FLOW_HOME | OpenROAD-flow-scripts, for the flow |

`bash .ci/run` is what CI runs: set-up, `make test`, a clean build, the whole sign-off of both
configurations, then the pending list. The project needs the `signoff` command (`signoff help`). Only SIGNOFF
PASS, its last line, is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make layout` writes build/gds/pump_core.gds, `make layout-png` the plot in doc/,
`make layout-rules` measures LU.b and the wide-line spacing of the drawn core with our own script, and
`make crossings` runs each block's shortest bench at the crossings of the ranges (doc/crossings.md).

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; xschem/gen/ holds the short scripts that type out the generated ones |
| spice/ | hand-written blocks (clkgen, cts_stage, out_stage, sense, trim_logic), the drawn core's schematic (pump_core) and the gibcts top |
| layout/ | the Magic script of the pump core and its plot script |
| scripts/ | the crossings run |
| rtl/, tb/ | trim_sar.sv, its Icarus benches and the stand-in that holds one trim code |
| benches/ | plain ngspice decks |
| measure/ | Python measurement code for the benches' post scripts, and the layout rule check |
| flow/ | the OpenROAD run of trim_sar |
| signoff/ | the locked limits, our configuration and the pending list |
| doc/ | design review and design failure notes |

## Bench CPU time

Wall time of each run in that sign-off, eight runs at a time on eight cores with one ngspice thread each, so
close to its CPU time. The sign-off took 1598 s (27 minutes); its longest run is the start-up at slow_cold.
The planted fault's rerun of the start-up at typ took 4 minutes of that.

| Bench | Runs | Minutes per run |
|---|---|---|
| startup (12 us; 22 us at slow_cold) | 3 | 5 to 11; 23 at slow_cold |
| regulate, 40 uA (10 us) | 3 | 5 to 7 |
| regulate, no load (48 us) | 3 | 17 to 19 |
| supply (10 us) | 3 | 5 to 8 |
| trim (4.8 us, 12 mismatch samples at typ) | 12 | 1.5 |
| core (1.5 us) | 3 | 0.3 |
| clkgen (threshold search of eight 80 ns runs, then 0.9 us) | 3 | 1.2 to 2, by hand with other runs beside it |
| sense (3.4 us, three copies) | 3 | 0.8 |
| logic, reset, flow (Icarus and OpenROAD) | 1 each | under 2 |

## Trim across the ranges

The comparator's offset is trimmed once, at enable, and trim_sar holds the code until EN falls. The trim step
follows the input pair's I/gm while the offset does not, so a code found cold leaves an error once the chip is
hot (design review, case 12). The bench trim_drift measures that error, and two goals check the mean output
that each trimmed sample would give (case 13).

### Trim drift

trim_drift is a command bench (measure/drift.py) that writes its own decks from benches/trim_drift.sp. The deck
is the trim bench's circuit instance for instance (divider, sense block, clock generator at rest, trim_sar
through d_cosim), so one seed draws the same mismatch in both, and a test keeps the two decks equal. For each
mismatch sample at typical process it:

- calibrates with trim_sar at -20 C and 1.08 V, and again at 85 C and 1.32 V;
- holds each code at the other extreme with a stand-in for the logic (tb/trim_hold.sv), while VOUT rises in
  16 mV steps a comparison and then, around the crossing, in 3.3 mV steps as on the trim bench;
- prints the threshold error against 2.50 V in each direction (vout_error_hot, vout_error_cold).

Rows trim_drift_hot and trim_drift_cold hold the mean and 3 sigma of each to the specification's 60 mV. A sample
takes six decks and 2.3 to 2.8 CPU minutes here (about 1.15 times a trim run), so the rows take the first six
seeds of the trim bench's twelve. The thresholds are read on a 3.3 mV grid, so samples often agree to the microvolt.

| Seed | Code cold / hot | Error at 85 C, 1.32 V (cold code) | Error at -20 C, 1.08 V (hot code) | Trim bench error, typ |
|---|---|---|---|---|
| 1 | 0 / 0 | +4.9 mV | +1.6 mV | +2.3 mV |
| 2 | 0 / 0 | +4.9 mV | +1.6 mV | +2.3 mV |
| 3 | +3 / +1 | +11.6 mV | +1.6 mV | -1.1 mV |
| 4 | 0 / 0 | +4.9 mV | +5.0 mV | +5.6 mV |
| 5 | +3 / +3 | +4.9 mV | -1.7 mV | -1.1 mV |
| 6 | 0 / 0 | +14.9 mV | +15.0 mV | +12.3 mV |

Runs: `signoff sim signoff/gibcts.toml trim trim_drift --corner typ -j 2` for the table, and
`signoff sim signoff/gibcts.toml trim_drift --corner typ -j 2` for the rows, schematic, with the same
figures. Both rows are met: mean plus 3 sigma is 21.0 mV hot (7.7 + 3 x 4.4 mV) and 21.4 mV cold
(3.9 + 3 x 5.8 mV), against 60 mV.

The decks of one sample must share one draw, because the code is found in one deck and held in another. The
bench trim_drift_draw, which no row runs, calibrates at each extreme and then ramps VOUT with trim_sar still
holding its code, and ramps again with the stand-in holding the same code. With
`signoff sim signoff/gibcts.toml trim_drift_draw --corner typ --samples 2`, seeds 1 and 2 gave the same
threshold at -20 C (within 0.2 uV) and thresholds one 3.3 mV step apart at 85 C. We read the step at 85 C as
a threshold that lies close to a grid level, because the two ramps start at different times after enable.

### Mean output after trim

The mean output of a trimmed sample is predicted as the regulate bench's mean plus the sample's trim threshold
less the threshold of the circuit without mismatch, all at typical. Both thresholds come from the trim bench,
so the prediction keeps the loop's own offset above its threshold (ripple, loop delay, kickback) and adds only
what mismatch moves. The stretch rows trim_threshold_high, trim_threshold_low, trim_threshold_nominal,
vout_mean_typ_high and vout_mean_typ_low carry the parts, and the goals judge the sums.

| Goal | Sum | Value | Limit |
|---|---|---|---|
| mean_output_high_v | 2.5140 (no load) + 2.5123 - 2.5056 V | 2.521 V | 2.44 to 2.56 V |
| mean_output_low_v | 2.5004 (40 uA) + 2.4989 - 2.5056 V | 2.494 V | 2.44 to 2.56 V |

Runs: `signoff sim signoff/gibcts.toml regulate --corner typ` and
`signoff sim signoff/gibcts.toml trim trim_drift --corner typ -j 2`, schematic, added by hand. The goals are
evaluated only by `signoff run`, which was not made for these figures. The regulate figures will move with the
pump core that is being redrawn, and the goals with them.
