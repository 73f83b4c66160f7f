# Python model

The model predicts the mean output of the regulated pump from a handful of block figures, so that long supply
records and many offset samples can be run without a transistor simulation. Its pump and loop half lives in
model/pump.py, model/loop.py and model/supply.py, and its sense half (threshold, trim search, offset spread
and noise) in model/sense.py, model/trim.py and model/noise.py. Every parameter comes from runs at the corner:
the drawn core (model/core_run.py) and the sense cells (model/sense_run.py). A whole-circuit run at the same
corner checks the model's mean output at 40 uA (model/compare_run.py). All runs are decks that the model bench
(model/bench.py) builds from $SIGNOFF_HEADER and the cells netlist, which holds the extracted pump_core.

## Pump

Seen from VOUT, the pump is a switched-capacitor source. Near any point one pulse brings

    q = c (v_open - VOUT)

so the output resistance is 1 / (c f) at f = 20 MHz. Both c and v_open move with VDD, and at slow_cold they move
a great deal. At 1.03 V the steady charge of a burst into 2.50, 2.46 and 2.42 V is 1.0, 2.0 and 2.6 pC (a core
run at slow_cold with those three levels at 1.03 V, trapezoidal integration), so c is about 25 pF just below 2.50
V, against 7 pF at 1.08 V. A single plane in VDD and VOUT cannot follow that bend, so the model keeps the
measured charge at three supplies (the corner's VDD and 50 mV either side) and three outputs (2.44, 2.50 and 2.56
V), and takes q as linear in VOUT between and beyond the outputs at each supply, then linear in VDD. A pulse
after a skipped cycle finds V1 and VA fully recovered, and one right after another does not, so there is one grid
for each, picked by the previous decision. The supply charge of a pumped cycle is 3 q plus an overhead, and a
skipped cycle draws a fixed charge of its own.

The overhead holds the flying capacitors' parasitics. The drivers lift the bottom plates of C1 and CA (PH1, PH2)
by VDD every pulse, V1 refills its own parasitic from VDD, and VA fills its parasitic from V1, which costs twice
its charge at VDD:

    q_parasitic = (C_PH1 + C_PH2 + C_V1 + 2 C_VA) VDD

The capacitances are the extracted core's wiring and plate capacitances to the rails (Magic, capacitance only).
Junction capacitance of the switches is not in them, so the rest of the overhead is the switches' gate and
junction charge, VC1, VC2 and the clock logic.

Between pulses VOUT feeds the divider and the core's own leakage, a draw g VOUT + i0 that comes on top of the
load.

## Loop

The comparator decides on the rising edge of CMPCLK. The pulse gate passes that decision to the cycle that starts
about 5 ns later, and the charge of that pulse reaches VOUT when PH2 rises, late in the same cycle. The model
steps from one comparison to the next:

    pump_k   = VOUT_k < V_th
    VOUT_k+1 = VOUT_k + (s q_k + (1 - s) q_k-1 - I T) / C_out
    mean_k   = VOUT_k + (m q_k + (n - s) q_k-1 - I T / 2) / C_out

Here s is the share of a pulse's charge at VOUT by the next comparison, m and n are the mean landed shares over
the pulse's own cycle and over the one after, I is the load plus the draw at rest, and T is 50 ns. A pulse that
brings less than I T cannot hold VOUT alone, so the loop runs bursts until the output has fallen far enough for q
to catch up. The mean output is the mean of mean_k over whole limit cycles (from one burst start to a later one)
after 500 cycles of warm-up, out of 3000.

C_out is CB with everything else on VOUT: CA through MD at rest, the divider's compensation capacitors and the
wiring. It is measured in the core run from the charge that the held source gives VOUT when its level steps with
the pump at rest, so no figure of the comparison run enters the model.

## Core run

benches/model_core.sp holds the extracted core, the clock generator with its phase drivers, and the sense divider
with its wiring capacitance on VOUT. A source holds VOUT through 20 ohm. model/core_run.py writes the PWL lists
of supply, clock, READY, PUMP and output level, one 4.3 us transient in all. It holds the corner's VDD with VOUT
at 2.50, 2.44 and 2.56 V, then VDD 50 mV lower with VOUT at 2.56, 2.50 and 2.44 V, then VDD 50 mV higher with
VOUT at 2.44, 2.50 and 2.56 V.

