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
