<!-- Written by scripts/screening_doc.py from the record in build/screening/record; rerun the script rather than edit. -->
# Screening by tilted enrollments

This note was written by scripts/screening_doc.py from the screening record in build/screening/record, run make screening on commit 536c91c, 8 mismatch samples a corner.

A generation runs two tilt enrollments at 1.8 V and 25 C, one toward 1 and one toward 0. During each precharge a current I_TILT_eff pushes every cell toward the tilt. I_TILT_eff is in the bracket units of the resolve bench, a floating current from QB to Q. A cell whose two tilted responses differ is masked, and the agreed tilted value of a kept cell is its reference bit R. At reproduction one normal enrollment is compared with R over the kept cells, and a binary BCH code of length 255 corrects up to t errors at a cost of 8t syndrome bits.

Each die's I_TILT_eff is measured in its own tilt enrollments, at 1.8 V and 25 C of the corner's process: half the mean current that the tilted access devices of the sixteen diagonal cells sink at the middle of precharge. Every die's mask is set against its own figure. Every die also has a normal enrollment at its corner, one at 1.8 V and 25 C, and the per-cell figures of the corner (balancing-current bracket and noise flip probability a readout). Response 1 means Q above QB.

We take the error rate of a kept cell as the environmental flips against R among the kept cells plus the sum of their noise flip probabilities, divided by the kept cells, pooled over the corner's dies. A cell that no bisection step reversed carries a bound on its flip probability, so the noise part of the rate is an upper bound. t is the least value for which more than t errors in the 255 bits of the code occur with a probability of at most 1e-9 at the worst corner's rate (binomial tail). Masked bits never err, so counting them at that rate makes t conservative.

## Results

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner, 8 dies a corner:

| Corner | I_TILT_eff (nA) | Dies | Kept, least | Kept, mean | Masked, least | Masked, most | Environmental flips among kept cells, against R | Environmental flips among all cells | Expected noise flips a readout among kept cells, worst die | Kept-cell error rate |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.22 to 1.76 | 8 | 237 | 240.6 | 13 | 19 | 0 of 1925 | 0 of 2048 | 0.000 (tt seed 5) | 0.000% |
| ss | 1.17 to 1.72 | 8 | 239 | 242.2 | 12 | 17 | 0 of 1938 | 5 of 2048 | 0.000 (ss seed 5) | 0.000% |
| ff | 1.33 to 1.87 | 8 | 235 | 237.1 | 16 | 21 | 0 of 1897 | 4 of 2048 | 0.000 (ff seed 4) | 0.000% |
| sf | 1.18 to 1.70 | 8 | 239 | 240.8 | 14 | 17 | 0 of 1926 | 5 of 2048 | 0.000 (sf seed 5) | 0.000% |
| fs | 1.27 to 1.81 | 8 | 237 | 240.1 | 14 | 19 | 0 of 1921 | 5 of 2048 | 0.001 (fs seed 7) | 0.000% |

The worst corner is fs, with a kept-cell error rate of 0.000%. This is within the 0.3% of the key budget. The 203.3 bits left after the syndrome cover a 128-bit key.

## Key budget

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Figure | Value |
|---|---|
| Worst corner | fs |
| Kept-cell error rate there | 0.000% |
| t for 1e-9, BCH code of length 255 | 2 |
| Probability of more than t errors | 1.52e-12 |
| Syndrome bits, 8t | 16 |
| Ones among the kept reference bits of every die | 4576 of 9607 (47.63%) |
| Min-entropy of a kept cell | 0.9332 bit |
| Kept cells, least of any die | 235 (ff seed 1) |
| Min-entropy left after 8t | 203.3 bits |

The min-entropy of a kept cell is -log2 of the larger of the fractions of ones and zeros among the kept reference bits of every die, and the entropy left is the least kept cells of any die times it, less 8t.