Every segment runs the pattern P P P P S P S S S (P a pulse, S a skip) after three skips of warm-up. The windows
run from one CMPCLK edge to the next, and the charge that reached VOUT in a window is the source's charge plus
C_out times VOUT's change. The fourth pulse of the burst gives the in-burst charge and overhead, the lone pulse
(its window and the next) the charge after a skip and the landing shares, and the window after that the draw and
supply charge at rest. The steps between output levels at one supply give C_out, and the draw at rest is fitted
as a line in VOUT over all nine segments.

Each level settles within the pulses at its start, because the held source and CB settle in 4.6 ns.

## Comparison run

benches/model_compare.sp is the whole circuit of the regulate bench, with the regulate bench's supply, clock,
reference and mirrored sink. EN rises at 100 ns, and the sink's bias comes on at 1.6 us, after READY (1.49 us at
typ), so that the record starts near regulation without the calibration's droop. The mean is taken over whole
limit cycles from 2.2 us to the end at 5.5 us, by the regulate bench's own measurement (about twenty limit cycles
at 40 uA).

## Supply records

model/supply.py runs the loop under square and sine waves of 100 mV peak to peak at 10, 30, 100 and 300 kHz and
1, 3 and 10 MHz, and under two random records (levels drawn evenly across 100 mV, each held for a geometric
number of cycles with a mean of four, seeds 20 and 21). Each wave runs for whole periods and at least 4000 cycles
after the warm-up. The supply moves the charge per pulse along the grid, and moves the threshold by the sense
half's dVth/dVDD. The shift of a record is its mean output less the mean on a clean supply, and the worst shift
is the largest in magnitude.

## Calls

| Call | Returns |
|---|---|
| model.core_run.measure(header, netlist, folder, vdd) | the Pump at the corner, from the core run |
| model.compare_run.transistor_mean(header, netlist, folder, iload) | the whole circuit's mean VOUT in volts |
| model.loop.mean_output(pump, threshold_v, iload) | the model's mean VOUT in volts |
| model.loop.simulate(pump, threshold_v, iload, vdd_wave, cycles, vout_start, threshold_per_vdd) | VOUT at each comparison, cycle means, pulses, supply and threshold |
| model.supply.worst_shift(pump, threshold_v, threshold_per_vdd, iload) | the largest mean shift in magnitude (volts) and its record's name |

The header may be given as text or as the path of the header file. Every failure of a run or of its
measurement raises one of model.spice.FAILURES, and never yields a figure.

## Results

Parameters from `signoff sim signoff/wip_pump.toml core --corner CORNER`, a scratch configuration (not kept)
whose command bench runs model.core_run.measure on the extracted core. Charges are into 2.50 V at the corner's
VDD.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| C_out | 228.3 pF | 206.0 pF | 250.1 pF |
| Charge per pulse after a skip / in a burst | 5.97 / 5.91 pC | 3.06 / 2.91 pC | 9.22 / 9.16 pC |
| Output resistance after a skip | 6.52 kohm | 6.92 kohm | 6.08 kohm |
| Open-circuit voltage after a skip | 3.277 V | 2.923 V | 3.621 V |
| Charge after a skip into 2.44 / 2.50 / 2.56 V, VDD 50 mV low | 5.36 / 4.91 / 4.44 pC | 2.61 / 1.11 / -1.99 pC | 8.55 / 8.06 / 7.55 pC |
| Landed by the next comparison | 98.0 % | 96.3 % | 97.5 % |
| Mean landed share, own cycle / next | 0.240 / 0.998 | 0.177 / 0.996 | 0.258 / 0.997 |
| Draw from VOUT at rest | 0.99 uA | 0.71 uA | 1.51 uA |
| Overhead per pulse, per skipped cycle | 4.87, 0.15 pC | 4.88, 0.12 pC | 5.40, 0.25 pC |
| Of the overhead, flying-capacitor parasitics | 0.58 pC | 0.52 pC | 0.63 pC |
| CPU time of the core run | 3.4 min | 3.3 min | 3.5 min |

The supply charge of a pulse is three times its charge plus the same overhead, whether it follows a skip or
another pulse, to within 0.01 pC at every corner, as a tripler's should be. The negative charge at slow_cold,
1.03 V and 2.56 V is real: VOUT then drives charge back into the pump, and the model clips the charge per pulse
at zero. The run integrates with Gear and steps of at most 0.1 ns, as the whole-circuit benches do. Against
trapezoidal integration with 50 ps steps the charges at typ moved by less than 0.04 %, and the run took 40 % less
CPU time.

