# gibcts datasheet

gibcts is a regulated 2.50 V supply for loads of up to 40 uA in IHP SG13G2, pumped from the 1.2 V core rail.
It is a charge-pump tripler. A static charge-transfer-switch (CTS) stage lifts V1 to 2 VDD, and a modified
cross-coupled output stage lifts VA towards 3 VDD and hands its charge to VOUT, which a 208 pF MIM reservoir
(CB) buffers. A StrongARM comparator reads the divided output against the 0.80 V reference once every cycle
of the 20 MHz clock and lets whole clock cycles through a glitch-free gate (pulse skipping). At every enable
a SAR in SystemVerilog trims the comparator's offset with both of its inputs on the reference while the pump
rests, and then regulation starts.

## Block diagram

    CLK 20 MHz --> clkgen --PH1--> C1 bottom            PH2 --> CA bottom
    EN  ------->  (gate, sequencer,  OFF1 -> VC1 -> G1 -> MP1      ON2 -> VC2 -> G2 -> MA
                   drivers)                VDD --MP1--> V1 --MA--> VA --MD--> VOUT --> load
                     ^ PUMP, READY                          (MD gate: V1)      |  CB 208 pF
    VREF 0.80 V --> sense: StrongARM + trim DAC <-- cal switch <-- rhigh divider
                     ^ T5..T0, CAL
                   trim_sar (SystemVerilog)

| Block | Contents |
|---|---|
| clkgen | input buffer, glitch-free pulse gate, non-overlapping edge sequencer, phase drivers, comparator and logic clocks |
| pump_core (drawn) | MP1 with VC1, MA and MD with VC2, the held rail VH, the well selectors and the C1, CA, CH and CB arrays |
| sense | rhigh divider, calibration switches, StrongARM comparator with its binary trim DAC, output latch |
| trim_sar | six majority-voted SAR decisions at enable, CAL and READY |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail, shared with the chip's logic |
| VSS | ground | 0 V | substrate |
| CLK | input | VDD logic | 20 MHz clock |
| EN | input | VDD logic | a rising edge, once VDD is within 1.08 to 1.32 V, starts calibration and then regulation; low stops the pump |
| VREF | input | 0.80 V | reference, high impedance at the comparator |
| VOUT | output | 2.50 V | regulated output, 0 to 40 uA |
| READY | output | VDD logic | high once the trim code is held and regulation runs |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Reference VREF | | 0.80 | | V |
| Load current | 0 | | 40 | uA |

The electrical characteristics are given at three corners, which pair the ends of the ranges as follows.

| Corner | Process | VDD | Temperature | Resistors | MIM |
|---|---|---|---|---|---|
| typ | tt | 1.20 V | 27 C | typical | typical |
| slow_cold | ss | 1.08 V | -20 C | wcs | bcs |
| fast_hot | ff | 1.32 V | 85 C | bcs | wcs |

## Electrical characteristics