A record of 8 dies a corner bounds no tail by itself, so the key extractor takes t at the one-sided 95% upper limit of the rate instead: the Clopper-Pearson limit of the environmental errors over the kept cells of a corner, plus its expected noise flips.

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Figure | Value |
|---|---|
| Corner with the highest upper limit | ff |
| Environmental errors among its kept cells | 0 of 1897 |
| Upper limit of the kept-cell error rate | 0.158% |
| t for 1e-9 at that limit, BCH code of length 255 | 8 |
| Probability of more than t errors at that limit | 4.67e-10 |
| Min-entropy left after 8t at that limit | 155.3 bits |

## Dies

Each mask is set beside the bisection of the corner's resolve run at I_TILT_eff. A cell whose bracket lies wholly below I_TILT_eff follows both tilts and must be masked, and one whose bracket lies wholly above keeps its own response under both and must be kept. A cell whose bracket straddles I_TILT_eff can go either way.

### tt, I_TILT_eff 1.22 to 1.76 nA

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | Expected noise flips among kept cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt seed 1 | 1.25 | 237 | 19 | 16 | 7 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 2 | 1.49 | 242 | 14 | 10 | 8 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 3 | 1.22 | 240 | 16 | 12 | 13 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 4 | 1.22 | 243 | 13 | 12 | 17 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 5 | 1.29 | 239 | 17 | 10 | 12 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 6 | 1.29 | 242 | 14 | 9 | 6 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 7 | 1.76 | 240 | 16 | 5 | 13 | 1 | 0 | 0 | 0 | 0 | 0.000 |
| tt seed 8 | 1.41 | 242 | 14 | 11 | 13 | 0 | 0 | 0 | 0 | 0 | 0.000 |

### ss, I_TILT_eff 1.17 to 1.72 nA

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | Expected noise flips among kept cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss seed 1 | 1.21 | 239 | 17 | 16 | 9 | 0 | 0 | 0 | 0 | 3 | 0.000 |
| ss seed 2 | 1.45 | 243 | 13 | 11 | 9 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| ss seed 3 | 1.18 | 241 | 15 | 13 | 1 | 1 | 0 | 0 | 0 | 0 | 0.000 |
| ss seed 4 | 1.17 | 242 | 14 | 9 | 3 | 3 | 0 | 0 | 0 | 0 | 0.000 |
| ss seed 5 | 1.25 | 242 | 14 | 10 | 18 | 0 | 0 | 0 | 0 | 1 | 0.000 |
| ss seed 6 | 1.26 | 244 | 12 | 8 | 10 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| ss seed 7 | 1.72 | 244 | 12 | 6 | 10 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| ss seed 8 | 1.36 | 243 | 13 | 13 | 12 | 0 | 1 | 0 | 0 | 1 | 0.000 |

### ff, I_TILT_eff 1.33 to 1.87 nA

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | Expected noise flips among kept cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff seed 1 | 1.36 | 235 | 21 | 12 | 10 | 2 | 0 | 0 | 0 | 0 | 0.000 |
| ff seed 2 | 1.60 | 240 | 16 | 7 | 8 | 1 | 0 | 0 | 0 | 1 | 0.000 |
| ff seed 3 | 1.34 | 238 | 18 | 12 | 9 | 1 | 0 | 0 | 0 | 0 | 0.000 |
| ff seed 4 | 1.33 | 238 | 18 | 11 | 16 | 1 | 0 | 0 | 0 | 0 | 0.000 |
| ff seed 5 | 1.40 | 236 | 20 | 14 | 8 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| ff seed 6 | 1.39 | 240 | 16 | 9 | 6 | 1 | 0 | 0 | 0 | 0 | 0.000 |
| ff seed 7 | 1.87 | 235 | 21 | 8 | 10 | 3 | 0 | 0 | 0 | 1 | 0.000 |
| ff seed 8 | 1.52 | 235 | 21 | 12 | 12 | 1 | 0 | 0 | 0 | 2 | 0.000 |

