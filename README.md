# PUF macro

A 256-bit physical unclonable function macro on SKY130. The array is 16 x 16
nine-transistor pre-charge PUF cells, after "Reliable Memory PUF Design for
Low-Power Applications" (Section IV-A). Each cell settles to a split that the
mismatch of its own precharge devices sets, and its latch resolves that split as
the cell supply ramps. No response is stored in the macro. The periphery is
power-gated, and an enrollment sequencer in SystemVerilog drives the whole
sequence from a 50 MHz clock. A screening mode pushes every cell toward one
response with a known current during precharge, so that a chip can find and
mask its unstable cells before it derives a key from the rest.

```
 clk rst_n enroll row_addr[3:0] tilt[1:0]              ibias (1 uA)
   |    |     |      |             |                      |
 +-v----v-----v------v-------------v--+  wake, step[7:0]  +-----------v------------+
 |  puf_seq (RTL)                     |------------------>| puf_header  VDDC, VDDP |
 |  enrollment sequencer              |  bias_en, foot_on | puf_bias    FTG        |
 |                                    |------------------>| puf_pchdrv  PCH        |
 |                                    |  hold_bl/_blb     | puf_tilt    WLL        |
 |                                    |  pch, eq          +-----+-----+-----+------+
 |                                    |  rd_en, addr_q[3:0]     |VDDC |FTG  |PCH, WLL
 +--+-------+-------------------------+-------------+          v     v     v
    |done   |standby                                |   +---------------------------+
    v       v                                       +-->| puf_decoder  WL[15:0] --->|
                                          clk --------->| puf_senseclk SAE          |
                                                        | puf_blpre    BL, BLB      |
                                                        | puf_array 16 x 16 + dummy |
                                                        | puf_sense x16  ---------> | row_word[15:0]
                                                        +---------------------------+
```

## Results

