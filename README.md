# gibcts

gibcts is a regulated 2.50 V, 40 uA supply for IHP SG13G2, pumped from the 1.2 V core rail. It is a tripler: a
static charge-transfer-switch (CTS) stage lifts V1 to 2 VDD and a modified cross-coupled output stage lifts VA
towards 3 VDD and hands its charge to VOUT. A StrongARM comparator reads the divided output against a 0.80 V
reference once a cycle and lets whole clock cycles through a glitch-free gate (pulse skipping). At enable a
SAR trims the comparator's offset with both inputs on the reference while the pump rests.

    CLK 20 MHz --> clkgen --PH1--> C1 bottom            PH2 --> CA bottom
    EN  ------->  (gate, sequencer,  OFF1 -> VC1 -> G1 -> MP1      ON2 -> VC2 -> G2 -> MA
                   drivers)                VDD --MP1--> V1 --MA--> VA --MD--> VOUT --> load
                     ^ PUMP, READY                          (MD gate: V1)      |  CB 208 pF
    VREF 0.80 V --> sense: StrongARM + trim DAC <-- cal switch <-- rhigh divider
                     ^ T5..T0, CAL
                   trim_sar (SystemVerilog; d_cosim in ngspice, sg13g2_stdcell in the flow)

## Results

The whole-circuit benches simulate the drawn pump core's extracted netlist (capacitance only, Magic) with
every other block from its schematic (leaf cells netlisted from xschem, blocks above them hand-written SPICE,
kit models). The pump-core bench of signoff/gibcts.toml meters the core's schematic blocks one by one, and
signoff/pump_core.toml judges the drawn core alone on its extracted netlist.

The figures come from one `bash .ci/run` on a fresh clone of this design (commit 37eb2b9, CB at 208 pF,
VC2 with its second boost capacitor), with an empty HOME. Its `signoff run signoff/gibcts.toml` ended
SIGNOFF OPEN and `signoff run signoff/pump_core.toml` SIGNOFF PASS. signoff/pending lists what is open and why.
A later `bash .ci/run` on a fresh clone of commit c3adafe, which adds the model bench and the fault of CA one
unit short, gave the same figures to the digits shown, the model rows below, and the same two verdicts.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Whole circuit regulates from enable (startup.vout_final) | 2.44 to 2.56 V | 2.498 V | 2.497 V | 2.504 V | met |
| Start-up time, 40 uA | at most 20 us | 5.28 us | 7.40 us | 4.50 us | met |
| Pump edges during calibration | 0 | 0 | 0 | 0 | met |
| Least stress margin, start-up, every node discharged | at least 0 V | 0.19 V | 0.30 V | 0.092 V | met |
| Least stress margin, supply square wave | at least 0 V | 0.14 V | 0.25 V | 0.055 V | met, thin at fast_hot |
| Mean output, 0 and 40 uA (regulate) | 2.44 to 2.56 V | 2.510 / 2.499 V | 2.505 / 2.497 V | 2.513 / 2.505 V | met |
| Ripple at 40 uA | at most 60 mV | 33.1 mV | 22.6 mV | 41.3 mV | met |
| Supply square wave, mean shift | at most 15 mV | 1.1 mV | 9.5 mV | 1.2 mV | met |
| Efficiency at 40 uA | at least 45 % | 52.1 % | 48.5 % | 49.1 % | met at the three corners; below 45 % at ss, 1.08 V, 85 C |
| No-load supply current | at most 20 uA | 7.9 uA | | | met |
| Threshold after trim, 12 samples | within 60 mV of 2.50 V | 2.4956 to 2.5123 V (-10.0 to +6.7 mV from the unmatched 2.5056 V); mean and 3 sigma +21.5 mV | | | met at typ |
| Trim drift, 6 samples, code held across the extremes | within 60 mV | see "Trim across the ranges" | | | met |
| Predicted mean output after trim, 0 and 40 uA | 2.44 to 2.56 V | 2.489 to 2.516 V (goals) | | | met |
| Most pulses in one burst at 40 uA | 1 (2 at slow_cold) | 1 | 3 | 1 | open at slow_cold |
| Re-enable, EN low 3 us at 40 uA: least output, recovery within 2 % | at most 20 us | 1.69 V, 3.03 us | | | met |
| Pump core (schematic): edge order, least dead time | in order, at least 1 ns | 1.21 ns | 1.37 ns | 0.02 ns, MA on for 25 ps | open at fast_hot |
| Pump core (schematic): charge back through MP1 / MA / MD | at most 0.2 / 0.5 / 0.5 pC | 0.00001 / 0.0001 / 0.007 pC | 0.00001 / 0.000003 / 0.007 pC | 0.0001 / 0.002 / 0.012 pC | met |
| Pump core (schematic): overhead, VC2 from VH, VC1 from V1 | at most 5 / 0.6 / 0.4 pC | 4.12 / 0.29 / 0.24 pC | 4.00 / 0.46 / 0.18 pC | 4.78 / 0.20 / 0.29 pC | met |
| Pump core (schematic): capacity into 2.50 V | at least 40 uA | 122 uA | 63.3 uA | 187 uA | met |
| Pump core (extracted, signoff/pump_core.toml): capacity into 2.50 V | at least 40 uA | 118.3 uA | 58.2 uA | 183.3 uA | met |
| Pump core (drawn): DRC, LVS, LU.b and wide-line spacing | clean | no DRC error, LVS matches, 0 and 0 | | | met |
| Clock generator: gate margin, next-cycle check | at least 1 ns, 1 | 1.59 ns, 1 | 1.36 ns, 1 | 2.29 ns, 1 | met |
| Sense: trim step up and down, VDD current | 0.6 to 1.5 mV, at most 4 uA | 1.03 / 1.09 mV, 1.4 uA | 0.77 / 0.84 mV, 1.2 uA | 1.29 / 1.22 mV, 1.6 uA | met |
| Logic bench, reset test, flow slack and routing | 0 failures, at least 32 cases, 0 unknown, slack at least 0 ns, 0 violations | 0 failures, 44 cases and 0 unknown in each view (RTL, gates); setup 23.46 ns (slow), hold 0.081 ns (fast); 0 violations | | | met |
| Model against transistors, mean output at 40 uA (model bench) | at most 20 mV | 8.3 mV | 5.5 mV | 15.1 mV | met; `signoff sim`, see below |
| Worst output error after trim, 1000 samples (model) | at most 60 mV | 35.7 mV | 35.3 mV | 51.3 mV | met; `signoff sim`, see below |
| Worst mean shift over long supply records (model) | at most 15 mV | 0.60 mV | 24.3 mV | 0.68 mV | open at slow_cold |

