# PUF macro on SKY130: datasheet

The macro gives a die a 256-bit identity that it never stores. It holds a 16 x
16 array of nine-transistor pre-charge PUF cells, after "Reliable Memory PUF
Design for Low-Power Applications" (Section IV-A), with a power-gated periphery
and an enrollment sequencer in synthesisable SystemVerilog. An enrollment wakes
the periphery, empties every cell, precharges the array for 32 cycles from the
mirrored bench current, and ramps the cell supply in eight header steps, so that
each cell latches the decision that the mismatch of its own devices sets. The
macro then serves one 16-bit row a clock cycle until the enroll request falls,
and goes back to standby, where the array and the periphery sit behind PMOS
headers clamped to VSS. A screening mode pushes every cell toward one response
with a known current during precharge, so that the chip can mask the cells that
follow it before it derives a key. A timed real-number model (rtl/puf_model.sv)
stands in for the macro in chip simulations.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | reset, active low, asserted asynchronously and released through a two-stage synchroniser |
| enroll | input | enrollment request, asynchronous, held high through the read-out |
| row_addr[3:0] | input | row to read, sampled on the falling clock edge |
| tilt[1:0] | input | enrollment mode, asynchronous, taken when the enrollment starts: 00 normal, 01 toward 1, 10 toward 0, 11 as 00 |
| ibias | input | 1 uA bench bias current, into the macro; open in standby |
| VDD | supply | 1.8 V macro supply |
| VSS | ground | |
| row_word[15:0] | output | word of the row read, bit c is column c; 0 in standby |
| done | output | rises at the falling edge after the first read and stays high while rows are served |
| standby | output | high while the macro is powered down |

The sequencer runs on the chip's always-on logic supply. Its current is not part
of the energy and standby figures below.

## Enrollment and read timing

The cycle counts come from rtl/puf_pkg.sv, and every bench takes them from
benches/include/puf_timing.spi, which a test holds equal to the package.

| Phase | Cycles | Controls | What happens |
|---|---|---|---|
| standby | | standby | VDDC and VDDP clamped to VSS, FTG and PCH low, ibias open |
| wake | 32 (WAKE_CYCLES) | wake, bias_en, eq for the first 12 (EQ_CYCLES) | VDDP rises, eq raises every word line and clears the bitlines so that every cell starts at Q = QB = 0, FTG settles at the mirrored bias in the 20 cycles after eq |
| precharge | 32 (PRECHARGE_CYCLES) | pch | Q and QB charge through the precharge devices and each cell decides |
| ramp | 16 (8 RAMP_STEPS of 2 STEP_CYCLES) | step[7:0], one more segment every two cycles | VDDC rises and each latch takes its cell to full rail |
| latch | 2 (LATCH_CYCLES) | foot_on | FTG at VDD |
| read | one a row | rd_en, then done | one row a cycle, the row_addr of the previous falling edge |

The synchroniser takes enroll at the second rising edge after it rises, and wake
rises at the third. Counting from the rising edge where wake rises, the first
read starts 82 cycles later (1.64 us at 50 MHz), and a 16-row read-out takes 17
cycles more. rd_en and addr_q move on falling edges only, and every other
control on rising edges.

```
wake     ___/--------------------------------------------------------------------------------------
standby  ---\______________________________________________________________________________________
bias_en  ___/-------------------------------------------------------------------------------\______
eq       ___/-----------\__________________________________________________________________________
pch      ___________________________________/-------------------------------\______________________
step[0]  ___________________________________________________________________/----------------------
step[7]  _________________________________________________________________________________/--------
foot_on  ___________________________________________________________________________________/------
rd_en    _____________________________________________________________________________________/----
done     ______________________________________________________________________________________/---
cycle       0           12                  32                              64            78  82
```

A read takes one cycle. The sequencer launches the row address and rd_en on the
falling edge. On the rising edge the word line rises and the sense clock starts;
the word is valid at most 8 ns later (2.86 ns at ss, 1.6 V, -20 C on the
extracted array) and is held until the next read. A word captured at a rising
edge while done is high is the row whose address was set up before the falling
edge one and a half cycles earlier.

In a tilt enrollment the sequencer also raises hold_bl and hold_blb from the end
of eq (cycle 12). The held side (BLB toward 1, BL toward 0) stays at VSS to the
end of precharge (cycle 64), the other side until the PCH rise (cycle 32), and
every word line sits at the tilt rail in between. A cell whose balancing current
lies below I_TILT_eff follows the tilt. Two tilt enrollments at 1.8 V and 25 C,
one each way, mask every cell whose tilted responses differ and give each kept
cell its reference bit. The chip stores the mask and the reference outside the
macro.