`.ci/run` on a clean clone of commit 0ce8556 (2026-12-25), with the screening
mode, ended with exit 0 after 4698 s, over the 50-minute target: array.toml
gave SIGNOFF PASS, and puf.toml SIGNOFF OPEN with 36 of 37 spec items and 3 of 3
faults passed, the loop gain row open as out of reach (1.59 to 2.90). In that
run the energy was 133.0 and 135.3 pJ at tt (0.3 pJ over the 135 pJ design
target, under the specification's 150 pJ), every corner read 0 bits wrong, the
model's energy lay within 0.6% to 19.2% of the transistors, environmental flips
reached 1.17% at worst, uniqueness was 49.5%, the row read 2.85 ns at ss, the
standby current 1.88 nA at ff, and every screening row was met (tilt current
1.10 to 1.19 nA, WLL within 6.2 mV, bitlines within 0.33 mV, 237 and 242 cells
kept at tt, no kept cell off its reference). The table below is that of the
earlier run on e5a56b1, before the screening mode and the netlist reordering,
which changed every die's response once.

The figures below come from `.ci/run` on a clean clone of commit e5a56b1 on
2026-12-24 (`signoff run signoff/puf.toml`, SIGNOFF OPEN, 29 of 30 spec items
and 3 of 3 faults passed, the loop gain row on the pending list as out of
reach). readout, rowread, standby, reenroll, the model and the drawn-array rows
simulate the extracted array with the schematic periphery; resolve, uniqueness
and bias run on the schematic array with the extracted line capacitances as
wire loads. Samples are fixed mismatch seeds. doc/datasheet.md has every row,
from the same run.

| Row | Limit | Worst | Corners and samples | Array | Status |
|---|---|---|---|---|---|
| Environmental flips, stretch | at most 3% | 0.78% | 5 corners x 8 | schematic | met |
| Uniqueness | 42% to 58% | 49.2% | tt, 8 seeds | schematic | met |
| Uniformity | 35% to 65% | 57.8% | 5 corners x 8 | schematic | met |
| Noise flips, estimate from 1 Hz | at most 3% | 0.76% | 5 corners x 8 | schematic | met |
| Energy, one enrollment and 16 reads | at most 150 pJ | 135.5 pJ | tt x 2 | extracted | met, 0.5 pJ over the 135 pJ design target |
| Standby current, header and bias off | at most 10 nA | 2.06 nA | ff | extracted | met |
| Row read, clock edge to valid word | at most 8 ns | 2.86 ns | ss | extracted | met |
| Bitline split at the sense enable | at least 150 mV | 216 mV | every corner | extracted | met |
| Whole macro, bits read wrong | 0 | 0 | 5 corners x 2 | extracted | met |
| Model enrollment energy against the transistors | at most 20% | 6.3% | 5 corners x 2 | extracted | met |
| Environmental flips, drawn array | at most 5% | 0.78% | ss x 8 | extracted | met |
| Uniformity and uniqueness, drawn array | as above | 55.9%, 50.3% | tt x 8 | extracted | met |
| Enrollment after a reset in the ramp, bits that differ | 0 | 0 | ss, ff x 2 | extracted | met |
| Sequencer bench around the model, failed checks | 0 | 0 | once | | met |
| Sequencer reset test, unknown or late outputs | 0 | 0 | once | | met |
| Sequencer flow, setup and hold slack with 5% derate | at least 0 ns | 5.35 ns, 0.100 ns | slow and fast | | met |
| Sequencer flow, routing and DRC violations | 0 | 0 | once | | met |
| Precharge pair loop gain | at most 0.9 | 1.60 to 2.75 | 5 corners x 8 | schematic | missed, out of reach |

The energy rose from 133.9 pJ (CI run on 719acbc) to 135.5 pJ when eq was made
to end 20 cycles ahead of precharge. FTG now reaches the PCH edge within 0.1%
of its final value on the extracted array (ftg_error_pct of the model bench's
transistor enrollment, -0.03% to -0.09% at every corner, against -4.5% to
-18% before), so the footers draw their full current from the start of
precharge.

The drawn array (doc/puf_array.png, doc/puf_cell.png) passes DRC, LVS, its
leakage row and its planted fault in `signoff run signoff/array.toml` in the
same CI run (SIGNOFF PASS). The cell is 7.68 x 6.35 um and the array with its
dummy ring 138.2 x 114.3 um.

The whole of `.ci/run` took 3222 s on eight cores, 3.7 minutes over the
50-minute target: puf.toml ran six runs at a time for 3118 s of wall time. A
clone of 719acbc took 2658 s in an earlier run of the same day, without the
logic bench, the flow and the faults (together under 200 CPU seconds), and a
clone of d83eb90 (these benches but for reenroll) took over 61 minutes on this
machine an hour before. Each bench's runs took 10% to 32% longer than on
719acbc, so the machine's speed moves the total by more than the target's
margin. `.ci/run` prints a CPU table of each configuration after
its run: the measured time of each bench's runs beside the runs times the
projection a run in signoff/cpu_budget.tsv. No log records CPU time, so the
measured figure adds up the wall time of each one-thread job, which single runs
put within about 1% of their CPU time. In the run on e5a56b1:

| Bench | Runs | ngspice runs | Measured s | Largest run s | Projected a run s | Projected s |
|---|---|---|---|---|---|---|
| readout | 10 | 10 | 5897 | 705 | 500 | 5000 |
| resolve | 40 | 40 | 5123 | 158 | 100 | 4000 |
| model | 10 | 30 | 2937 | 354 | 250 | 2500 |
| resolve_drawn | 16 | 16 | 1207 | 103 | 80 | 1280 |
| rowread | 5 | 5 | 823 | 250 | 180 | 900 |
| reenroll | 4 | 12 | 688 | 181 | 170 | 680 |
| uniqueness | 1 | 8 | 596 | 596 | 480 | 480 |
| uniqueness_drawn | 1 | 8 | 555 | 555 | 640 | 640 |
| flow | 1 | 0 | 149 | 149 | 150 | 150 |
| standby | 1 | 1 | 144 | 144 | 150 | 150 |
| bias, seqcheck, logic | 7 | 6 | 25 | 9 | 3, 6, 3 | 24 |
| total | 96 | 136 | 18142 | | | 15804 |

The faults add 13 s in puf.toml (the bias bench at five corners twice and the
logic bench once) and 9 s in array.toml (the layout redrawn and LVS). The
readout (590 s a run against the plan's 240 s) and the model bench (294 s
against 180 s) run over their budgets after three recorded attempts each, and
the pending row cpu_time lists them. The reenroll bench now starts its
transients from rest and took 172 s a run, within its plan's 180 s. The note
CPU time of one run of each bench in doc/failures.md records where the time
goes and what was tried.

Recorded runs outside CI:

- `make crossings` (doc/crossings.md): bias, standby, rowread and resolve at
  slow and cold at both supplies, fast and hot at 1.6 V, and the passives
  against the transistors. Every row is met there except the loop gain.
- `make extracted-corners` (doc/extracted_corners.md): resolve and uniqueness
  on the drawn array at every corner, all met.
- `make noise-check` (doc/noise_check.md), below.
- `make model-check` (doc/model_check.md) and `make model-enrollments`
  (doc/model_enrollments.md), in the section Model.
- `make noise-band RUN=folder` (doc/noise_band.md): the noise estimate with its
  band taken down to one cycle a year, from the resolve runs of a sign-off
  folder.
- `make datasheet-plots RUN=folder` (doc/plots/) and
  `scripts/datasheet_table.py` (the table of doc/datasheet.md), from a
  sign-off folder.
- `make flow`: the sequencer's flow bench into build/flow.
- `make screening` (doc/screening.md) and `make normal-mode`
  (doc/normal_mode.md), in the section Screening mode.

The noise-flip estimate follows each cell's own decision. A four-step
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
no step reversed give a bound, and 1/f noise below 1 Hz is left out here.
Taken down to one cycle a year, from each sampled cell's own low-frequency
slope, the worst figure is 0.79% against 0.76% (doc/noise_band.md, on the
resolve runs of the CI runs on 719acbc and e5a56b1, which agree). It is an
estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in transient. A count under seeded transient noise
(the two steps of `make noise-check`, work tree of 2026-12-23, ff, two samples
of 40 seeds) agrees with it, with 81 flips against 79.0 expected and 33 against
32.2, as the note Noise-flip check records.

## Screening mode

A generation runs two tilt enrollments at 1.8 V and 25 C, one toward 1 and one
toward 0, chosen by the pin tilt[1:0]. In a tilt enrollment every word line sits
at the tilt rail WLL through precharge, so each cell's access device sinks a
known current from one of its nodes into a bitline held at VSS, and a cell whose
balancing current lies below that current follows the tilt. A cell whose two
tilted responses differ is masked. The agreed value of a kept cell is its
reference bit, so no noisy normal enrollment is frozen into the reference. The
mask and the reference leave the macro as words and are stored by the chip,
never in the macro.

| tilt[1:0] | Mode | Bitline held at VSS through precharge | Node the tilt sinks from |
|---|---|---|---|
| 00, 11 | normal | none | none |
| 01 | toward 1 | BLB | QB |
| 10 | toward 0 | BL | Q |

tilt is asynchronous like enroll. It passes a two-flop synchroniser and is taken
when the enrollment starts, so it must be set no later than enroll rises and it
holds for the enrollment and its reads. The sequencer drives two more controls:

| Control | Toward 1 | Toward 0 |
|---|---|---|
| hold_blb | end of eq to end of precharge | end of eq to the PCH rise |
| hold_bl | end of eq to the PCH rise | end of eq to end of precharge |

Both bitlines are held until the PCH rise, because the word lines sit at the
tilt rail from the end of eq and a free bitline at VDDP would charge its node
through the access device before precharge. Every cycle count and every other
control are those of a normal enrollment.

Every tilt figure is in the bracket units of the resolve bench, a floating
current from QB to Q. A current sunk from one node is worth half of itself in
those units, so I_TILT_eff = I_sunk / 2.

- puf_tilt makes the tilt rail. 330 diode-connected replicas of the access
  device (each its own w=0.42 l=1.5 instance, because the kit scales its corner
  shift of Vth with 1/w) are fed through a 4:1 PMOS mirror on VDDP from twenty
  footer units on FTG, about 0.5 uA at tt. A 20 um NMOS switch holds WLL at VSS
  outside a tilt, in standby and in reset, with its gate driver on VDD. The word
  lines fall onto WLL at the end of eq, so WLL settles from above, and it is
  within 10 mV of its settled value at the PCH rise.
- At the PCH rise the cell nodes jump by about 1 V and lift WLL through the 512
  access gates, by 35 to 47 mV at the five corners, just as the cells decide.
  In a tilt, NAND(PCH, tilt) falls at the same edge and pulls WLL back through a
  65 fF MIM capacitor, so that the first 200 ns of precharge see WLL within
  7 mV of its settled value.
- puf_decoder's word-line pull-downs end on WLL.
- puf_blpre clears each bitline with eq or with its own hold. The shared
  precharge and equaliser gate is off while either hold is high, and a minimum
  keeper on each bitline holds the free side at VDDP, so a read switches the
  same gate line as before.
- puf_senseclk keeps SAE high while either hold is high, so no sense latch pulls
  on a held bitline.

Single runs on the work tree of 2026-12-25 at commit 536c91c (`signoff sim`,
no mismatch):

| Bench | Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tilt | I_TILT_eff at 1.8 V, 25 C (0.9 to 1.6 nA) | 1.110 | 1.134 | 1.191 | 1.133 | 1.103 |
| tilt | WLL at the PCH rise against settled (within 10 mV) | +6.19 | +0.85 | -0.05 | +4.57 | +1.18 |
| tilt | WLL over the first 200 ns of precharge against settled, mV | +1.09 | -6.98 | +2.45 | -0.21 | -0.26 |
| tilt | I_TILT_eff at the corner itself, nA | 1.110 | 0.970 | 4.297 | 0.986 | 2.193 |
| tilt | word line falling through the WLL switch in a read, ns | 0.341 | 0.406 | 0.326 | 0.349 | 0.372 |
| column | held bitline at the end of a tilt precharge (below 5 mV) | | 0.072 | 0.327 | | |
| column | free bitline below VDDP there (within 5 mV) | | 0.003 | 0.034 | | |

At 85 C the decoder's off word-line PMOS leak about 1.6 uA into WLL, so the tilt
at ff and fs conditions is two to four times the window. Tilt enrollments run at
generation, at 1.8 V and 25 C, where it does not arise.

The `screening` command bench screens one die: a resolve run at its corner
(normal enrollment, four-step bisection and noise) and its two tilt enrollments
at the reference conditions, from the same netlist order, so that one seed is one
die. It prints the die's I_TILT_eff (half the mean current that the tilted access
devices of the sixteen diagonal cells sink at the middle of precharge), the
kept and masked cells, the cells that the bisection brackets below I_TILT_eff or
across it, the masked cells whose bracket lies wholly above it, and the kept
cells whose normal response differs from their agreed tilted value. CI runs it at
tt on two seeds. `make screening` runs it over eight seeds at every corner's
process and writes doc/screening.md, with the error rate of a kept cell at the
worst corner, the t of a length-255 BCH code for a failure rate of 1e-9 and the
min-entropy left after 8t (puf/key_budget.py, `python3 -m puf.key_budget`).

