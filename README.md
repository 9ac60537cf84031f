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

The figures below come from `.ci/run` on a clean clone of commit 34818cd on
2026-12-24 (`signoff run signoff/puf.toml`, SIGNOFF OPEN, 21 of 29 items passed,
every other item on the pending list). readout, rowread, standby, reenroll and
the drawn-array rows simulate the extracted array with the schematic periphery;
resolve, uniqueness and bias run on the schematic array with the extracted line
capacitances as wire loads. Samples are fixed mismatch seeds.

| Row | Limit | Worst | Corners and samples | Array | Status |
|---|---|---|---|---|---|
| Environmental flips, stretch | at most 3% | 0.78% | 5 corners x 8 | schematic | met |
| Uniqueness | 42% to 58% | 49.2% | tt, 8 seeds | schematic | met |
| Uniformity | 35% to 65% | 57.8% | 5 corners x 8 | schematic | met |
| Noise flips, estimate | at most 3% | 0.76% | 5 corners x 8 | schematic | met |
| Energy, one enrollment and 16 reads | at most 150 pJ | 133.9 pJ | tt x 2 | extracted | met, under the 135 pJ design target |
| Standby current, header and bias off | at most 10 nA | 6.84 nA | ff | extracted | met |
| Row read, clock edge to valid word | at most 8 ns | 2.86 ns | ss | extracted | met |
| Bitline split at the sense enable | at least 150 mV | 216 mV | every corner | extracted | met |
| Whole macro, bits read wrong | 0 | 0 | 5 corners x 2 | extracted | met |
| Environmental flips, drawn array | at most 5% | 0.78% | ss x 8 | extracted | met |
| Uniformity and uniqueness, drawn array | as above | 55.9%, 50.3% | tt x 8 | extracted | met |
| Enrollment after a reset in the ramp, bits that differ | 0 | 0 | ss, ff x 2 | extracted | met |
| Precharge pair loop gain | at most 0.9 | 1.60 to 2.75 | 5 corners x 8 | schematic | missed, listed |

The drawn array (doc/puf_array.png, doc/puf_cell.png) passes DRC, LVS and its
leakage row in `signoff run signoff/array.toml` in the same CI run (SIGNOFF
PASS, 0.336 nA at ff). The cell is 7.68 x 6.35 um and the array with its dummy
ring 138.2 x 114.3 um.

The whole of `.ci/run` took 2209 s on eight cores, under the 40-minute target:
puf.toml ran six runs at a time for 2153 s of wall time and 12,447 s of CPU.
One readout run takes 414 s of CPU at tt and about 480 s at ss and ff, over its
4-minute budget, which stays on the pending list, and a resolve run 96 s at ss
(single runs on the work tree of 2026-12-24). The readout's energy at tt
sample 2 stands within 0.12 pJ of the same deck at trtol 1. The note CPU time of one run of
each bench in doc/failures.md records those runs, where the time goes and what
was tried.

Recorded runs outside CI:

- `make crossings` (doc/crossings.md): bias, standby, rowread and resolve at
  slow and cold at both supplies, fast and hot at 1.6 V, and the passives
  against the transistors. Every row is met there except the loop gain.
- `make extracted-corners` (doc/extracted_corners.md): resolve and uniqueness
  on the drawn array at every corner, all met.
- `make noise-check` (doc/noise_check.md), below.

The noise-flip estimate follows each cell's own decision. A three-step
bisection from 0.3 nA brackets the constant differential current at Q and QB
that reverses each cell, the difference of the two transients that bracket it
gives the cell's linear response next to its separatrix, and the noise is carried
along that response to the decision and referred to the same current. The
density is the mean input-referred one of eight sampled cells from .noise at the
balanced precharge point, where a noiseless probe across Q and QB holds each
pair. The probe's value does not enter while it is at least ten times stiffer
than the pair, and the post script refuses one that is not. The estimate assumes
that the noise keeps its balanced-point density through precharge, that every
cell has the sampled mean density, that the response is linear up to 40 mV of
separation, and that the balancing current is uniform in its bracket. Cells that
no step reversed give a bound, and 1/f noise below 1 Hz is left out. It is an
estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in transient. A count under seeded transient noise
(the two steps of `make noise-check`, work tree of 2026-12-23, ff, two samples
of 40 seeds) agrees with it, with 81 flips against 79.0 expected and 33 against
32.2, as the note Noise-flip check records.

## Getting started

On a fresh machine, from the project's root:

```
make enroll
make check
```

`make enroll` enrolls one die on the model, from the committed parameter file
model/params_tt_seed1.txt (tt, mismatch seed 1, made by the model bench), and
prints its sixteen words in hexadecimal, the bits that noise flipped against the
file's responses, and the energy. It takes a few seconds. `make enroll SEED=N`
draws another noise seed, and `make enroll SPICE=1 CORNER=ss SEED=3` enrolls
mismatch seed 3 on transistors with the readout bench instead (several CPU
minutes a sample; signoff runs at least two samples, so SEED samples run and the
last is printed).

`make check` installs pytest, builds the sequencer, the model bench and the drawn
array, runs the logic bench, the lint and the Python tests, runs `signoff run` on
every configuration in signoff/ with a CPU table for each, and prints
signoff/pending. `.ci/run` runs `make setup` and `make check`.

The project needs these tools on the PATH: ngspice 45 (with XSPICE and the
ivlng co-simulation library), Icarus Verilog 13, Verilator, Magic, Python 3 with
NumPy, and `signoff`, the project's sign-off tool, with the SKY130 kit in
`$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed is on the
pending list, signoff/pending, which is the one list of what is not met or not
built.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the sequencer, its package and the real-number model of the macro |
| tb/ | the sequencer's Icarus bench, its co-simulation wrapper and the model's bench |
| model/ | the committed default parameter file of the model |
| benches/ | ngspice decks, their post scripts and command benches |
| benches/include/ | deck fragments shared by the benches |
| puf/ | the FHD, uniformity, uniqueness and noise-flip code |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| scripts/ | generators of committed deck fragments, the layout pictures and the recorded runs |
| doc/ | the design review table, the design failures and the recorded runs |

## Notes

- The precharge pair's loop gain is above one in this kit, so each cell latches
  during precharge from the symmetric start that the eq phase gives it.
- `make layout` draws the array into build/layout; `make pictures` redraws the
  PNGs; `make crossings`, `make extracted-corners` and `make noise-check` are
  recorded runs outside CI.
