# Noise-flip check

The noise_flips row limits the chance that a cell reads against its enrollment
because of the devices' own noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate from .noise. This
note states how the estimate is made, shows that the analysis probe does not set
it, and sets it against a direct count of flips under seeded transient noise at
ff, 1.95 V and 85 C.

## Method

The resolve bench first finds, for every cell, the constant differential current
at Q and QB that reverses its decision. A current step against the cell's decision
starts at the PCH edge, at 0.3 nA, and is doubled while the cell keeps its
decision and halved once it reverses, for three steps. This leaves each cell's
balancing current in a bracket, or above 1.2 nA where no step reversed it.

The two transients that bracket a cell's balancing current differ only by their
injections, so their difference over that of the levels is the cell's linear
response to a constant current next to its separatrix, up to the point where they
part by 40 mV. We treat the pair's differential mode as first order,
C dv/dt = G(t) v + i, take the propagator from that response, and carry the noise
current along it to the decision. This gives each cell a noise current sigma
referred to the same injection as its balancing current.

The noise density is the mean input-referred current density of eight sampled
cells, from .noise at the balanced precharge point, with the cell's injection
source as the input. The port capacitance comes from the rise of |Y|^2 between the
two highest frequencies (31.6 MHz and 100 MHz). The flip probability of a cell is
Phi(-x / sigma) averaged over x uniform in its bracket. A cell with no upper end
takes Phi(-low / sigma), which bounds it, and noise_flip_pct is the mean over the
256 cells.

## Assumptions

- The noise sources keep their balanced-point densities through precharge, while
  the pair leaves balance. The cells that can flip are the ones that stay near
  balance longest.
- Every cell has the mean density of the eight sampled cells. Cells differ only by
  their responses and brackets.
- The response is linear up to 40 mV of separation, and the response between the
  two bracketing transients stands for the one at the balancing current.
- The balancing current is uniform within its bracket.
- Noise is integrated from 1 Hz. Noise slower than the readout window enters as a
  constant offset, and 1/f noise below 1 Hz is not in the figure.

## The analysis probe

The .noise operating point needs the pair held at its balanced point, since the
loop gain is above one (2.37 and 2.67 at ff). A noiseless resistor across Q and QB
does this. It sits across the injection port, so the input-referred current does
not see it. Its one effect is the operating point, where the split is the cell's
offset current over the sum of the probe's and the cell's conductances. The post
script now refuses a run whose probe is not at least ten times stiffer than any
sampled cell (the cells' own port conductance is -0.12 to -0.33 uS at ff).

We reran the signoff deck of each sample (run.sp of the resolve run below) with
`let probe_ohms` changed to 1e4 and 1e6, in `ngspice -b` with the same start-up
file and mismatch seed, and post-processed each with `benches/resolve_post.py`.
The decisions and brackets were the same in every run. The 1e6 figures are those of
the same functions with the hold check left out, since the check refuses that
probe.

| Sample | Probe (ohm) | noise_flip_pct | Median sigma (pA) | Largest sigma (pA) | Sigma against 1e5, per cell |
|---|---|---|---|---|---|
| ff 1 | 1e4 | 0.7726 | 322.2 | 452.4 | +0.04% to +0.20% |
| ff 1 | 1e5 | 0.7719 | 321.5 | 452.1 | |
| ff 1 | 1e6 | 0.7555 | 315.9 | 445.7 | -1.4% to -1.8% |
| ff 2 | 1e4 | 0.3141 | 281.6 | 390.0 | -0.06% to -0.08% |
| ff 2 | 1e5 | 0.3145 | 281.8 | 390.3 | |
| ff 2 | 1e6 | 0.3078 | 277.4 | 385.1 | -1.3% to -1.6% |

Between 1e4 and 1e5 ohm the figure moves by 0.1%, which is the circuit's own noise
at its balanced point. At 1e6 ohm the probe is only three to seven times stiffer
than the pair, the operating point moves with each cell's offset, and the input
noise power falls by up to 4.4%. The capacitance was first read against the lowest
frequency's conductance, which at 1e4 ohm put one cell at 11.8 fF instead of
10.2 fF. The two-frequency reading removed that.

The probe value is a `let` in the deck's control section, so a run cannot set it
without editing the deck. To pass it through `signoff sim --at probe_ohms=...`,
the deck would carry `.csparam probe_ohms_now = {probe_ohms}` and
`let probe_ohms = probe_ohms_now`. A `.param` default in the deck itself comes
after the parameters that signoff writes and would win over them, so the default
belongs in the corners' params. We have not tried this.

## Count with seeded transient noise

The count reruns each sample's corner transient (the signoff deck's circuit, with
its mismatch seed) with a current source across Q and QB of every cell. Each
source is a PWL of 2 ns steps from the PCH edge to the end, drawn from the same
mean input density with its own seed. Its record is 16 times the window long, and
the noise from 1 Hz up to the record's lowest frequency comes in as one random
offset. Forty noise seeds and one run without noise are taken per sample, and a
flip is a final decision that differs from the corner transient's. The count
checks how the noise is carried to the decision (response, window, capacitance
and brackets). It does not check the .noise densities themselves, the same for
both, nor how the noise follows the bias along the trajectory.

