# Loop gain, attempt 3: high-threshold precharge devices

Tried: high-threshold P3 and P4 at 0.42/0.15 um, with N1 and N2 as built.

Figure: a half gain of 1.33 at tt and 1.28 at ss in a trial operating point of
one cell, and V(G) of only 0.07 V at ss, against the 0.15 V that the footer
needs (the footer_headroom row).

Runs: trial operating points on 2026-12-23.

Why it was dropped: the gain stays above one and the footer loses its headroom.

After these three attempts the design lets the pair regenerate. The eq phase
empties Q and QB before every precharge, so each cell decides from a symmetric
start, like a sense amplifier, and the reenroll_errors and reset_errors rows
show that an enrollment keeps nothing of the last (0 bits at ss and ff).
