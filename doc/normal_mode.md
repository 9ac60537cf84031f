<!-- Written by scripts/normal_mode_doc.py from the runs of scripts/run_normal_mode_check.sh. -->
# Normal mode with and without the screening devices

The screening mode adds the tilt block, the tilt rail on the word-line drivers and the separate
precharge, clear and keeper gates of the bitline precharge. Every deck puts the array ahead of
the periphery, so the cells draw the same mismatch with or without these devices, and in normal
mode the devices must leave every response as it was. The resolve bench was run at tt on this
tree and on a copy with the decoder, bitline precharge and wire loads of the design before the
screening mode and no tilt block, at the same seeds.

Figures of make normal-mode on commit 69fae99 (its script then stopped on signoff's exit status for the loop gain row and was mended; the comparison step was run by hand on the same runs), against the periphery of commit 96e34a6:

| Sample | Cells that differ | Ones, with the screening devices |
|---|---|---|
| 1 | 0 | 44.5% |
| 2 | 0 | 48.8% |
| 3 | 0 | 47.7% |
| 4 | 0 | 52.0% |
| 5 | 0 | 44.5% |
| 6 | 0 | 41.4% |
| 7 | 0 | 51.2% |
| 8 | 0 | 50.8% |

0 of 2048 responses differ. Normal mode is unchanged.