Min and max are the least and greatest value over the three corners, and typ is the value at typ. The run
column names where each figure comes from.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Mean output | no load | 2.505 | 2.510 | 2.513 | V | 2.44 to 2.56 | CI |
| Mean output | 40 uA | 2.497 | 2.499 | 2.505 | V | 2.44 to 2.56 | CI |
| Output ripple, peak to peak | 40 uA | 22.6 | 33.1 | 41.3 | mV | at most 60 | CI |
| Output ripple, peak to peak | no load | 15.8 | 27.0 | 37.3 | mV | | DS |
| Efficiency | 40 uA | 48.5 | 52.1 | 52.1 | % | at least 45 | CI |
| Supply current | no load | 6.6 | 7.9 | 12.0 | uA | at most 20 at typ | DS |
| Supply current | 40 uA | 157.3 | 162.8 | 194.0 | uA | | DS |
| Most pulses in one burst | 40 uA | 1 | 1 | 3 | | 1 (2 at slow_cold) | CI |
| Mean output shift, 100 mV square wave at 1 MHz on VDD | 40 uA | 1.1 | 1.1 | 9.5 | mV | at most 15 | CI |
| Start-up time from EN to within 2 % | 40 uA, output discharged | 4.50 | 5.28 | 7.40 | us | at most 20 | CI |
| Output after start-up | 40 uA | 2.497 | 2.498 | 2.504 | V | 2.44 to 2.56 | CI |
| Pump edges during calibration | | 0 | 0 | 0 | | 0 | CI |
| Calibration, EN's rise to CAL's fall | | | 1.39 | | us | | DS |
| Least output after EN low for 3 us | 40 uA | | 1.69 | | V | | CI |
| Recovery after EN rises again, within 2 % | 40 uA | | 3.03 | | us | at most 20 | CI |
| Load step 10 to 40 uA, least output | 20 ns edge | | 2.481 | | V | | DS |
| Load step, mean output at 10 / 40 uA | 1.4 us before each edge | | 2.507 / 2.498 | | V | | DS |
| Load step 10 to 40 uA, settling into the new ripple band | | | 0.01 | | us | | DS |
| Load step 40 to 10 uA, settling into the new ripple band | | | 0 | | us | | DS |
| Comparator threshold after trim, 12 mismatch samples | | 2.4956 | | 2.5123 | V | within 60 mV of 2.50 | CI, schematic |
| Mean output after trim, predicted from the samples | 0 and 40 uA | 2.489 | | 2.516 | V | 2.44 to 2.56 | CI |
| Trim step, input-referred | up / down | 0.77 / 0.84 | 1.03 / 1.09 | 1.29 / 1.22 | mV | 0.6 to 1.5 | CI, schematic |
| Comparator current from VDD | clocked at 20 MHz | 1.2 | 1.4 | 1.6 | uA | at most 4 | CI, schematic |
| Pump capacity into 2.50 V, a pulse every cycle | | 58.2 | 118.3 | 183.3 | uA | at least 40 | PC |
| Least stress margin to the device ratings | start-up, every node discharged | 0.092 | 0.19 | 0.30 | V | at least 0 | CI |
| Least stress margin to the device ratings | supply square wave | 0.055 | 0.14 | 0.25 | V | at least 0 | CI |
| Output noise, estimate from .noise | rms at VOUT, as seen by the comparator | 0.67 | 0.71 | 0.83 | mV | | model |

The stress rows hold every terminal pair of a thick-oxide MOS to 3.3 V and of a thin-oxide MOS to 1.65 V, and
junctions to 12 V, the ratings of the SG13G2 process specification. From the operating point with EN low the
start-up margin is thinner, and is set by MD's gate to source.

The runs behind the table:

- CI: `signoff run signoff/gibcts.toml` in CI at commit db35727, with the drawn pump core extracted
  (capacitance only) in every whole-circuit bench and every other block from its schematic. Rows marked
  schematic come from block benches that contain no pump core. The analog design is that of 37eb2b9.
- PC: `signoff run signoff/pump_core.toml` in the same CI run, the drawn core alone, extracted.
- DS: the datasheet's own sweep, run by scripts/datasheet_runs.sh (the body of `make datasheet`) from commit
  788650f, whose analog design is that of db35727. Whole circuit with the extracted core, as in CI. Each run is
  listed with its command under "Datasheet runs". The load-step rows come from the second run of its
  bench, on the same analog design (section "Load step").

The predicted mean output after trim adds each sample's threshold shift to the regulate bench's mean at typ.
Trim drift between the ends of the ranges stays within -23.3 to +33.2 mV (mean and 3 sigma over six samples,
schematic, typ, CI run), against 60 mV.

## Start-up and re-enable

