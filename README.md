# PUF macro

A 256-bit physical unclonable function macro on SKY130. The array is 16 x 16
nine-transistor pre-charge PUF cells, after "Reliable Memory PUF Design for
Low-Power Applications" (Section IV-A). Each cell settles to a split that the
mismatch of its own precharge devices sets, and its latch resolves that split as
the cell supply ramps. No response is stored in the macro. The periphery is
power-gated, and an enrollment sequencer in SystemVerilog drives the whole
sequence from a 50 MHz clock.

```
 clk rst_n enroll row_addr[3:0]                        ibias (1 uA)
   |    |     |      |                                    |
 +-v----v-----v------v--+  wake, step[7:0]   +------------v-----------+
 |  puf_seq (RTL)       |------------------->| puf_header  VDDC, VDDP |
 |  enrollment          |  bias_en, foot_on  | puf_bias    FTG        |
 |  sequencer           |------------------->| puf_pchdrv  PCH        |
 |                      |  pch, eq           +-----+-----+-----+------+
 |                      |  rd_en, addr_q[3:0]      |VDDC |FTG  |PCH
 +--+-------+-----------+-------------+            v     v     v
    |done   |standby                  |     +---------------------------+
    v       v                         +---->| puf_decoder  WL[15:0] --->|
                            clk ------+---->| puf_senseclk SAE          |
                                            | puf_blpre    BL, BLB      |
                                            | puf_array 16 x 16 + dummy |
                                            | puf_sense x16  ---------> | row_word[15:0]
                                            +---------------------------+
```

## Results

RESULTS_TABLE

## Getting started

On a fresh machine, from the project's root:

```
make setup
make check
```

`make setup` installs what the tests need beyond the machine's image (pytest).
`make check` builds the sequencer, runs the logic bench, the lint and the Python
tests, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. `.ci/run` runs the same two commands.

The project needs these tools on the PATH: ngspice 45 (with XSPICE and the
ivlng co-simulation library), Icarus Verilog 13, Verilator, Python 3 with NumPy,
and `signoff`, the project's sign-off tool, with the SKY130 kit in `$PDK_ROOT`.
Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending, which is the one list of what is not met or not built.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the sequencer and its package |
| tb/ | the sequencer's Icarus bench and its co-simulation wrapper |
| benches/ | ngspice decks, their post scripts and command benches |
| benches/include/ | deck fragments shared by the benches |
| puf/ | the FHD, uniformity, uniqueness and noise-flip code |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| scripts/ | generators of committed deck fragments |
| doc/ | the design review table and the design failures |

## Notes

- The precharge pair's loop gain is above one in this kit, so each cell latches
  during precharge rather than settling at a balanced split. The noise estimate
  therefore takes the split and the noise at the balanced operating point, with
  a noiseless 1 MOhm probe across Q and QB that holds the loop gain below one
  for that operating point only. The decision of at least 92% of the cells has
  the sign of that split at every corner run so far (decision_agreement_pct).
  doc/failures.md has the record.
- The noise figure is an estimate from .noise, since ngspice has no periodic
  noise analysis and its devices are silent in transient.
- Every figure above comes from the schematic. The array is not drawn yet.
