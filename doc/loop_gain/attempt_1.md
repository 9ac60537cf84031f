# Loop gain, attempt 1: the devices as built

Tried: N1 and N2 at 0.42/0.6 um, P3 and P4 at 0.42/0.15 um, standard threshold,
the cell as it stands in cells/puf_cell.spice.

Figure: a half gain gm(N1) / (gm(P3) + gds(P3) + gds(N1)) of 1.52 at tt, 1.42 at
ss and 1.55 at ff in a trial operating point of one cell without mismatch. The
resolve bench prints a loop gain of 1.60 to 2.75 over every corner and seed,
against at most 0.9.

Runs: the trial operating point on 2026-12-23; the resolve bench in the CI run on
a clean clone of 719acbc (2026-12-24), 5 corners x 8 samples. The lowest loop
gain printed so far is 1.44 (signoff run of 2026-12-23, commit 46ab226).

Why it misses: the kit's PMOS subthreshold slope factor is about 2.3 (gm/Id of
14 to 17 per volt, even at 4 um length), against about 1.6 for the NMOS (gm/Id of
23 to 24), and the footer current cannot take either device out of weak
inversion within the energy limit.