The three model rows come from `signoff sim signoff/gibcts.toml model --corner CORNER`, run once at each corner
on the model bench of commit f9ef357 (extracted core, schematic sense cells), and the CI run of c3adafe gave
the same figures.
doc/model.md describes the model, its runs and these figures. The supply projection misses at slow_cold
because the drawn core's charge per pulse collapses at 1.03 V, the low half of the 100 mV supply waves; the
failure note on the supply projection at slow_cold splits it and records the attempts.

doc/datasheet.md gives the full table of electrical characteristics, with its own load sweep, load step and plots.

The drawn core holds 165,142 um2 of MIM, under the kit's recommended 174,800 um2 for a chip with the sense
block's 4,094 um2 added (doc/failures/mim-area.md).

The logic row comes from `signoff sim signoff/gibcts.toml logic`, `signoff sim signoff/gibcts.toml reset` and
`bash flow/run.sh`. Both Icarus benches run on the RTL and on the Yosys netlist of trim_sar in kit cells
(sg13g2_stdcell models), and the row takes the worse view: failures and unknown outputs summed, the fewer
cases. The flow times the routed block with its extracted parasitics on the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty, one at a time, with a 5 % derate, and the row takes the worse corner.

A re-enable repeats the calibration with the pump at rest, so the output falls further than the disable
alone takes it: 1.69 V least after EN was low for 3 us at 40 uA (1.83 V with CB at 250 pF), back within 2 % 3.0 us after EN rises (typ,
re-enable bench, extracted core).
We keep the calibration at every enable, because it also corrects the offset's drift since the last one.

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
configurations, then the pending list and the CPU minutes of the whole run. The project needs the `signoff`
command (`signoff help`). Only SIGNOFF PASS, its last line, is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