`make screening` on commit 536c91c (doc/screening.md, 8 dies at each of the
five corners' processes) kept at least 235 cells a die (237 to 242 on average
at each corner) and masked 12 to 21. No
kept cell of the 40 dies flipped against its reference bit in the normal
enrollment at its corner (0 of 9,607 kept cells), where 19 of all 10,240 cells
did. The one-sided 95% upper limit of the kept-cell error rate is 0.158% at the
worst corner (ff, 0 of 1,897), inside the key budget's 0.3%, so a length-255
BCH code needs t = 8 for a failure rate of 1e-9, and the kept cells less the
64 syndrome bits hold 155.3 bits of min-entropy. The key extractor will use
the tilt as built (I_TILT_eff 1.10 to 1.19 nA at 1.8 V and 25 C without
mismatch, 1.17 to 1.87 nA measured a die with mismatch) and t = 8.

The reenroll bench also enrolls normally after a reset in the middle of a tilt
precharge (row reset_tilt_errors), and `make normal-mode` (doc/normal_mode.md)
runs the resolve bench at tt over eight seeds with and without the screening
devices. On commit 69fae99, before the tilt block's kick compensation and its
larger feed, 0 of 2,048 responses differed.

## Model

rtl/puf_model.sv is a timed real-number model of the macro for the chip's
simulations. It takes the sequencer's outputs on the pins of puf_macro, serves
row_word, and counts the energy drawn from VDD as a real. It reads one parameter
file, named by its PARAMS parameter or `+puf_params=FILE`. The outputs of one
clock edge may reach it in any order and up to T_SKEW (5 ns, a quarter of the
20 ns cycle) apart, each at most T_SKEW after that edge of its clk.