### sf, I_TILT_eff 1.18 to 1.70 nA

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | Expected noise flips among kept cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf seed 1 | 1.21 | 239 | 17 | 15 | 10 | 0 | 0 | 0 | 0 | 3 | 0.000 |
| sf seed 2 | 1.44 | 241 | 15 | 11 | 9 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| sf seed 3 | 1.18 | 240 | 16 | 13 | 1 | 2 | 0 | 0 | 0 | 0 | 0.000 |
| sf seed 4 | 1.18 | 240 | 16 | 7 | 4 | 5 | 0 | 0 | 0 | 0 | 0.000 |
| sf seed 5 | 1.25 | 240 | 16 | 9 | 18 | 0 | 0 | 0 | 0 | 1 | 0.000 |
| sf seed 6 | 1.25 | 242 | 14 | 7 | 9 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| sf seed 7 | 1.70 | 242 | 14 | 6 | 9 | 1 | 0 | 0 | 0 | 1 | 0.000 |
| sf seed 8 | 1.37 | 242 | 14 | 13 | 12 | 0 | 0 | 0 | 0 | 0 | 0.000 |

### fs, I_TILT_eff 1.27 to 1.81 nA

Figures of run make screening on commit 536c91c, 8 mismatch samples a corner:

| Die | I_TILT_eff (nA) | Kept | Masked | Bracket below I_TILT_eff | Bracket straddling I_TILT_eff | Masked, bracket above | Kept, bracket below | Flips among kept cells, against R | Flips among kept cells, against the 1.8 V, 25 C enrollment | Flips among all cells | Expected noise flips among kept cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs seed 1 | 1.30 | 237 | 19 | 15 | 9 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| fs seed 2 | 1.55 | 242 | 14 | 9 | 7 | 1 | 0 | 0 | 0 | 1 | 0.000 |
| fs seed 3 | 1.28 | 240 | 16 | 13 | 10 | 0 | 0 | 0 | 0 | 1 | 0.000 |
| fs seed 4 | 1.27 | 242 | 14 | 11 | 18 | 0 | 0 | 0 | 0 | 2 | 0.000 |
| fs seed 5 | 1.34 | 238 | 18 | 14 | 10 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| fs seed 6 | 1.35 | 242 | 14 | 10 | 5 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| fs seed 7 | 1.81 | 241 | 15 | 7 | 11 | 0 | 1 | 0 | 0 | 0 | 0.001 |
| fs seed 8 | 1.46 | 239 | 17 | 12 | 13 | 0 | 0 | 0 | 0 | 1 | 0.000 |

The cells whose mask disagrees with the bisection at I_TILT_eff are:

- tt seed 7: masked with the bracket above I_TILT_eff, (15, 12)
- ss seed 3: masked with the bracket above I_TILT_eff, (10, 15)
- ss seed 4: masked with the bracket above I_TILT_eff, (3, 9), (4, 14), (9, 12)
- ss seed 8: kept with the bracket below I_TILT_eff, (5, 2)
- ff seed 1: masked with the bracket above I_TILT_eff, (0, 1), (12, 8)
- ff seed 2: masked with the bracket above I_TILT_eff, (8, 10)
- ff seed 3: masked with the bracket above I_TILT_eff, (5, 9)
- ff seed 4: masked with the bracket above I_TILT_eff, (2, 11)
- ff seed 6: masked with the bracket above I_TILT_eff, (7, 5)
- ff seed 7: masked with the bracket above I_TILT_eff, (1, 15), (14, 1), (15, 12)
- ff seed 8: masked with the bracket above I_TILT_eff, (0, 10)
- sf seed 3: masked with the bracket above I_TILT_eff, (9, 9), (10, 15)
- sf seed 4: masked with the bracket above I_TILT_eff, (3, 9), (4, 14), (6, 10), (9, 12), (14, 10)
- sf seed 7: masked with the bracket above I_TILT_eff, (10, 0)
- fs seed 2: masked with the bracket above I_TILT_eff, (8, 10)
- fs seed 7: kept with the bracket below I_TILT_eff, (1, 2)