## Agreement

The transistor means come from `signoff sim signoff/wip_pump.toml compare --corner CORNER` (model.compare_run on
the extracted core, 40 uA). The model means take the trim bench's unmatched threshold at typ, 2.5056 V, at every
corner, because the sense half's threshold was not run here.

| Corner | Transistor mean | Model mean | Agreement (at most 20 mV) | Longest burst, transistor / model | CPU time of the run |
|---|---|---|---|---|---|
| typ | 2.4995 V | 2.5071 V | 7.6 mV | 1 / 1 | 5.9 min |
| slow_cold | 2.4972 V | 2.4998 V | 2.6 mV | 3 / 3 | 7.0 min |
| fast_hot | 2.5046 V | 2.5135 V | 8.9 mV | 1 / 1 | 6.1 min |

One command bench that calls model.core_run.measure, model.compare_run.transistor_mean, model.loop.mean_output
and model.supply.worst_shift in turn, as the model bench will, gave the same agreement (7.58, 2.62 and 8.91 mV)
and took 12.1, 11.9 and 10.9 CPU minutes at typ, slow_cold and fast_hot (`signoff sim signoff/wip_pump.toml model
--corner CORNER`, scratch configuration, extracted core). These ran beside other simulations on a loaded machine,
which stretches CPU time. Run one at a time, the two runs took 9.3 to 10.3 minutes (the tables above).

The comparison run also gives the threshold at which the loop itself decides: the highest VOUT at a comparison
that asked for a pulse and the lowest that asked for none. At typ these lie within 0.02 mV of each other at
2.4980 V, 7.6 mV below the trim bench's threshold, and within 0.1 and 1.3 mV at slow_cold and fast_hot. We split
the disagreement by feeding the model, one at a time, the loop's own threshold, the transistor run's droop per
skipped cycle and its rise over the first pulse of a burst:

| Corner | Loop's threshold | Threshold | Droop | Step | Remainder |
|---|---|---|---|---|---|
| typ | 2.4980 V | -7.58 mV | -0.03 mV | +0.10 mV | -0.07 mV |
| slow_cold | 2.5031 V | -2.36 mV | 0.00 mV | +0.05 mV | -0.32 mV |
| fast_hot | 2.4966 V | -8.88 mV | -0.16 mV | +0.35 mV | -0.22 mV |

The droop per skipped cycle and the rise over the first pulse of a burst agree within 1.1 % at every corner (typ:
9.07 against 8.98 mV and 16.89 against 16.86 mV; slow_cold: 4.58 against 4.56 mV rise; fast_hot: 8.35 against
8.30 mV and 27.93 against 27.88 mV). At slow_cold the loop never skips twice in a row, so its droop column
compares the model with itself.

The threshold carries nearly all of the error at every corner. The trim bench reads the threshold with VOUT
ramped slowly through it, while in the loop VOUT falls about 9 mV a cycle and jumps after each pulse. The model
agrees with the whole circuit once it is given the threshold that the comparator shows in the loop, so the sense
half's threshold must be read in the same conditions for the model rows to hold their margin.

## Supply projection

Mean shifts at 40 uA from model.supply.shifts on the parameters above, with the typ threshold of 2.5056 V and
dVth/dVDD set to zero, because the sense half's figure was not run here.

| Record | typ | slow_cold | fast_hot |
|---|---|---|---|
| square 10 kHz | +0.27 mV | -24.36 mV | -0.77 mV |
| sine 10 kHz | +0.28 mV | -11.35 mV | +0.02 mV |
| square 30 kHz | +0.26 mV | -23.65 mV | -0.37 mV |
| sine 30 kHz | +0.22 mV | -11.24 mV | +0.19 mV |
| square 100 kHz | +0.24 mV | -22.74 mV | -0.40 mV |
| sine 100 kHz | +0.34 mV | -11.03 mV | +0.15 mV |
| square 300 kHz | +0.24 mV | -17.71 mV | +0.27 mV |
| sine 300 kHz | +0.19 mV | -9.83 mV | +0.75 mV |
| square 1 MHz | -0.30 mV | -8.83 mV | -0.30 mV |
| sine 1 MHz | -0.01 mV | -5.86 mV | -0.43 mV |
| square 3 MHz | +0.34 mV | -4.72 mV | -1.95 mV |
| sine 3 MHz | +0.21 mV | -0.34 mV | -0.68 mV |
| square 10 MHz | -0.11 mV | +1.25 mV | +0.86 mV |
| sine 10 MHz | -0.31 mV | +1.53 mV | +0.55 mV |
| random seed 20 | +0.24 mV | -3.56 mV | +0.20 mV |
| random seed 21 | +0.31 mV | -2.76 mV | +0.21 mV |
| Worst (at most 15 mV) | 0.34 mV | 24.4 mV | 1.95 mV |