Other targets: `make layout` writes build/gds/pump_core.gds, `make layout-png` the plot in doc/,
`make layout-rules` measures LU.b and the wide-line spacing of the drawn core with our own script, and
`make crossings` runs each block's shortest bench at the crossings of the ranges (doc/crossings.md).
`make gates` writes build/rtl/trim_sar_gates.v, the Yosys netlist of trim_sar on the kit's typical
Liberty. `make logic-bench` and `make reset-test` run their bench on the RTL and on that netlist, and print
each view's counts and then the worse of the two. `make datasheet` runs the datasheet's sweep of loads and
corners, its start-up and its load step with `signoff sim` (about four hours of CPU time, two runs at a time)
and draws its plots from them; build/datasheet/runs.csv records each run, failures too.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; xschem/gen/ holds the short scripts that type out the generated ones |
| spice/ | hand-written blocks (clkgen, cts_stage, out_stage, sense, trim_logic), the drawn core's schematic (pump_core) and the gibcts top |
| layout/ | the Magic script of the pump core and its plot script |
| scripts/ | the crossings run, the datasheet's runs and plots, and the supply attempts' core runs |
| rtl/, tb/ | trim_sar.sv, its Icarus benches and the stand-in that holds one trim code |
| benches/ | plain ngspice decks |
| measure/ | Python measurement code for the benches' post scripts, the logic benches' counts and the layout rule check |
| model/ | the Python model of the pump, the loop, the sense block and the trim search, and its command bench (doc/model.md) |
| flow/ | the OpenROAD run of trim_sar |
| signoff/ | the locked limits, our configuration and the pending list |
| doc/ | datasheet, model, design review and design failure notes |

## Bench CPU time

The CI run of c3adafe, with the model bench and three faults in signoff/gibcts.toml, took 65 minutes of wall
time (its `signoff run signoff/gibcts.toml` 63 minutes, the faults 3.5 of them) on a machine that ran one
other simulation for its first 15 minutes. Its CPU time was not measured. The table below is from the
earlier run.

The CI run behind the results table took 94 minutes of wall time and 384 CPU minutes; its `signoff run
signoff/gibcts.toml` took 91 minutes. Three other jobs shared the eight cores for most of it (the load
average stayed between 9 and 12), so each run below took about twice what it takes alone: for example the
regulate run at fast_hot and 40 uA took 10.5 minutes alone and 21.6 minutes in CI. Even on an idle machine
384 CPU minutes need about 48 minutes on eight cores, against the 30 minutes that CI is meant to take, so CI
time is on the pending list.

| Bench | Runs | Minutes per run in that CI run |
|---|---|---|
| startup (12 us; 22 us at slow_cold) | 3 | 28 to 30; 60 at slow_cold |
| regulate, 40 uA (10 us) | 3 | 22 to 27 |
| regulate, no load (30 us) | 3 | 36 to 37 |
| supply (10 us) | 3 | 22 to 28 |
| reenable (14 us) | 1 | 24 |
| trim (4.8 us, 12 mismatch samples and one without, at typ) | 13 | 3 to 3.5 |
| trim_drift (6 samples, four decks each) | 6 | about 4 |
| core (2.5 us, schematic) | 3 | 2.5 |
| clkgen, sense | 3 each | 1.5 to 2 |
| logic, reset, flow (Icarus and OpenROAD) | 1 each | under 3 |
| planted faults (a start-up at typ in that run) | 1 | 17 |
| pump_core.toml: DRC, extraction, LVS, rules, capacity (extracted) | | 2.5 in all |

The model bench came later: `signoff sim signoff/gibcts.toml model --corner typ` took 17 minutes of wall
time and 20 CPU minutes beside other simulations (sense runs, core run and the comparison at 40 uA). It runs
at each corner, and its planted fault (CA one unit short) runs the core bench at each corner.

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
| 1 | 0 / 0 | +1.6 mV | +1.6 mV | -1.1 mV |
| 2 | +3 / +3 | +4.9 mV | +1.6 mV | +2.3 mV |
| 3 | -1 / -1 | +14.9 mV | +15.0 mV | +12.3 mV |
| 4 | -7 / -3 | -5.1 mV | +18.3 mV | +2.3 mV |
| 5 | +1 / 0 | +1.6 mV | -5.0 mV | -1.1 mV |
| 6 | +3 / +3 | +1.6 mV | -1.7 mV | -1.1 mV |

The table and the rows come from the CI run behind the results table (`signoff run signoff/gibcts.toml`,
schematic, typ). Both rows are met: the mean and 3 sigma span -16.5 to +23.0 mV hot (3.3 +- 3 x 6.6 mV) and
-23.3 to +33.2 mV cold (5.0 +- 3 x 9.4 mV), against 60 mV. Seed 4 moves its code by four steps between
the extremes, the largest drift of the six.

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
| mean_output_high_v | 2.5095 (no load) + 2.5123 - 2.5056 V | 2.516 V | 2.44 to 2.56 V |
| mean_output_low_v | 2.4993 (40 uA) + 2.4956 - 2.5056 V | 2.489 V | 2.44 to 2.56 V |

The sums are those of the whole `signoff run signoff/gibcts.toml` of this design, with the drawn core
extracted in the regulate runs.