| Port | Direction | Function |
|---|---|---|
| clk, wake, bias_en, eq, pch, step[7:0], foot_on, rd_en, addr_q[3:0], standby, hold_bl, hold_blb | input | the sequencer's outputs |
| row_word[15:0] | output | word of the row read, valid T_READ (2.9 ns) after the rising clock edge, 0 in standby |
| energy | output, real | J drawn from VDD so far, exact at every control edge and clock edge |

Each phase (standby, wake, precharge, ramp, latch, read) draws a charge at its
start and a static current through it. The phase follows the pins, but moves
only on along that sequence, back to standby when wake falls, and from read to
latch when rd_en falls; only standby and eq clear the cells. The PCH rise adds
256 times a cell's charge, and each cell draws its footer current while PCH is
high; each read draws one row's charge at its rising clock edge. At the falling
edge of PCH each cell takes its response, reversed where a noise current
sigma * N(0, 1) exceeds its balancing current x, with x uniform in the cell's
bracket (x at the bracket's lower end where no bisection step reversed the
cell). Both draws come from the model's own seeded generator (`+puf_seed=N`),
and `+puf_noise=0` turns them off. This is the law of the transistor estimate
above, so the model's noise flips follow it cell by cell. A wake shorter than
32 cycles, a precharge shorter than 32 or fewer than eight header steps leave the
cells undecided (X), with a warning.