With dVth/dVDD at +0.1 or -0.1 the worst shifts are 1.9 and 1.0 mV at typ, 20.1 and 24.3 mV at slow_cold, and 2.2
and 1.6 mV at fast_hot.

At typ and fast_hot the pump has charge to spare at either supply level, and the loop only changes its duty. At
slow_cold the charge per pulse into 2.50 V falls from 3.06 pC at 1.08 V to 1.11 pC at 1.03 V, while 40 uA and the
divider take 2.04 pC a cycle. Below about 1.06 V the pump runs every cycle and VOUT falls until the charge per
pulse meets the load. A supply that stays low for longer than a few microseconds therefore pulls the mean down,
and the square waves at 300 kHz and below miss 15 mV at slow_cold. The row model_supply_projection is not met
there.

We checked the model at that point against the whole circuit. With VDD held at 1.03 V at slow_cold and the
comparison run's 40 uA (scratch command bench on model.compare_run's deck, extracted core), VOUT settled at
2.4576 V with a pulse in every cycle, a mean of 2.4594 V from 2.2 to 5.5 us. The model gives 2.4521 V in steady
state and 2.4539 V over the same cycles from the same start. The single plane in VDD and VOUT that the model
first used gave 2.39 V, which is why the charge is now held on a grid.

## Model bench

The command bench `model` of signoff/gibcts.toml (`python3 -m model.bench`) runs, at each corner, the sense
runs of model/sense_run.py, the core run and the comparison run, in that order, and nothing else. The
comparison starts 15 mV above the sense runs' threshold. From them it prints:

- agreement_mv, the model's mean output at 40 uA less the whole circuit's, in magnitude (row model_agreement);
- trim_error_worst_mv, the largest magnitude of mean output less 2.50 V over the 1000 projected samples at 0
  and 40 uA: the unmatched threshold less 2.50 V, plus the loop's own offset at that load (model mean less
  threshold), plus each sample's error after trim (row model_trim_projection);
- supply_shift_worst_mv, the worst shift over the supply records (row model_supply_projection);
- the means, the threshold, the output noise estimate, the charge per pulse after a skip into 2.50 V and C_out.

Each corner was run once with `signoff sim signoff/gibcts.toml model --corner CORNER` (extracted core,
schematic sense cells and clock generator, model projections), one corner at a time beside other
simulations.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Whole circuit, mean output at 40 uA | 2.4992 V | 2.4974 V | 2.5046 V |
| Model, mean output at 40 uA | 2.5075 V | 2.5028 V | 2.5197 V |
| Agreement (at most 20 mV) | 8.3 mV | 5.5 mV | 15.1 mV |
| Model, mean output with no load | 2.5186 V | 2.5153 V | 2.5295 V |
| Threshold, sense runs | 2.5060 V | 2.5083 V | 2.5117 V |
| Worst output error after trim, 1000 samples (at most 60 mV) | +35.7 mV | +35.3 mV | +51.3 mV |
| Worst supply shift (at most 15 mV) | 0.60 mV | 24.3 mV (square 10 kHz) | 0.68 mV |
| Output noise, estimate | 0.71 mV rms | 0.67 mV rms | 0.83 mV rms |
| Charge per pulse after a skip, 2.50 V | 5.97 pC | 3.06 pC | 9.22 pC |
| C_out | 228.3 pF | 206.0 pF | 250.1 pF |
| CPU time of the bench | 20.3 min | | |

The agreement and the trim projection are met at every corner, and the supply projection misses at
slow_cold (failure note on the supply projection at slow_cold). Every worst trim error is the no-load case
of a sample with a positive residual. The model's means lie above the whole circuit's by about the gap
between the sense runs' threshold, read on a rising ramp, and the threshold that the comparator shows in the
loop (section Agreement), so both projections carry that gap as a margin against them: at fast_hot the
whole circuit's no-load mean is 2.513 V against the model's 2.5295 V. The model does not yet explain that
gap, which is why the agreement at fast_hot keeps only 5 mV of its 20 mV.