| Screening figure | Value | Source |
|---|---|---|
| I_TILT_eff at 1.8 V, 25 C, one access device, no mismatch (0.9 to 1.6 nA) | 1.10 to 1.19 nA over the five process corners | tilt bench, `signoff sim` at commit 536c91c |
| WLL at the PCH rise against its settled value (within 10 mV) | -0.05 to +6.2 mV | same runs |
| WLL over the first 200 ns of precharge against its settled value | -7.0 to +2.5 mV | same runs |
| Held and free bitline at the end of a tilt precharge (within 5 mV) | 0.33 mV and 0.034 mV at worst, ss and ff | column bench, same commit |
| Extra supply current of the tilt block while a hold is high | 2.4 to 2.8 uA from VDDP | tilt bench |
| Cells kept a die, two tilt enrollments at 1.8 V, 25 C | at least 235 of 256 | `make screening` on commit 536c91c, 8 dies at each corner's process |
| Kept cells that flip against their reference in a normal enrollment at the corner | 0 of 9,607 | same record |
| Kept-cell error rate, one-sided 95% upper limit at the worst corner | 0.158% (ff) | same record |
| t of a length-255 BCH code for a key failure rate of 1e-9, and min-entropy left after 8t | 8, 155.3 bits | same record (doc/screening.md) |

When enroll falls, rd_en, addr_q and done drop at the falling edge after the
synchroniser sees it, and every other output reaches its standby level at the
following rising edge. A reset in any phase sets every output to its standby
level at once. An enrollment always starts from empty cells, so a new enrollment
does not depend on the last one.

## Operating range

| Parameter | Range |
|---|---|
| Supply VDD | 1.6 to 1.95 V |
| Temperature | -20 to 85 C |
| Clock | 50 MHz |
| Bias current | 1 uA into ibias |
| Row word load | 20 fF a bit |

| Corner | Process | Supply | Temperature | Wiring |
|---|---|---|---|---|
| tt | typical | 1.8 V | 25 C | typical |
| ss | slow | 1.6 V | -20 C | high R and C |
| ff | fast | 1.95 V | 85 C | low R and C |
| sf | slow NMOS, fast PMOS | 1.6 V | -20 C | typical |
| fs | fast NMOS, slow PMOS | 1.95 V | 85 C | typical |

Every corner runs with the 1 uA bias and the 20 ns clock. Environmental flips
are taken against the same die at 1.8 V and 25 C. The recorded crossings
(doc/crossings.md) add slow and cold at both supplies and fast and hot at
1.6 V.

## Figures

Every row of the specification and every row of the project's own, with its
limit, the worst value over the corners and mismatch samples run, and where it
comes from. The sources are:

- schematic array: the resolve and uniqueness benches, on the schematic array
  with the extracted line capacitances as wire loads;
- extracted array: benches on the drawn and extracted array, with the schematic
  periphery;
- model against the extracted array: the model bench, whose model takes its
  parameters from block runs and is held to a transistor enrollment of the same
  corner and seed;
- schematic block: the bias block alone, with the array's footer load;
- RTL in ngspice, RTL and model: the sequencer in co-simulation, and the
  sequencer around the model in Icarus;
- routed sequencer: the sequencer through the kit's stock OpenROAD flow.

The noise figure is "split" in the model's sense: each cell's balancing current
against the noise current referred to the same injection. It is integrated
from 1 Hz. The same estimate with the band taken down to one cycle a year
(3.17e-8 Hz), since an enrollment and a later read-out can lie that far apart,
is 0.789% at worst (tt, sample 4), against 0.763% from 1 Hz, on the resolve runs
of the CI run on a clean clone of e5a56b1 (doc/noise_band.md, `make noise-band`).

<!-- BEGIN TABLE: written by scripts/datasheet_table.py, do not edit by hand -->
Figures of the CI run on a clean clone of e5a56b1 (2026-12-24).