EN is synchronised to the clock in two cycles, and trim_sar then holds CAL high while the pump rests. It waits
8 cycles for the comparator to settle and makes six decisions of three votes each (sign and five magnitude
bits), so calibration ends 28 cycles (1.4 us) after EN rises, as the RTL is written. The start-up run at typ
shows CAL falling 1.39 us after EN rises, and no pump edge during calibration. Once CAL falls, READY rises
and the pump runs every cycle until the output reaches its threshold, after which pulse skipping holds it. From a discharged output
with 40 uA drawn, VOUT is within 2 % of its final value (1 us running mean) 4.5 to 7.4 us after EN rises.
EN must rise only once VDD has settled within 1.08 to 1.32 V, for example from the chip's power-on reset.
The calibration trims at the supply present when EN rises, so with EN tied to VDD a slow supply ramp holds
a wrong code until EN falls: a 20 us ramp at typ so left the output below its band.

![Start-up at typ, 40 uA](datasheet/startup.png)

The trim code is held until EN falls. Every rising edge of EN repeats the calibration, so the code follows
the offset's drift since the last enable. While EN is low and during the new calibration the pump rests and
CB alone carries the load, so the output falls further than the time disabled alone would take it. With EN low
for 3 us at 40 uA the output fell to 1.69 V and was back within 2 % 3.03 us after EN rose again (typ). The dip
grows with the load and with the time disabled, and a load must tolerate it.

## Regulation

A comparison made once a cycle decides whether the next cycle pumps. At 40 uA every burst is a single pulse
at typ and fast_hot. At slow_cold the core's capacity of 58 uA makes the pump run about seven cycles in ten,
in bursts of up to three, against the two that its row allows, and that row is open. The ripple is the loop's
limit cycle, one pulse's step on CB plus the droop between pulses.

![Output at 40 uA, typ](datasheet/ripple_40u.png)

![Efficiency and supply current against load](datasheet/load_sweep.png)

The regulate bench was run at four loads and three corners, each run from initial conditions near 2.50 V,
with the figures taken over whole limit cycles after 3.5 us (DS runs). Efficiency counts every current drawn
from VDD, clocks, drivers, comparator and divider included.

| Load | Corner | Mean output (V) | Ripple (mV) | Efficiency (%) | Supply current (uA) | Wall time (min) |
|---|---|---|---|---|---|---|
| 0 uA | typ | 2.5095 | 27.0 |  | 7.9 | 18 |
| 0 uA | slow_cold | 2.5048 | 15.8 |  | 6.6 | 18 |
| 0 uA | fast_hot | 2.5135 | 37.3 |  | 12.0 | 23 |
| 10 uA | typ | 2.5073 | 28.4 | 45.8 | 47.1 | 12 |
| 10 uA | slow_cold | 2.5019 | 17.2 | 44.4 | 53.9 | 12 |
| 10 uA | fast_hot | 2.5115 | 38.1 | 40.4 | 48.6 | 12 |
| 20 uA | typ | 2.5049 | 29.6 | 49.9 | 85.6 | 15 |
| 20 uA | slow_cold | 2.4984 | 23.3 | 47.5 | 99.8 | 16 |
| 20 uA | fast_hot | 2.5089 | 39.4 | 45.8 | 85.0 | 13 |
| 40 uA | typ | 2.4993 | 33.1 | 52.1 | 162.8 | 19 |
| 40 uA | slow_cold | 2.4971 | 22.6 | 48.5 | 194.0 | 20 |
| 40 uA | fast_hot | 2.5053 | 41.3 | 49.1 | 157.3 | 14 |

The runs at no load and 40 uA repeat the CI run's figures to the digits printed, as they should with the same
design and benches. The supply current at 40 uA is 157 to 194 uA, within the 150 to 220 uA that the
specification expects at full load. The no-load current is the fixed part (comparator, divider, clocks and
the pulses that feed the divider from VOUT), so efficiency falls at light load, to 45.8 to 49.9 % at 20 uA and 40.4 to 45.8 % at 10 uA.

## Load step