## Sense, trim and noise

The comparator flips when TAP passes VREF plus its own offset plus the shift of its trim code. Referred to the
output, the threshold of one block is

    VOUT_th = (VREF + Vos + S(c)) / (r (1 + e))

where r is TAP over VOUT of the unmatched divider, e the block's ratio error, Vos the comparator's
input-referred offset at code 0 while regulating, and S(c) the trim shift of the signed code c (c times the
up step for a positive code, c times the down step for a negative one). model/sense.py holds these parameters
in a frozen dataclass, Sense, with one Condition for the corner's own temperature and supply and one for the
far extreme of the ranges, where the code is also held.

At enable both comparator inputs sit on VREF, so the calibration sees Vos plus a shift of its own (the tap
switch and the 540 kohm tap against the reference switch and its 10 kohm source) and never sees e. A decision
pumps when Vos + shift + S(c) + n > 0, with n the comparator's noise, drawn for each of the three votes.
model/trim.py repeats trim_sar's search on those decisions: the sign follows the first majority, and each
magnitude bit from the top is kept while the majority has not turned over. Note that this leaves a residual
of up to one whole step, of the offset's own sign, and not half a step: a block that pumps at code 0 is
trimmed down only as far as it still pumps.

### Parameters

Every parameter comes from ngspice runs of the sense cells at the corner, made by model/sense_run.py from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The threshold deck (benches/model_sense.sp) places several sense blocks
side by side, each with its own VOUT ramp through 100 ohm, supply, clock through 50 ohm, VREF behind 10 kohm
and 1 pF, trim code and a 23 fF PUMP load, and reads each block's decisions once per comparison. The first
comparison of every run is left out, since it starts from the latch state of the operating point, and a run
whose operating point falls back to a transient one fails. The deck integrates with gear at steps of at most
0.2 ns. Trap stopped one mismatch run at 0.1 ns with 'timestep too small' in its first nanosecond; gear at
0.1 ns then gave that run's six offsets (typ, seed 7001) within 1 uV of trap at 0.2 ns, and the unmatched run
at 0.1 ns gave the same offset, trim steps and code as at 0.2 ns.

| Parameter | Run |
|---|---|
| r, Vos | unmatched block at code 0 on a ramp of 3.75 mV a comparison; r from the operating point at the start |
| up and down steps | blocks at codes +31 and -31 beside it, against the code-0 threshold |
| calibration offset, code found | a block with CAL high whose code climbs from -12 to +12, one code a comparison; the search is run on the code where it turns to pump, so the offset is known to within one step |
| threshold_v, threshold_per_vdd | unmatched block at the code found, at the supply and 50 mV either side, 0.5 mV a comparison |
| offset and divider spread | six blocks for each of the seeds 7001 and 7002 (one mismatch draw per block), at code 0, 4.5 mV a comparison |
| drift | the whole set again at the other extreme, with the same seeds and hence the same draws |
| noise | .noise of benches/model_noise.sp |

A mismatch run uses the corner's header with each MOS, resistor and capacitor section swapped for its
_mismatch version and the seed set. The other extreme is 85 C and 1.32 V for a corner at or below 32.5 C, and
-20 C and 1.08 V above it. The offset at the other extreme is fitted on the offset where the code was found,
sample by sample, as a gain and an unexplained spread (drift_gain, drift_sigma_v). On a 4.5 mV grid of the
output the unexplained spread is mostly that grid's quantisation, so it overstates the drift a little.

### Trim projection

model.trim.errors draws 1000 blocks (seed 20251 for the offsets and ratio errors, 20252 for the decisions'
noise). Each draws a comparator offset from the sample spread around the unmatched Vos, its offset at the
other extreme through the drift fit, and a ratio error from the divider spread. For each block three cases
are computed:

- held: the code found and held at the corner's temperature and supply;
- found here, held there: the same code at the other extreme;
- found there, held here: the code found at the other extreme, held at the corner.

Each error is the block's output threshold less the equations' threshold of the unmatched block, and
errors() keeps the case of largest magnitude for every block. The loop's own offset and the distance of the
unmatched threshold from 2.50 V are not in these errors.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate
from .noise at two biased states in benches/model_noise.sp:

- the divider with VOUT held at 2.50 V and TAP loaded by the closed tap switch, integrated from 1 Hz to 1 GHz,
  which is all of its band;