### Parameters from the transistors

The `model` command bench makes one parameter file for each corner and sample
of the model_energy row, and holds the model to a transistor run of the same
seed:

- Two block runs of the macro's own periphery, one with a single schematic row
  and one with none (benches/include/model_blocks.spi, generated from
  cells/puf_macro.spice), run precharge and ramp with the clock held, read row 0
  twice and end in standby. The row comes after the periphery there, so both
  runs draw the same periphery mismatch and their difference, taken sixteen
  times, holds the row's charge alone. Each phase of the macro is the bare
  periphery plus sixteen times one row's share, and a cell's precharge charge and current are
  a sixteenth of the row's share in precharge. The standby figure there is the
  current in the microsecond after an enrollment, which still falls; the
  settled standby figure is the standby bench's.
- One enrollment of the whole macro on the extracted array, also with the clock
  held, whose transient is the corner transient of a per-cell resolve under the
  macro: four bisection steps and four noise runs give each cell's response,
  balancing-current bracket and sigma (cell_figures.txt). Its energy from the
  rise of wake to the rise of rd_en is the transistor figure. ngspice draws each
  device's mismatch in netlist order. Both benches put the macro first, and
  the kit devices after it stand exactly as in the readout bench, so a seed
  gives the readout bench's die.
- The model in Icarus under the sequencer, once without noise (its energy and
  its sixteen words) and for 400 enrollments with noise.

