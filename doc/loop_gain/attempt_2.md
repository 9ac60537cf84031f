# Loop gain, attempt 2: long pull-downs and low-threshold precharge devices

Tried: N1 and N2 lengthened to 0.42/2 um, with low-threshold P3 and P4 at
0.42/0.35 um.

Figure: a half gain of 1.15 at tt and 1.18 at ss in a trial operating point of one
cell, still above the 0.95 that a loop gain of 0.9 needs. At ff the
low-threshold P3 runs in its linear region (Q within 50 mV of PCH), where the
half gain falls to 0.63, but the same devices gave environmental flips of 51% to
71% at ff, because the precharge diode carries 50 nA at a few tens of mV of Vsg
there and the split at ff has nothing to do with the one at 25 C.

Runs: trial operating points on 2026-12-23, and the resolve bench at ff with two
samples on a trial cell.

Why it was dropped: the environmental flips row (at most 5%) fails by a factor
of ten.