- the comparator with its clock high and OP and ON held just under VDD by noiseless 10 kohm resistors, so the
  input pair conducts through M4 and M5 as it does before the latch regenerates. Its input-referred noise is
  integrated from 1 MHz to 250 MHz, since the inputs integrate for about 2 ns (1 / (2 x 2 ns)) and slower
  noise acts as offset for the length of one search.

The comparator's estimate is the noise of each decision in the search. The output-referred estimate,
noise_rms_v, adds both in power and divides by r. The divider's estimate (30 uV at typ) is close to kT/C of
the tap's 5.9 pF (26 uV), so the kit's rhigh resistors do make noise in .noise.

### Results

Each corner was run once with `signoff sim` on a command bench that calls model.sense_run.measure and
model.trim.worst, on the schematic sense cells. Voltages at VOUT unless marked input-referred.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Other extreme | 85 C, 1.32 V | 85 C, 1.32 V | -20 C, 1.08 V |
| Unmatched threshold, measured (model) | 2.5062 V (2.5055 V) | 2.5082 V (2.5081 V) | 2.5117 V (2.5096 V) |
| Code found, here / there | 0 / 0 | +1 / 0 | +1 / +1 |
| Trim step up / down, input-referred | 1.080 / 1.022 mV | 0.790 / 0.790 mV | 1.313 / 1.254 mV |
| Trim step up / down | 3.38 / 3.20 mV | 2.47 / 2.47 mV | 4.10 / 3.92 mV |
| Threshold against supply, code held | under 0.01 V/V | 0.005 V/V | under 0.01 V/V |
| Comparator offset sigma, 12 samples | 15.6 mV | 16.7 mV | 16.6 mV |
| Divider ratio sigma, 12 samples | 0.084 % | 0.084 % | 0.084 % |
| Drift gain / unexplained spread, input-referred | 1.01 / 0.43 mV | 0.93 / 0.67 mV | 0.97 / 0.66 mV |
| Comparator noise, input-referred (estimate) | 226 uV | 211 uV | 263 uV |
| TAP noise (estimate) | 30 uV | 29 uV | 31 uV |
| Output noise (estimate) | 0.71 mV | 0.67 mV | 0.83 mV |
| Worst error, held / found here, held there / found there, held here | +9.1 / +11.6 / +14.3 mV | +8.5 / +27.4 / -22.4 mV | +11.3 / -15.9 / +17.2 mV |
| Worst error after trim, 1000 samples | 14.3 mV | 27.4 mV | 17.2 mV |
| CPU time of the ngspice runs | 437 s | 447 s | 442 s |

The supply figure is read on a 0.5 mV grid over 100 mV of supply, so "under 0.01 V/V" means that the three
thresholds fell on one grid step. At slow_cold the code found cold is held at 85 C, where each code is worth
1.14 mV instead of 0.79 mV, which is why that case leads there.

The same 1000 samples, split by source (worst of the three cases, same seeds):

| Worst error after trim | typ | slow_cold | fast_hot |
|---|---|---|---|
| Trim, votes and drift, no noise and no divider error | 11.1 mV | 28.4 mV | 16.6 mV |
| With the divider error | 14.1 mV | 27.4 mV | 17.2 mV |
| With the divider error and the noise estimate | 14.3 mV | 27.4 mV | 17.2 mV |

The divider alone spreads the output by 2.05 mV (one sigma) at every corner. Because each row is the worst of
1000 draws, a row can fall when a part is added, as at slow_cold. The noise estimate moves the worst error by
0.2 mV at most, so the decisions' errors matter little beside quantisation and drift.

The runs took 4.0 to 4.1 minutes of wall time each with two ngspice processes at a time, on a machine that
was running other simulations. Gear costs more than trap here: the same three corners took 330 to 366 s
of CPU with trap, with the same figures.

### Limits of the model

- Twelve mismatch samples set both spreads, so each sigma is known to about 20 %.
- The trim step is the unmatched block's for every sample; the mismatch of the MOS capacitors is left out.
- The calibration's own shift is taken from the unmatched block and is known to within one step.
- The sample offsets average 2.1 to 2.7 mV above the unmatched offset at every corner (1.3 to 1.8 sigma of
  the mean of twelve, with the same two seeds at every corner). The projection draws around the unmatched
  offset, and the trim removes a common shift.
- Noise enters only the search's decisions. It does not move the mean output.
