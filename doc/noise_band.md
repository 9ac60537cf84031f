# Noise flips down to one cycle a year

The noise_flips estimate integrates each cell's noise from 1 Hz, the first
point of the resolve bench's .noise runs. An enrollment and a later read-out
can lie a year apart, so flicker noise between one cycle a year
(1 / (365.25 x 86400 s), 3.17e-8 Hz) and 1 Hz also moves a cell between the
two. This note widens the band to that edge and gives the figure beside the
1 Hz one. The 1 Hz figure of the noise_flips row is unchanged.

## Method

The estimate carries the noise along each cell's response over a window of at
most about 1 us. Noise far slower than that is a constant offset over the
window, because the window's transfer |W(f)| equals W(0) to within
(2 pi f T)^2, below 1e-10 at 1 Hz. The power below 1 Hz therefore adds to each
cell's sigma squared as it stands, and the cell's response does not enter it.
The code refuses a band start when the window is long enough for 2 pi f T at
the first point to exceed 0.01.

Below 1 Hz each sampled cell's input-referred power is continued as the power
law of its own lowest decade (1, 3.16 and 10 Hz, a least-squares line of log
power against log frequency), through its 1 Hz point. For a slope a
(power proportional to f^a) and a band ratio r = 3.17e-8, the added power is
S(1 Hz) x 1 Hz x (1 - r^(a+1)) / (a+1), which for a pure 1/f spectrum
(a = -1) is S(1 Hz) x 1 Hz x ln(1/r) = 17.3 x S(1 Hz) x 1 Hz. The added power
is averaged over the eight sampled cells, as the 1 Hz estimate averages their
density, and every cell's flip probability is then taken again from its
bracket and the widened sigma.

The fitted slopes lie between -0.846 and -0.884 over all 320 sampled spectra
(40 runs, eight cells each), so no spectrum is a pure 1/f one and the added
power is 6.0 to 7.5 times S(1 Hz) x 1 Hz rather than 17.3 times. It amounts
to 51 to 107 pA rms per run, against a median sigma of 163 to 324 pA.

As a check, the extended spectrum was also carried through the estimate's own
frequency integral at tt, sample 4. Every cell's sigma came within 0.034% of
the constant-offset figure.

## Assumptions

- The power law of the lowest measured decade holds down to 3.17e-8 Hz. The
  .noise runs give nothing below 1 Hz, and no lower corner of the flicker
  noise is assumed.
- The slow noise enters as one random offset between enrollment and read-out,
  drawn from the band's power, as the noise below the window does in the 1 Hz
  estimate.
- Everything else is as in the 1 Hz estimate (the note Noise-flip check): the
  balanced-point density through precharge, the sampled cells' mean density
  for every cell, a linear response to 40 mV, and a balancing current uniform
  in its bracket.
- Supply and temperature drift over the year are environmental flips and are
  not part of this figure.
- Only the resolve runs on the schematic array are covered. The model bench's
  cells and the drawn-array runs were not widened.

## Results

Worst run of each corner, eight mismatch samples a corner:

| Corner | Worst from 1 Hz | Worst from 3.17e-8 Hz | Slopes of the lowest decade |
|---|---|---|---|
| tt | 0.763% (sample 4) | 0.789% (sample 4) | -0.882 to -0.849 |
| ss | 0.705% (sample 6) | 0.739% (sample 6) | -0.884 to -0.846 |
| ff | 0.750% (sample 1) | 0.786% (sample 1) | -0.880 to -0.852 |
| sf | 0.679% (sample 7) | 0.710% (sample 7) | -0.884 to -0.846 |
| fs | 0.734% (sample 1) | 0.774% (sample 1) | -0.879 to -0.851 |

Widening the band raises each run's figure by 3% to 11% of itself. The worst
run is 0.789% against the 3% limit of the noise_flips row, in the same run as
the 1 Hz worst (tt, sample 4, 0.763%).

## Run

The figures come from the sign-off folder of the CI run on a clean clone of
commit 719acbc (2026-12-24), read on the work tree of 2026-12-24:

```
make noise-band RUN=/tmp/ciclone/main/build/signoff/puf
```

The same command on the folder of the CI run on a clean clone of e5a56b1
(2026-12-24) gave the same table to every digit shown above.

This runs `python3 scripts/noise_band.py --run FOLDER`, which takes every
resolve run that the folder's noise_flips row lists and prints a line a run and
the worst of each corner. It took about 2 minutes on one core. For each run it
first recomputes the 1 Hz figure and fails unless it equals the one in the
run's own cell_figures.txt, and all 40 did.