Commands, on the work tree of 2026-12-23 (schematic array, ff, two samples):

```
signoff sim signoff/puf.toml resolve --corner ff --samples 2 -j 2 --out build/noise/resolve
python3 benches/noise_check.py --resolve build/noise/resolve --out build/noise/check --seeds 40 --jobs 2
```

These are the two steps of `make noise-check` with another output folder. The
first took 1 min 56 s (3.8 CPU minutes), the second 61 min (118 CPU minutes,
82 transients two at a time).

We test the total count of each sample against the estimate. Under the estimate
the count over 40 x 256 cell readouts is a sum of independent trials with the
per-cell probabilities (a Poisson-binomial law), and we take its exact two-sided
p-value. They agree when it is 0.05 or more. The 95% interval of the count is the
exact Poisson one, which is slightly wider than the Poisson-binomial spread. Each
cell with an estimate of 1% or more, or any flip, has its exact 95% binomial
interval set against the flip probabilities at the two ends of its bracket.

| Sample | Estimate (%) | Bracket range (%) | Expected flips | Count | Count (%) | 95% interval (%) | p-value | Agrees | Differences without noise |
|---|---|---|---|---|---|---|---|---|---|
| ff 1 | 0.772 | 0.586 to 1.060 | 79.0 | 81 | 0.791 | 0.628 to 0.983 | 0.84 | yes | 0 |
| ff 2 | 0.314 | 0.238 to 0.436 | 32.2 | 33 | 0.322 | 0.222 to 0.453 | 0.94 | yes | 0 |

Flips in each readout of 256 cells, by noise seed (the estimate expects 1.98 a
readout for sample 1 and 0.80 for sample 2):

| Noise seeds | ff 1 | ff 2 |
|---|---|---|
| 1 to 10 | 3 4 3 1 1 2 3 2 0 5 | 0 0 1 0 2 0 0 1 1 1 |
| 11 to 20 | 3 2 2 2 2 2 3 1 3 1 | 1 0 2 2 1 0 1 1 1 0 |
| 21 to 30 | 3 2 4 1 3 1 0 3 1 0 | 1 2 2 2 0 0 1 1 1 1 |
| 31 to 40 | 1 2 1 2 1 2 1 3 1 4 | 0 0 1 0 0 1 1 2 1 1 |

Readouts by their number of flips, counted and expected from the per-cell
estimates:

| Flips | ff 1 counted | ff 1 expected | ff 2 counted | ff 2 expected |
|---|---|---|---|---|
| 0 | 3 | 3.9 | 14 | 16.2 |
| 1 | 12 | 11.0 | 19 | 16.6 |
| 2 | 11 | 12.8 | 7 | 6.1 |
| 3 | 10 | 8.2 | 0 | 1.0 |
| 4 | 3 | 3.2 | 0 | 0.1 |
| 5 | 1 | 0.8 | 0 | 0.0 |

All 23 listed cells (17 in sample 1, 6 in sample 2) count within their bracket's
range. The cells that carry most of the flips:

| Sample | Cell | Estimate (%) | Bracket range (%) | Flips of 40 | 95% interval (%) |
|---|---|---|---|---|---|
| ff 1 | (2, 8) | 45.9 | 41.9 to 50.0 | 21 | 36.1 to 68.5 |
| ff 1 | (13, 6) | 38.5 | 34.9 to 42.3 | 14 | 20.6 to 51.7 |
| ff 1 | (9, 3) | 26.4 | 23.5 to 29.4 | 14 | 20.6 to 51.7 |
| ff 1 | (5, 15) | 23.8 | 20.7 to 27.0 | 9 | 10.8 to 38.5 |
| ff 1 | (14, 10) | 14.4 | 10.0 to 19.6 | 10 | 12.7 to 41.2 |
| ff 2 | (4, 11) | 28.5 | 24.8 to 32.5 | 13 | 18.6 to 49.1 |
| ff 2 | (12, 13) | 23.9 | 20.9 to 27.1 | 10 | 12.7 to 41.2 |
| ff 2 | (5, 1) | 10.7 | 6.6 to 15.7 | 7 | 7.3 to 32.8 |

The full tables are in the check's generated report in its output folder.

## Result

The count agrees with the estimate in both samples at ff, with 81 flips against 79.0
expected (p = 0.84) and 33 against 32.2 (p = 0.94), with no difference in the runs
without noise. With 40 seeds the count's 95% interval is about 20% of the figure
either side for sample 1 and 35% for sample 2, so the check would catch an
estimate off by a factor of two, but not one off by 15%. The check ran at ff only,
on the schematic array, and on two mismatch samples.