| Row | Limit | Worst | At | Corners x samples | Source | Status |
|---|---|---|---|---|---|---|
| Environmental flips, FHD against 1.8 V and 25 C, every seed | at most 5 % | 0.7812 % | ff sample 1 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Environmental flips, stretch | at most 3 % | 0.7812 % | ff sample 1 | tt, ss, ff, sf, fs x 8 | schematic array | met, stretch |
| Uniqueness, mean FHD over the pairs of eight seeds | 42 to 58 % | 49.2 % | tt | tt | schematic array | met |
| Uniformity, fraction of ones of each seed | 35 to 65 % | 57.81 % | tt sample 8 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Noise flip probability per readout, estimate from .noise against each split | at most 3 % | 0.7629 % | tt sample 4 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Row read, clock edge to valid word, extracted array | at most 8 ns | 2.865 ns | ss | ss | extracted array | met |
| Energy of one enrollment and a 16-row read-out, macro supply | at most 150 pJ | 135.5 pJ | tt sample 2 | tt x 2 | extracted array | met |
| Standby current, header and bias off, extracted array | at most 10 nA | 2.062 nA | ff | ff | extracted array | met |
| Whole macro: words read equal the resolved cells, typical | at most 0 | 0 | tt sample 1 | tt x 2 | extracted array | met |
| Whole macro: words read equal the resolved cells, every corner | at most 0 | 0 | tt sample 1 | tt, ss, ff, sf, fs x 2 | extracted array | met |
| Model enrollment energy against the transistors | at most 20 % | 6.345 % | sf sample 1 | tt, ss, ff, sf, fs x 2 | model against the extracted array | met |
| Sequencer bench around the model, failures | at most 0 | 0 | tt | tt | RTL and model | met |
| Sequencer reset test in Icarus, unknown outputs | at most 0 | 0 | tt | tt | RTL and model | met |
| Sequencer flow, worst setup slack at slow and fast with 5% derate | at least 0 ns | 5.346 ns | tt | tt | routed sequencer | met |
| Sequencer flow, worst hold slack at slow and fast with 5% derate | at least 0 ns | 0.0999 ns | tt | tt | routed sequencer | met |
| Sequencer flow, routing and DRC violations | at most 0 | 0 | tt | tt | routed sequencer | met |
| Sequencer flow, derate applied to cells and nets | at least 5 % | 5 % | tt | tt | routed sequencer | met |
| Least V(G) of the array at the end of precharge | at least 0.15 V | 0.1869 V | ss sample 2 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Cell supply at the end of precharge | -0.05 to 0.05 V | 8.941e-05 V | fs sample 6 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Footer gate error at the precharge edge against its final value | -1 to 1 % | -0.2665 % | ss sample 3 | tt, ss, ff, sf, fs x 8 | schematic array | met |
| Loop gain of the precharge pair at its balanced point | at most 0.9 | 2.753 | tt sample 2 | tt, ss, ff, sf, fs x 8 | schematic array | missed |
| Environmental flips on the drawn array, FHD against 1.8 V and 25 C, every seed | at most 5 % | 0.7812 % | ss sample 2 | ss x 8 | extracted array | met |
| Uniformity on the drawn array, fraction of ones of each seed | 35 to 65 % | 55.86 % | tt sample 4 | tt x 8 | extracted array | met |
| Uniqueness on the drawn array, mean FHD over the pairs of eight seeds | 42 to 58 % | 50.29 % | tt | tt | extracted array | met |
| Cells whose enrollment from the complement of their response differs from a fresh one | at most 0 | 0 | ss sample 1 | ss, ff x 2 | extracted array | met |
| Cells whose enrollment after a reset in the ramp differs from a fresh one | at most 0 | 0 | ss sample 1 | ss, ff x 2 | extracted array | met |
| Co-simulated sequencer, edges out of place | at most 0 | 0 | tt | tt | RTL in ngspice | met |
| Bias block, VDD current with FTG pulled to VDD (latch and read) | -10 to 1000 nA | -0.1286 nA | sf | tt, ss, ff, sf, fs | schematic block | met |
| Bias block, current into the open IBIAS pin in the off state | -1 to 1 nA | 0.002917 nA | ff | tt, ss, ff, sf, fs | schematic block | met |
| Cell footer current in the bias state, mean of the 256 footers with drains at 0.5 V | 90 to 110 nA | 95.49 nA | ss | tt, ss, ff, sf, fs | schematic block | met |
| Bitline split at the sense enable, least over both reads and every column | at least 150 mV | 215.6 mV | fs | tt, ss, ff, sf, fs | extracted array | met |
| Array current from VDD in standby: VDDC, FTG, PCH, word lines and bitlines at VSS | -0.01 to 1 nA | -0.002369 nA | ss | tt, ss, ff, sf, fs | extracted array | met |
<!-- END TABLE -->

The precharge pair's loop gain is above the plan's 0.9 in this kit, because the
PMOS subthreshold slope factor exceeds the NMOS one, so the pair regenerates
and each cell decides during precharge from the symmetric start that eq gives
it. Three device choices were tried, each recorded in doc/loop_gain/ and in
the design failures (Cell). The row stays unmet and out of reach, and the re-enrollment rows show that eq, not the loop
gain, makes an enrollment forget the last.

## Release status

`signoff run --release` on the work tree of e5a56b1 ended with SIGNOFF PASS for
the drawn array and SIGNOFF OPEN for the macro. Every row is met except the
precharge pair's loop gain, which stays open as out of reach.

## Plots

Each plot is made by `make datasheet-plots RUN=folder` (scripts/datasheet_plots.py)
from the sign-off folder of the CI run on a clean clone of e5a56b1 (2026-12-24),
except the last two.

- Each cell's balancing current against its noise sigma, every cell of the
  eight samples at tt and ff (doc/plots/balancing_current.png). Cells above the
  dashed line are the ones that noise can flip.

  ![Balancing current against noise sigma](plots/balancing_current.png)

- Environmental flips of every sample by corner, on the schematic array and on
  the drawn array at ss (doc/plots/env_flips.png).

  ![Environmental flips by corner](plots/env_flips.png)

- Energy of one enrollment by phase at tt, transistors beside the model, and the
  16-row read-out (doc/plots/energy_phases.png).

  ![Energy by phase](plots/energy_phases.png)

- Flips per enrollment over 1000 enrollments of the model of fs, sample 2, the
  die with the highest noise figure, against the Poisson-binomial law of its
  cells (doc/model_enrollments.png, `make model-enrollments`).

  ![Flips per enrollment](model_enrollments.png)

- The drawn array with its dummy ring, 138.2 x 114.3 um (doc/puf_array.png,
  `make pictures`).

  ![Drawn array](puf_array.png)
