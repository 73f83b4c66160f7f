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

RESULTS_TABLE

## Running it

Two commands do all set-up and work on a fresh machine:

    make signoff     # installs what is missing, builds from source, runs `signoff run signoff/gibcts.toml`
    make test        # the measurement code's tests (pytest)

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
| measure/ | Python measurement code for the benches' post scripts |
| flow/ | the OpenROAD run of trim_sar |
| signoff/ | the locked limits, our configuration and the pending list |
| doc/ | design review and design failure notes |

## Bench CPU time

BENCH_TABLE