It prints energy_error_pct (the size of the model's error against the
transistor enrollment), model_noise_flip_pct beside the transistor estimate
noise_flip_pct of the same cells, response_differences (the model's words
without noise against the enrollment's cells; both come from one transient, so
this checks the model's reading of its file and its bit order), and each phase's
energy on both.

In the CI run on 719acbc the model's enrollment energy lay within 0.26% to 7.9%
of the transistor enrollment over the five corners and two samples (worst at
ff, sample 1: 136.1 pJ against 126.1 pJ). Over 400 enrollments its noise flips
came within 0.05 points of the transistor estimate of the same cells (0.216% to
0.850% against 0.225% to 0.854%), and its words without noise equalled the
enrollment's cells in every run. Phase by phase it is less close: wake reads 3%
to 42% high, precharge 1% to 7% low and the ramp 16% low to 9% high, so a phase
figure of the model is good to about 40%, and only the enrollment as a whole to
the row's 20%. The wake surplus comes at the end of eq, where in a first trial at tt a schematic row
draws 0.42 pJ against about 0.19 pJ for a row of the extracted array; it is not
traced further. A run takes 243 s on average and 311 s at most (the CPU table
above): at ss about 20 s for the two block runs, 62 s for loading and the
enrollment transient, 98 s for the three bisection steps, 77 s for the four
noise runs and a few seconds in Icarus (single runs on the work tree of
2026-12-24). That is over its 3-minute budget, after the three attempts that the
failure notes record.

Against the readout bench (doc/model_check.md, from the same CI run), the
model's response equals the words read in every corner and sample, 0 bits,
which shows that the model bench draws the readout bench's die. Its read-out
energy is 10% to 15% lower than the readout bench's read phase, whose clock and
co-simulated sequencer also run during the reads. At fs, sample 2, the run with
the highest noise figure, 1000 enrollments of the model gave 2195 flips against
2186.2 expected and a 95% interval of 2109 to 2263 (doc/model_enrollments.md,
from model/params_fs_seed2.txt), so the model's noise figure and the transistor
estimate agree within the count's interval.

`make model-params` writes the committed model/params_tt_seed1.txt from the
bench's tt sample 1. `make model-check` (doc/model_check.md) sets the model's
read-out energy and response against the readout bench at every corner, and
`make model-enrollments` (doc/model_enrollments.md) sets 1000 enrollments of one
die against the Poisson-binomial law of its cells' flip probabilities.

## Sequencer

rtl/puf_seq.sv is checked by four Icarus testbenches, which `make logic` runs
and the `logic` command bench runs for the rows logic_bench, model_edge_order
and logic_reset:

- tb/puf_seq_tb.sv, the sequencer alone against a toy word model.
- tb/puf_logic_tb.sv, the sequencer driving three copies of the model (the tt
  seed-1 die and the fs seed-2 die without noise, and the fs die with noise). It
  times every phase at the model's pins against rtl/puf_pkg.sv, holds the phase
  controls to rising edges and the read controls to falling edges, checks
  standby and done every cycle, reads the rows in a scrambled order in each of
  four back-to-back enrollments, and holds each word to the model's own cells
  (with noise on, to the cells that the model itself flipped). Eleven
  enrollments cover normal mode, both tilts, the code 11 taken as 00 and a tilt
  pin moved during an enrollment, which only the next one follows. It checks
  hold_bl and hold_blb cycle by cycle against the package, every other control
  edge by edge against a normal enrollment, and each cell's tilted decision
  against the model's rule. It makes 14090 checks.
- tb/puf_order_tb.sv, the sequencer driving the tt seed-1 die without noise
  straight from its vectors, and eight more copies reached otherwise: step, PCH
  or the holds 1 ps behind the rest, step through eight bit nets and a
  concatenation, and every output group 1 ps apart and spread over 5 ns, each
  in the port order and the reverse. Over a normal enrollment, both tilts, the
  code 11 and a normal one again, each copy must read the direct copy's sixteen
  words with no unknown bit, and spend its energy to within twice the sum of
  the model's currents times vdd times its latest arrival. It made 767 checks,
  0 failed, in the CI run on a clean clone of fc556e6 (2026-12-25).
- tb/puf_reset_tb.sv asserts reset at 19 points across every phase, at two
  offsets from the clock edge and for three lengths, and drops enroll at the
  same points. It counts any unknown output after the first reset, and any
  output off its standby level one cycle after a reset or, for a dropped
  enroll, at the edges that the synchroniser sets. The 74 cases run under each
  of the four tilt codes, 296 in all.

The `flow` command bench (benches/flow.sh, also `make flow`) takes the sequencer
through the kit's stock OpenROAD flow on sky130hd ($FLOW_HOME) with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, a 5% derate on
cell and net delays (1.05 late, 0.95 early) and a fixed OR_SEED, then times the
final database once at each corner with the flow's own SPEF. It prints the worst
setup and hold slack of the two corners, the routing DRC, antenna and unrouted
violations, and the derate read back from the timing session. The flow's `make
lvs` fails as installed (its deck can't read a resistor of the cells' CDL), so
the script leaves LVS out. The one SPEF comes from the platform's nominal RC
rules at both corners. With the tilt pin, on the work tree of 2026-12-25, the
block had 181 cells in a 69.0 um die, with 5.385 ns of setup slack (slow
corner), 0.107 ns of hold slack (fast corner) and no violation, in about 105 s
(`make flow`). The first synchroniser stages of enroll and tilt[1:0] are false
paths.
doc/sequencer_layout.png is its routed block.

## Planted faults

Each fault is a patch under tests/faults/ whose first lines say that it is a
deliberate test bug. `signoff run` applies it to a copy of the project and
reruns the item it names, which must fail there and pass without it.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| bias_replica_units | puf.toml | the bias replica keeps eight of its ten footer units, so each footer mirrors an eighth of the bench current (a figure that the model's precharge energy takes up) | footer_current row, bias bench at every corner (119 to 125 nA against at most 110) |
| bias_switch_polarity | puf.toml | the series switch at ibias takes the inverted enable | bias_off_pin row (997 to 1004 nA against at most 1 nA) |
| cap_plate_via | array.toml | both via3 of a cell's node stacks are drawn at Q's x, so QB's capacitor plate floats | LVS of the drawn array |
| precharge_short | puf.toml | an off-by-one in the precharge count's compare, so PCH is high for 31 cycles | logic_bench row (5742 failed checks with the tilt modes) |

Each one was run on a patched copy while it was built (`signoff sim` of its row,
and `signoff run signoff/array.toml --only faults` for the layout fault); the
figures above are from those runs. The two circuit faults sit in the bias block
because its bench takes a few seconds a run. A header fault (one periphery
switch with its body on VDDP) gave 479 uA on the standby bench at ff, but costs
3.8 CPU minutes a rerun, so it was left out of CI.

## Release run

`signoff run --release` was run on each configuration in the work tree of
e5a56b1 on 2026-12-24, six runs at a time (puf.toml 3070 s of wall time). The
last lines were:

```
SIGNOFF PASS array: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN puf (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

In puf.toml, 29 of 30 spec items and the three faults passed, and the lock
matched. What holds the macro back from a release is the precharge_loop_gain
row: 1.60 to 2.75 against at most 0.9, out of reach after three recorded
attempts (doc/loop_gain/), and so still open. The remaining pending row,
cpu_time, concerns CI's run time and not the macro.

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

`make check` installs pytest, builds the sequencer, its testbenches and the drawn
array, runs the three sequencer testbenches, the lint and the Python tests, runs `signoff run` on
every configuration in signoff/ with a CPU table for each, and prints
signoff/pending. `.ci/run` runs `make setup` and `make check`.

The project needs these tools on the PATH: ngspice 45 (with XSPICE and the
ivlng co-simulation library), Icarus Verilog 13, Verilator, Magic, OpenROAD and
Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with NumPy, and
`signoff`, the project's sign-off tool, with the SKY130 kit in
`$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed is on the
pending list, signoff/pending, which is the one list of what is not met or not
built.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | the sequencer, its package and the real-number model of the macro |
| tb/ | the sequencer's Icarus bench, its bench around the model, its reset test, its co-simulation wrapper and the model's bench |
| flow/ | the sequencer's design configuration and constraints for the stock OpenROAD flow |
| model/ | the committed default parameter file of the model |
| benches/ | ngspice decks, their post scripts and command benches |
| benches/include/ | deck fragments shared by the benches |
| puf/ | the FHD, uniformity, uniqueness and noise-flip code |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| scripts/ | generators of committed deck fragments, the layout pictures, the datasheet's plots and table, and the recorded runs |
| tests/faults/ | the planted faults, each a patch that the fault check applies to a copy |
| doc/ | the datasheet, the design review table, the design failures and the recorded runs |

## Notes

- The precharge pair's loop gain is above one in this kit, so each cell latches
  during precharge from the symmetric start that the eq phase gives it.
- `make layout` draws the array into build/layout; `make pictures` redraws the
  PNGs; `make crossings`, `make extracted-corners`, `make noise-check`, `make
  model-check` and `make model-enrollments` are recorded runs outside CI.
  `make model-check RUNS=build/signoff/puf RUN_NAME="..."` reads the runs of a
  sign-off run instead of running both benches again.
- A mismatch seed names a die only together with its netlist, because ngspice
  draws each kit device's mismatch in netlist order. Every deck, the macro and
  the decks that the command benches write put the array first, so a change to
  the periphery or the bench never moves a cell's draw (tests/test_netlist_order.py
  fails on any device ahead of the array). The readout and model benches share
  one die a seed, and so do the resolve and screening benches; the
  resolve_drawn, uniqueness and reenroll benches each have dies of their own.
- The resolve post writes cell_figures.txt in each run folder: a line a cell
  with its response, balancing-current bracket, noise sigma referred to the same
  injection, and flip probability. The cell tables of the decks are
  `row col split_pre final`.
- eq ends 20 cycles ahead of PCH (EQ_CYCLES = 12), because the extracted
  array couples FTG to the sixteen word lines by 145 fF and FTG must recover
  from their fall before precharge (failure notes, Layout).
