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
(failure note on the pulse gate). These figures come from `signoff sim` runs of this version, one bench and one
corner at a time. The regulate bench was run once, at typ and 40 uA, where it also gave a mean of 2.4999 V, a
ripple of 29.0 mV and an efficiency of 42.7 %. The start-up bench now caps its steps at 0.25 ns (failure note on
timestep too small).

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

    make signoff     # installs what is missing, builds from source, runs `signoff run signoff/gibcts.toml`
    make test        # the measurement code's tests (pytest)

`make layout-rules` measures LU.b and the wide-line spacing of the drawn pump core (build/gds/pump_core.gds)
with our own script, apart from the kit's DRC deck.

`bash .ci/run` is what CI runs: set-up, `make test`, a clean build and the whole sign-off, then the pending
list. The project needs the `signoff` command (`signoff help`). Only SIGNOFF PASS, its last line, is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; xschem/gen/ holds the short scripts that type out the generated ones |
| spice/ | hand-written blocks (clkgen, cts_stage, out_stage, sense, trim_logic) and the gibcts top |
| rtl/, tb/ | trim_sar.sv and its Icarus benches |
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
