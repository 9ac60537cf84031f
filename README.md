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

All figures come from one `signoff run signoff/puf.toml` on 2026-12-23, at
commit 46ab226, on the schematic (no layout is drawn yet). That run ended
`SIGNOFF OPEN`: every row that failed is on the pending list. Samples are fixed
mismatch seeds; the worst is over every corner and seed the row names.

| Row | Limit | Worst | Corners and samples | Status |
|---|---|---|---|---|
| Environmental flips (FHD against 1.8 V, 25 C) | at most 5% | 0.78% | 5 corners x 8 | met |
| Environmental flips, stretch | at most 3% | 0.78% | 5 corners x 8 | met |
| Uniqueness, mean FHD over 28 pairs of seeds | 42% to 58% | 49.2% | tt, 8 seeds | met |
| Uniformity, fraction of ones | 35% to 65% | 47.7% to 57.8% | 5 corners x 8 | met |
| Noise flip probability, estimate from .noise | at most 3% | 2.05% | 5 corners x 8 | met |
| Row read, clock edge to valid word | at most 8 ns | 2.02 ns | ss | met, schematic array |
| Energy, one enrollment and 16 reads | at most 150 pJ | 145.7 pJ | tt x 2 | met |
| Standby current, header and bias off | at most 10 nA | 5.95 nA | ff | met, schematic array |
| Whole macro, bits read wrong, typical | 0 | 0 | tt x 2 | met |
| Whole macro, bits read wrong | 0 | 0 | 5 corners x 2 | met |
| Model energy against transistors | at most 20% | | | not built |
| Sequencer bench, reset test and flow | | | | not built |

Rows of the project's own, from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| Least V(G) at the end of precharge | at least 0.15 V | 0.187 V (ss) | met |
| VDDC at the end of precharge | within 50 mV | 90 uV | met |
| FTG error at the precharge edge | within 1% | 0.043% | met |
| Precharge pair loop gain at its balanced point | at most 0.9 | 1.44 to 2.55 | missed, listed |
| Bits that differ after enrollment from the complement | 0 | 0 (ss, ff x 2) | met |
| Co-simulated sequencer, edges out of place | 0 | 0 | met |
| Bias block, VDD current in the on state | at most 1000 nA | 60 nA (ss) | met |
| Bias block, open IBIAS pin current in the off state | within 1 nA | 0.003 nA | met |
| Bitline split at the sense enable | at least 150 mV | 895 mV (ss) | met at ss; the row covers every corner from the next run on |

The energy of that run at tt splits into wake 21 pJ, precharge 58 to 62 pJ,
ramp and latch 9 pJ, and the 16 reads 53 pJ. It is 107 to 114 pJ at ss and sf,
and 188 to 199 pJ at ff and fs, where the specification sets no limit.

No block has a feedback amplifier or a self-biased loop (the bias current comes
from outside), so no stability or start-up row applies.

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
  for that operating point only. The decision of 90% to 96% of the cells has the
  sign of that split (decision_agreement_pct, in the run above), and
  doc/failures.md has the record.
- The noise figure is an estimate from .noise, since ngspice has no periodic
  noise analysis and its devices are silent in transient.
- Every figure above comes from the schematic. The array is not drawn yet.