The load was stepped from 10 to 40 uA and back, with 20 ns edges on the reference current of the same
thick-oxide mirror sink that the regulate bench uses (benches/load_step.sp). The bench is not part of the
sign-off, so it runs from a scratch configuration, signoff/wip_sheet.toml, that scripts/datasheet_runs.sh
writes as a copy of signoff/gibcts.toml with the load-step bench added.

![Load step 10 to 40 uA and back, typ](datasheet/load_step.png)

The loop answers within the first cycle after the edge, because every comparison gates the next cycle. After
the rise the pump fires more often and VOUT is inside the ripple band of the new load within 11 ns of the edge
(the band is VOUT's range over the last 1.4 us before the next edge, with a margin of 2 mV). The mean falls by
8.7 mV from 10 to 40 uA, close to the 8.0 mV between the regulate runs at typ (2.5073 V at 10 uA, 2.4993 V at
40 uA). The least output, 2.481 V, is the bottom of an ordinary ripple cycle at 40 uA. After the fall the pump
skips more cycles and the output stays within the ripple of the 10 uA level (2.520 V at most).

The figures come from scripts/datasheet_plots.py on the run's raw file. The first run of the bench, with its
measures as .meas cards, ran the analysis a second time after its control block, with trim_sar's
co-simulation already spent, and signoff sim marked it failed. The deck now measures inside its control block,
as the other benches do, and its second run (listed below) ran once, exited 0 and gave the same figures as the
first pass of the first run to the digits printed.

## Area

The drawn pump core is 479.9 by 539.4 um (0.259 mm2), the bounding box of build/gds/pump_core.gds from
`make layout`, read with KLayout. It holds 165,142 um2 of MIM. The clock generator, the sense block and
trim_sar are not drawn yet, so the area of the whole IP is not known.

![Drawn pump core](pump_core.png)

## Model projections

The Python model (doc/model.md) takes its parameters from block runs of the extracted core and the sense cells
at each corner, and projects what the transistor benches cannot run: many offset samples and long supply
records. The figures below come from `signoff sim signoff/gibcts.toml model --corner CORNER`, run once at each
corner on the model bench of commit f9ef357 (model, with the extracted core and the schematic sense cells).

| Figure | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Mean output at 40 uA, model / whole circuit | 2.5075 / 2.4992 V | 2.5028 / 2.4974 V | 2.5197 / 2.5046 V | within 20 mV of each other |
| Worst output error after trim, 1000 offset samples, 0 and 40 uA | +35.7 mV | +35.3 mV | +51.3 mV | at most 60 mV |
| Worst mean shift, supply records of 100 mV from 10 kHz to 10 MHz and random | 0.60 mV | 24.3 mV | 0.68 mV | at most 15 mV |
| Output noise at the comparator, estimate | 0.71 mV rms | 0.67 mV rms | 0.83 mV rms | |

The supply projection misses at slow_cold. In the low half of a slow supply wave at that corner (1.03 V) the
pump's charge per pulse into 2.50 V falls below what 40 uA takes, so the output sags by about 40 mV while the
supply stays low. A 1 MHz square wave, as in the transistor bench, shifts the mean by 9.5 mV there, which
meets its row, but a supply that dips to 1.03 V for longer than a few microseconds at -20 C with slow
transistors moves the output by about 40 mV. The failure note on the supply projection at slow_cold
gives the cause and the attempts.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
the figure adds the .noise of the divider at TAP (integrated over its whole band) and of the comparator's
input pair in a biased state that stands for its integration phase (1 MHz to 250 MHz), referred to VOUT. It
enters the model only as decision errors of the trim search, where it moves the worst trim error by 0.2 mV at
most. The model's means lie above the whole circuit's because the comparator's threshold in the loop is
2.4 to 8.9 mV below the one read on a ramp, a gap the model does not yet explain (doc/model.md).

## Datasheet runs

`make datasheet` runs scripts/datasheet_runs.sh, which starts each run below with `signoff sim`, two at a time
with one ngspice thread each, and then scripts/datasheet_plots.py. Each run leaves its deck, log, raw file
and spec/values.csv under build/datasheet/RUN/, and the plot script writes build/datasheet/summary.md and
the plots in doc/datasheet/. The target fails when a run printed no figures or a plot could not be made.
signoff sim also exits 1 when a row is out of its limit at a load that the row does not cover (for example
the no-load current row at 40 uA), so a run's exit status alone does not mark a failure.

The runs were made once, on a machine shared with other simulations, by a first version of
scripts/datasheet_runs.sh that differed from the committed one only in how it sets its exit status. CONFIG is signoff/gibcts.toml for every run but the load step, which uses
signoff/wip_sheet.toml, and every command also carries `-j 1 --out build/datasheet/RUN`.

| Run | Arguments after `signoff sim CONFIG` | Wall time (min) | Result |
|---|---|---|---|
| regulate_typ_0 | `regulate --corner typ --at iload=0` | 18.2 | figures printed |
| regulate_slow_cold_0 | `regulate --corner slow_cold --at iload=0` | 18.4 | figures printed |
| startup_typ | `startup --corner typ` | 17.6 | figures printed |
| regulate_fast_hot_0 | `regulate --corner fast_hot --at iload=0` | 23.1 | figures printed |
| regulate_typ_40u | `regulate --corner typ --at iload=40u` | 19.2 | figures printed |
| regulate_slow_cold_40u | `regulate --corner slow_cold --at iload=40u` | 19.6 | figures printed |
| regulate_fast_hot_40u | `regulate --corner fast_hot --at iload=40u` | 14.2 | figures printed |
| regulate_typ_20u | `regulate --corner typ --at iload=20u` | 15.4 | figures printed |
| load_step_typ | `load_step --corner typ` | 40.2 | failed: ngspice ran the analysis twice, and the second pass warned of mismatched co-simulator input and output counts (3/0 and 8/0); replaced by the run below |
| load_step_typ, again | `load_step --corner typ`, with the corrected deck, by `bash scripts/datasheet_runs.sh load_step_typ` | 23.1 | figures printed, exit 0 |
| regulate_slow_cold_20u | `regulate --corner slow_cold --at iload=20u` | 15.7 | figures printed |
| regulate_fast_hot_20u | `regulate --corner fast_hot --at iload=20u` | 13.4 | figures printed |
| regulate_typ_10u | `regulate --corner typ --at iload=10u` | 11.6 | figures printed |
| regulate_slow_cold_10u | `regulate --corner slow_cold --at iload=10u` | 11.9 | figures printed |
| regulate_fast_hot_10u | `regulate --corner fast_hot --at iload=10u` | 11.7 | figures printed |

Every run of the first pass but the start-up (exit 0) exited 1, by the rule above or, for the load step, by
its failure. The load step was then run again alone, beside the CI run of this design, and the plot script
that followed it read every run and exited 0. `make datasheet` has not been run end to end in one go.

## Not covered

- Loads above 40 uA, and a capacitor added on VOUT outside the IP.
- Supply and temperature crossings other than the three corners in the whole-circuit benches. The block
  benches were run at the crossings before CB was cut to 208 pF (`make crossings`). Efficiency at 40 uA falls
  below 45 % at ss, 1.08 V and 85 C.
- Mismatch in the whole-circuit benches. Mismatch is simulated on the sense block and trim_sar alone, and the
  mean output after trim is predicted from it.
- Noise from transient simulation, since ngspice devices are silent in a transient. The noise figure is an
  estimate from .noise (Model projections).
- The load step at slow_cold and fast_hot, and steps other than 10 to 40 uA.
- The layout of the clock generator, the sense block and trim_sar, and the wiring between the blocks, which
  are estimated as wire loads.
- Clock frequencies other than 20 MHz, and a missing or stopped clock.
