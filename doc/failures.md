# Design failures

Each entry is a failure met while designing, with its cause and its fix. Runs
named "trial" were `signoff sim` runs on scratch decks at one corner, outside
CI, on 2026-12-23; runs named by bench were `signoff sim signoff/puf.toml BENCH`
at the corner and with the samples given.

## Cell

### The precharge pair latches (loop gain above one)

The plan holds the precharge pair's loop gain below one at every corner, so
that the pair settles at a mismatch-set split. In this kit it does not. At the
balanced precharge point each half's gain gm(N1) / (gm(P3) + gds(P3) + gds(N1))
is 1.4 to 1.5, because the PMOS subthreshold slope factor is about 2.3 (gm/Id
of 14 to 17 per volt, even at 4 um length) against about 1.6 for the NMOS
(gm/Id of 23 to 24). The footer current cannot move either device out of weak
inversion within the energy limit, and the specification fixes P3 and P4 at
minimum size and N1 and N2 at four times that area.

Attempts at the project row precharge_loop_gain (at most 0.9, the product of
both halves at the balanced point):

1. N1 and N2 at 0.42/0.6 um, P3 and P4 at 0.42/0.15 um standard threshold: half
   gain 1.52 at tt, 1.42 at ss, 1.55 at ff (trial operating point of one cell,
   no mismatch). As built, the resolve bench prints a loop gain of 1.44 to 2.55
   over every corner and seed (signoff run of 2026-12-23, commit 46ab226).
2. N1 and N2 lengthened to 0.42/2 um with low-threshold P3 and P4 (0.42/0.35 um):
   half gain 1.15 at tt and 1.18 at ss (trial). At ff the low-threshold P3 runs
   in its linear region (Q within 50 mV of PCH), where the gain falls to 0.63,
   but see the next entry.
3. High-threshold P3 and P4 (0.42/0.15 um): half gain 1.33 at tt, 1.28 at ss
   (trial), and V(G) of only 0.07 V at ss, against the 0.15 V that the footer
   needs.

The row stays printed and unmet. The design instead lets the pair regenerate:
every precharge starts from Q = QB = 0 (the eq phase, below), so the pair's own
mismatch decides the latch from a symmetric start, like a sense amplifier. The
first noise estimate took split and noise at the balanced operating point with
a 1 MOhm probe across Q and QB, and its figure moved with the probe's value,
while 4% to 10% of cells decided against the sign of that split. The estimate
now follows each cell's own decision (the note Noise-flip check), and its
.noise operating point uses a 0.1 MOhm probe, which the post script refuses
unless it is at least ten times stiffer than every sampled cell.

### Low-threshold precharge devices: environmental flips of 51% to 71% at ff

With low-threshold P3 and P4 the precharge diode carries 50 nA at a few tens
of mV of Vsg at ff and 85 C, so the split there has nothing to do with the one
at 25 C (resolve at ff, two samples, trial cell). Fix: standard-threshold
minimum-size P3 and P4, which give 0% to 1.2% over every corner run since.

### Noise flips of 4.8% at ss and 5.6% at ff

With only the devices' own capacitance (a few fF) on Q and QB, the noise rms
was 1.0 to 1.8 mV against a split spread of 15 to 24 mV (resolve at ss and ff,
two samples each). Fix: an 18 fF MIM capacitor (3 x 3 um) on each node, which
gives 0.7% to 2.05% over every corner and seed (signoff run of 2026-12-23,
commit 46ab226).

### The noise estimate followed the probe

- With a 1 MOhm probe, only three to seven times stiffer than the pair at ff,
  each cell's offset moved the .noise operating point, and noise_flip_pct fell
  by 2.1% against 0.1 MOhm, where 10 kOhm and 0.1 MOhm agree to 0.1% (resolve
  at ff, two samples, work tree of 2026-12-23). Fix: the post script refuses a
  probe that is less than ten times stiffer than any sampled cell.
- The port capacitance was read against the conductance at 1 Hz, which a stiff
  probe made badly conditioned (one cell read 11.8 fF in place of 10.2 fF at
  10 kOhm). Fix: it is read from the rise of |Y|^2 between the two highest
  frequencies.

### The precharge operating point landed on latched states

The first noise estimate took the split from a plain .op at the precharge
conditions. Gmin stepping took 119 of 256 cells of one sample to a latched
state, which made their splits hundreds of mV and the estimate far too
optimistic. Starting the solve with Q = QB (.nodeset at 0.7 VDD, then at the
level of the low nodes) helped one sample and not the other. Fix: the 1 MOhm
probe above, under which the operating point is unique.

### An enrollment could keep the previous state

A latched cell keeps its high node at about |Vtp| in standby, and precharge
can only pull a node up, so the old bit could return. Fix: during the first 28
wake cycles (eq) every word line is high and the bitlines are cleared to VSS,
which empties every cell to Q = QB = 0. The reenroll command bench starts every
cell from the complement of its fresh response and gave 0 differing bits at ss
and ff (two samples each).

### Energy of 151 to 157 pJ against the limit of 150 pJ

The first readout runs at tt gave 157.5 pJ (no mismatch) and 151.5 to 156.2 pJ
(two samples), with wake 31.7 pJ, precharge 56 to 61 pJ, ramp 9 pJ and the
reads 54 pJ. Attempts:

1. Twenty footer units in the replica, so 50 nA a cell: the precharge energy
   would drop by about 15 pJ, but the noise estimate rose to 2.8% at ff and the
   decision agreement fell to 88% (resolve at five corners, two samples each).
   Rejected; the replica stays at ten units.
2. VDDP decoupling cut from 4 pF to 2 pF, then removed: the header's 0.3 ns
   time constant carries the bitline recharge alone. Wake fell from 31.7 to
   21.3 pJ and the energy to 142.2 to 145.7 pJ (readout at tt, two samples),
   with no bit error at any corner in the signoff run. Met, with a thin margin.

## Read path

- Ending each word line once SAE fires cut the energy at tt to 129.6 and
  133.2 pJ (two samples), under the 135 pJ design target, with 0 bits read
  wrong at tt, ff, sf and fs. At ss both samples read 32 and 38 bits wrong,
  captured 15 of 16 reads, and the bench's phase measures found PCH rising at
  2 ps (signoff run of 2026-12-23 on commit f3ffe93). The cause was the
  operating point, not the read path. With device bypass on, ngspice's gmin
  stepping settled every buffer output of the bench and the co-simulated
  sequencer near 0.76 V at ss, so the run began mid-swing. The same deck
  without bypass found 3 nV on the clock and PCH. Fix: the readout bench runs
  without bypass. `signoff sim signoff/puf.toml readout --corner ss --samples 2`
  on the work tree of 2026-12-23 (extracted array) then read 0 bits wrong with
  16 reads in both samples, at 101.3 and 102.6 pJ.

## Layout

Runs named here were `signoff run signoff/array.toml` or `signoff extract` on the
drawn array, on 2026-12-23.

- Devices with a single poly contact landed off their places, so LVS and DRC
  failed across whole strips. The kit's generators centre a device on its
  bounding box, which moves the gate with the contact. Fix: the layout script
  reads each gate's centre back from the saved view and places by it.
- 2448 mcon, 1134 metal-2 and 162 via2 spacing errors sat at the row
  boundaries, because the tap contacts and the VSS via stack were 0.17 um from
  the boundary in both mirrored rows. Fix: the tap contacts moved 0.2 um inside
  the edge and the via stack 0.45 um.
- 36 metal-2 spacing errors sat at the VSS boundaries of the side dummy
  columns, where the dummy's VSS tie stopped 0.05 um short of the cell edge.
  Fix: the tie runs to the edge and joins its mirrored neighbour.
- The array's leakage bench gave 5.34 nA at ff and 3.77 nA at tt, about fifteen
  times the modelled junction leakage. ngspice puts its default GMIN (1 pS)
  across each junction, 2 pA each at 1.95 V over 2592 PMOS junctions. Fix: the
  bench sets gmin=1e-15 and abstol=1e-15, which gives 0.336 nA at ff.
- The cell came out at 7.68 x 6.35 um (48.8 um2), over the 40 to 46 um2 that
  the review expected. The kit's MIM generator draws its bottom-plate contact
  1.4 um beyond the capacitor's edge, and the node islands on metal 3 need
  1.34 um of clearance from the capacitor (capm.11). The extracted word line
  (42.1 fF) and bitline (25.1 fF) are four to five times the first estimates,
  and every bench on the schematic array now carries the extracted values
  (scripts/make_wire_loads.py).
- On the extracted array FTG stands 9% to 10% below its final value at the PCH
  edge at tt and 4.6% to 4.9% at ss (ftg_error_pct of the drawn per-cell
  resolve, two samples each, work tree of 2026-12-24), against -0.09% on the
  schematic rows, which the ftg_settled row judges. The extraction couples the
  FTG line to each of the sixteen word lines by 9 fF, 145 fF in all, and eq
  drops the word lines four cycles before PCH rises, while the 1 uA replica
  recharges FTG only slowly. The estimated wire loads put FTG's capacitance to
  VSS alone, so the schematic benches do not see it. Fix: eq now ends after 12
  wake cycles instead of 28 (EQ_CYCLES), 20 cycles ahead of PCH, which gives
  the replica time to recharge FTG. On a copy with that change the model
  bench's transistor enrollment at ff gave ftg_error_pct of -0.085% and -0.072%
  (samples 1 and 2) against -18.3% and -17.3% in the CI run on 719acbc, and the
  reenroll bench at ss still gave 0 reenroll and 0 reset errors, so 12 cycles
  still empty every cell (`signoff sim` of both benches on the work tree of
  2026-12-24). The schematic FTG was within 0.3% with either length.

## Benches

- The reference pass of the resolve bench ran at the corner's temperature,
  because `reset` restores the deck's `.temp`. Fix: `option temp` after the
  reset.
- The .noise analysis was aborted by the `stop when time` condition left from
  the transient. Fix: `delete all` after the transient.
- An ideal bias current into the open IBIAS pin gave an operating point of
  167 V. Fix: the bias current comes from VDD through a PMOS mirror in every
  bench.
- Command benches received only the cell named in their `cell` key, so the
  uniqueness and reenroll decks had no header, bias or periphery. Fix: the key
  lists every leaf block the core uses.
- ngspice keeps the first `.option seed` of a deck, so the uniqueness decks,
  which put the seed after the header, gave eight equal responses. Fix: the
  seed goes ahead of the header.
- Inside an included control section ngspice drops a `$` that follows a space,
  so `tran 5n $&t_stop` lost its time. Fix: the times go through quoted
  variables, `{$stop_time}`.
- In ngspice control `<` and `>` are redirections, which wrote stray files.
  Fix: `lt` and `gt`.
- A failed ngspice measure keeps its old value, which could hide a failed
  second read in the row read bench. Fix: a measure name for each read and bit.
- The row read bench first took 7 minutes of CPU, because a 5 ps print step
  also capped the time step. Fix: a 100 ps step and KLU, about 40 s.
- The readout bench counted its capture edges one short, so the sixteenth
  read fell outside the window and one row went unread (16 bit errors at tt).
  Fix: the count rounds the last edge in, and the run stops 0.2 cycles after it.
- The sequencer's X-check failed at every edge, because Icarus 13's `$isunknown`
  returns 1 for some concatenations. Fix: the outputs are gathered into one
  vector first.
- The uniqueness runs on the extracted array took 3.6 CPU minutes a seed,
  because their decks chose no solver and ngspice used its default sparse
  solver on the extraction's 10,602 capacitors. Fix: `.options klu` in the
  drawn cores, 54 s a seed with the same splits.
- ngspice only warns about an `.ic` on a node that does not exist, so a
  renamed cell node could leave the reenroll bench's complement start unset
  and its row pass falsely. Fix: the reenroll command fails on that warning.
- The flip row of the drawn array first ran at tt, which is its own reference
  condition, so no cell could flip and the row could never fail. Fix: the row
  runs at ss, where `make extracted-corners` found the most flips.
- The recorded-run reports named their tree as having uncommitted changes even
  on a clean commit, because the script emptied the report, a tracked file,
  before it asked git. Fix: the tree is named first.

- The standby bench printed 6.84 nA at ff, 1.95 V and 85 C, about 4.8 nA of it
  ngspice's default GMIN of 1 pS across the array's 2592 n-well junctions (CI
  run on 34818cd). Fix: the bench sets gmin and abstol to 1e-15 as the array's
  leakage bench does. `signoff sim signoff/puf.toml standby --corner ff` then
  gave 2.06 nA, the same within 4 fA at abstol 1e-16 and 5 pA lower at gmin
  1e-17 (decks rerun by hand, work tree of 2026-12-24). `make crossings` gave
  1.72 to 2.00 nA. The remaining 2 nA rises with the supply about as 1 nS of
  conductance would and barely moves with corner or temperature; it is not
  traced yet.
- `set run_plot = $curplot` in an included control section silently set an
  empty name, under the dropped-`$` rule above. The name was unused. A test for
  a bare `$` after a space in the included control sections found it, and the
  line is gone.
- The .noise operating points on the drawn array needed gmin stepping in every
  run at ss: the sparse solver needs about 123 Newton iterations from the
  junction start, past ngspice's default limit of 100, and the fall-back took
  about 590 iterations and 42 s an operating point, so one per-cell resolve of
  the drawn array took about 520 s of CPU. KLU converges in 81 iterations but
  cannot run .noise. Fix: `option itl1=400` before the noise runs, 17 s an
  operating point (scratch runs at ss, work tree of 2026-12-24). Nodesets at
  the balanced level cut the iterations to 49 but took 99 s, and `snsave` and
  `snload` could not share the common start of the bisection steps (`snload`
  refuses a loaded circuit, and after `remcirc` the run began at t = 0).

## Periphery

- The sense amplifiers drew 15 uA a column while eq held the bitlines at VSS,
  because their isolation devices were on and their latch pulled on the
  cleared bitlines: 256 pJ in the first 600 ns of the readout bench at tt.
  Fix: the sense clock is also raised by eq, which turns the isolation off.
- The output clamp fought the output driver while STANDBY was high and VDDP
  still up (DOUT at 1.41 V, tt). Fix: the driver is a NOR of the latch and
  STANDBY.
- The bias block drew 1000.8 nA from VDD in its on state at ss, 1.95 V and
  -20 C, over the project's 1000 nA row, and 60 nA at ss and 1.6 V (`make
  crossings`, 2026-12-23). The kit's ss model of the high-threshold PMOS at
  w=0.42 um and l=0.4 to 0.5 um leaks 0.54 uA at -20 C and 1.5 uA at 85 C with
  its gate off and 1.95 V across it, where the same device leaks a few pA at
  tt, ff, sf and fs, and l=0.35 or 0.6 um and w=0.55 um leak a few pA at ss
  (one-device operating points, 2026-12-23). Every off decode PMOS of the bias
  block and the header drew it. Fix: those thirteen devices are 0.6 um long.
  The same crossing then gave 0.13 nA at ss, 1.95 V and -20 C.

## Sequencer

- The reset test reported standby as unknown in a sequencer altered by hand
  (done without a reset value), where standby was clean. `$isunknown` of a
  function's result is always 1 in Icarus 13. Fix: the result goes into a
  variable first, and `$isunknown` tests that.
- The logic bench's check that the models had decided their cells could not
  fail at first: it ran after the return to standby, where the model has
  already cleared its warning, and passed on the planted one-cycle-short
  precharge while the words were unknown. Fix: the check runs when rd_en rises.
- With noise on, four enrollments of the tt seed-1 parameter file showed one
  flip, too few to exercise the noise path of the logic bench. Fix: the noisy
  model reads model/params_fs_seed2.txt, the highest noise figure of the CI run
  on 719acbc, which gives four flips with noise seed 7, and the bench requires
  at least one.
- In the first flow run the final timing reported enroll and rst_n without an
  input delay, with only a false path on them. Fix: a 0 ns clocked input delay
  ahead of the false path. The one unconstrained endpoint left is the
  synchroniser's first stage.
- The final SPEF left five drivers unannotated (a half adder's SUM, three clock
  tree dummy loads and a tie cell's LO), all of them on nets that reach no other
  terminal. Fix: the parasitics check counts only drivers whose net reaches
  another terminal. Its first form crashed with STA-0100 on `get_ports
  -of_objects` for a net, and now follows the database's terminals.
- The routing DRC and antenna reports are empty after a clean route, so they
  can't be told apart from cut-off files. The flow script also reads the route
  log's last counts, and fails if the two disagree.

## Screening mode

- A plan that held only the tilted bitline at VSS from the end of eq would have
  charged the other node before precharge: the word lines sit at the tilt rail
  from the end of eq, and with the free bitline already precharged to VDDP its
  access device conducts into a node that eq left at 0 V, so every cell would
  start precharge with the tilt's own sign on it. Found on paper, before any
  run. Fix: the sequencer holds both bitlines at VSS until the PCH rise and
  releases only the free side there; the sense clock keeps SAE high while
  either hold is high, so no sense latch pulls on a held bitline.
- The first bitline precharge with three gate lines (BL precharge, BLB
  precharge, equaliser), each toggling in every read, raised the readout
  bench's energy at tt to 136.3 and 137.2 pJ (two samples, `signoff sim` of
  readout on the work tree of 2026-12-25), with the read phase 42.5 to 43.4 pJ
  against 39.7 pJ before: two more 29 fF wires switched in each of the sixteen
  reads. Fix: one shared precharge gate as before, off while either hold is
  high, and a minimum keeper PMOS on each bitline whose gate moves only in a
  tilt, so the free side stays at VDDP while the shared gate is off.
- The tilt block's replica count from the settling formula alone failed at ss.
  FTG is still rising when eq ends (0.38 V at its end, at its bias only near
  0.6 us), so the mirror's feed comes late, and a large replica first drains
  WLL below its final value and then recovers slowly from below: 300 units
  left WLL 5.2 mV low at the PCH rise at ss, 400 units 8.8 mV low, while 150
  units left it 13 mV high at tt (five feed units, single runs of the tilt
  bench). The count was then set with the feed (below): 330 units on a
  twenty-unit feed leave -0.05 to +6.2 mV at the five corners.
- The tilt bench first held the access devices' drains at 0.85 V. In the array
  the cell nodes sit at 1.18 to 1.37 V at the middle of precharge (resolve at
  tt, mismatch seed 1), where the access device sinks about a fifth more. Fix:
  the bench's drains sit at VDD less 0.53 V.
- With five feed units the tilt followed their own mismatch: eight mismatch
  samples of the tilt bench at tt gave 0.88 to 1.84 nA for a nominal 1.12 nA
  (four units). Fix: twenty feed units through a 4:1 PMOS mirror, which halves
  the spread. The FTG reference's own error moves the cells' footers with the
  feed, so it does not enter the ratio of tilt to balancing current.
- The tilt in the array was far above the tilt bench's figure. The screening
  bench measured 1.39 to 1.84 nA a die (half the mean current of the sixteen
  diagonal cells' tilted access devices at the middle of precharge) where the
  bench gave 1.11 nA, and masked cells whose bisection bracket lay wholly above
  it. A run of the screening deck at tt without mismatch showed the cause: WLL
  jumps from 414 mV to 474 mV at the PCH rise, because the cell nodes rise by
  about 1 V there and couple into the word lines through the 512 access gates,
  and WLL then settles back over hundreds of ns, while the cells decide. The
  bench could not see it, since its drains sat at a fixed level. Fix: the bench
  steps its drains at the PCH rise (a kick of 35 to 47 mV at the five corners,
  13 to 28 mV on average over the first 200 ns), and puf_tilt couples
  NAND(PCH, tilt) to WLL through a 65 fF MIM capacitor, which brings that
  average to -7.0 to +2.5 mV. The screening runs of each step:

  | Tilt block | Run | Kept, least of the dies | Masked cells with the bracket above I_TILT_eff |
  |---|---|---|---|
  | five feed units, no compensation | `make screening` on 69fae99, 8 dies a corner | 211 (ff) | 2 to 20 a die |
  | sixteen feed units, no compensation | `make screening` on 85d6c43, 8 dies a corner | 214 (ff) | 3 to 17 a die at tt |
  | twenty feed units, compensation | `signoff sim` of screening at tt, 2 dies, work tree of 2026-12-25 | 237 | 0 |

  No kept cell flipped against its reference in either whole record (0 of
  8998 and 0 of 9103 kept cells). The record of the last step is
  doc/screening.md.
- The tilt bench's reference pass measured over times held in vectors of the
  first pass's plot, which `reset` removes, so the measure failed at ss. Fix:
  the window is kept in control-language variables set before the second pass.
- At ff and fs (85 C) the decoder's off word-line PMOS leak about 1.6 uA into
  the tilt rail through the drivers' pull-downs, more than the replica's own
  feed, so the tilt current at the corner itself is 4.3 nA at ff and 2.2 nA at
  fs in bracket units. Tilt enrollments run at generation, at 1.8 V and 25 C,
  where every process corner gives 1.10 to 1.19 nA, so this is left as it is.
  The model, which takes the corner's figure, stops on a tilt enrollment at ff
  and fs for every cell that no bisection step reversed, as its rule asks, so
  the logic bench holds the holds of its fs die low.
- The sequencer's first tilt synchroniser went unseen by its testbench, which
  moved the pin only well away from the sampling edge; a one-flop synchroniser
  passed. Fix: the testbench also moves the pin just after the edge that
  samples enroll. Icarus 13 needed several workarounds on the way (no output
  arguments on functions, no unpacked-array task arguments, lost arguments of
  forked automatic tasks, string parameters that do not pass down), each
  replaced by plainer code.

## Model

- The model took its phase from its pins afresh at every change, so the
  outputs of one clock edge arriving one by one passed through phases that
  the circuit never has. With PCH low before step[0] rose, it saw a second wake
  phase: it forgot the decided cells and drew the wake charge again. At the
  end of the reads, foot_on low before wake fell gave a ramp and a wake
  phase. In a tilt, a hold that fell with the PCH rise or fall but reached
  the model on the other side of PCH counted as a move inside precharge. The
  benches all connected the model straight to the sequencer's vectors, where
  every output of an edge changes in one step, so none showed it. In
  tb/puf_order_tb.sv (`signoff sim signoff/puf.toml logic`, commit a6a85fd),
  478 of 767 checks failed. Step 1 ps behind PCH or through bit nets served
  16 unknown words and 157.89 pJ against the direct copy's 138.69 pJ. Holds 1 ps
  behind PCH, and PCH 1 ps behind step in a tilt, served unknown words. The
  reverse port order read the right words at 163.51 pJ. Fix: the phase moves
  only on along the sequence, back to standby when wake falls and from read
  to latch when rd_en falls. Only standby and eq clear the cells. The holds
  are taken as they stand T_SKEW (5 ns) after the PCH rise, and only a move
  more than T_SKEW from either PCH edge counts. After it, 0 of 767 checks
  failed; the eight copies lay within 0.019 pJ of the direct one. The direct
  hookup's output was unchanged in every run compared: puf_model_tb with both
  committed parameter files and the example file, 50 enrollments at two seeds
  each, the tilt cases at all four codes with noise, the hold faults, the
  short-phase cases and the 14090 checks of puf_logic_tb.

- The model bench scales one schematic row's share by sixteen, so one row's
  own decisions weigh on the whole enrollment. In the CI run on a clean clone
  of 0ce8556 every second sample missed the transistors by more (12.7% to
  19.2% at tt, ff, sf and ss) than the first (0.6% to 4.5%), close to the
  row's 20%. Not mended yet: a block run with more rows, or the row share
  taken as the mean of several rows, would narrow it at some CPU cost.

- After the array moved to the front of every netlist, the model bench's two
  block runs (the bare periphery, and the periphery with one row) drew
  different periphery mismatch, since the row's devices came first in one of
  them. Their difference, taken sixteen times, then carried periphery noise:
  the model's phase currents swung between samples (wake 3.7 uA against
  -0.54 uA at tt) and its enrollment energy missed the transistors by 9.3% to
  11.3% at tt and 0.7% to 14.3% at fs (`signoff sim` of the model bench, tt
  and fs, two samples, work tree of 2026-12-25). Fix: in the block variants
  the row follows the periphery, so both runs draw the same periphery.

- The model bench's first enrollment of the macro and its per-cell resolve of
  the drawn array, at the same seed, disagreed in 122 and 127 of 256 cells (tt,
  two samples, work tree of 2026-12-24), as two independent dies would. ngspice
  draws each kit device's mismatch in netlist order: one extra transistor ahead
  of the array in the drawn uniqueness deck changed 124 of its 256 responses at
  tt, sample 1. A seed therefore names a die only together with its netlist.
  Fix: the model bench's per-cell resolve runs on the enrollment's own netlist,
  whose corner transient is the enrollment, and the kit devices ahead of the
  macro stand as in the readout bench (a test compares the two lists), so the
  model's die is the readout bench's die of the same seed. The resolve and
  resolve_drawn benches are other dies of the same seeds.
- The block runs first read the row after t_end, where the resolve bench's
  sources turn the macro off: VDDP collapsed after the first read, and the
  second read found SAE and the word line at -0.2 V. Fix: rd_en rises at the
  falling edge after the latch phase, as the sequencer raises it, and both
  reads end before the macro is turned off.
- The first parameter file had a negative static current in the latch phase
  (-2.3 uA) and a negative wake charge (-10.7 pC). ngspice's trapezoidal rule
  leaves a current that swings by about 18 uA from step to step across the
  supply's capacitance, and a window cut inside a step kept half of one swing;
  the wake tail also held the end of eq. Fix: every window ends on the run's
  own time points, and wake's static current is taken over its last three
  cycles, after eq.
- The block runs first took the standby current in the 10 ns before wake, at
  457 nA, still the start-up from 0 V. They now end with 1 us of standby with
  the clock stopped and GMIN lowered, and take the last 0.5 us; the figure
  there still falls as the latched row forgets its state (7 nA to 1 nA a row
  in the first microsecond, tt), so it is the current just after an
  enrollment and not the standby figure, which is the standby bench's. A
  running clock there cost 2,500 time points and 50 s of CPU.
- Icarus 13 took the wrong branch of a `case` on a string (`%cmp/u operand
  width mismatch`) and read line 3 of a parameter file as a `vdd` line. Fix:
  the reader uses an if-else chain of string compares. Icarus also reads x and
  z as digits in `%d`, and `$value$plusargs` only warns on text it cannot
  read, so `+enrollments=x` ran no enrollment and exited 0. Fix: plusargs are
  read as text and must give exactly one value, and the integer fields of a
  cell line are checked with `$isunknown`. Icarus 13 has no unpacked array
  parameters and no output arguments of functions. `$fscanf` cannot read
  `inf`, so the parameter file writes an open bracket as -1.

## CPU time of one run of each bench

Wall time of one run in the signoff run of 2026-12-23 (commit 46ab226), six
runs at a time on eight cores, each run on one thread. The whole run took
1801 s.

| Bench | Plan's budget | One run |
|---|---|---|
| resolve | 1.5 min | 0.9 min at tt (one pass), up to 2.9 min elsewhere |
| uniqueness | 2 min wall | 2.8 min wall, two seeds at a time |
| readout | 4 min | 7.7 to 9.3 min |
| rowread | 1 min | 0.9 min |
| standby | 1 min | 0.6 min |
| reenroll | none | 1.8 to 2.7 min |
| bias | none | 3 s |
| seqcheck | none | 6 s |

The readout bench misses its budget. With the co-simulated sequencer ngspice
takes about 3 time points a nanosecond all through the run, and each of its
3,500 devices carries its own copy of the kit's model; the print step does not
move it (1 ns and 5 ns gave 2,218 and 1,914 points for the first 600 ns), and
KLU took a third off the matrix time. Each run of the array also holds 2 to
3 GB of memory, so the machine takes about one run for each 3 GB: a first
attempt at twelve runs at once was ended by the kernel's out-of-memory killer. The Makefile sets the sign-off's parallel runs from the
free memory, and the uniqueness command runs two seeds at a time.

Measured on 2026-12-23 on a copy of the work tree with the extracted array
(user CPU seconds a run, one run at a time beside other jobs, about 25% noise):

- readout takes about 540 to 570 s at tt and ss, over its 4-minute budget.
  Without device bypass and on the extracted array each Newton iteration costs
  about 23 ms against 10 ms before. The run makes about 5,200 time points at
  4.6 iterations each, and about 17 points follow each of the bench clock's
  210 edges, because ngspice cuts the step to a tenth after every breakpoint.
  Neither the maximum step nor interp moves the count.
- resolve takes about 115 s at ss: 81 s in its five transients, 19 s in the
  eight .noise runs, the rest in parsing and control loops. More than half of
  each transient's points fall before the PCH edge, because the step is capped
  at 5 ns.
- Tried and not taken (first attempt at the readout's budget), each with its
  effect on the readout at tt: gear integration (slower, read energy 2.5 pJ
  lower), reltol 2e-3, chgtol 1e-13 and xmu 0.4 (the 64 to 400 ns charge moved
  13%, 8% and 3%), minbreak 150 ps (half the points, but the clock rang by 0.1
  V and 5 bits read wrong with xmu 0.45), a uic start (21% faster with bypass,
  wake energy 0.93 pJ lower). .noise aborts under KLU, so the noise runs keep
  the sparse solver.
- Found to hold the figures, and taken on 2026-12-24 (below): in resolve a 10
  ns step cap with trtol 3 (9% to 14% less CPU, g_min_v 0.3 mV higher,
  noise_flip_pct at ff 2.9% lower), and in readout convabsstep=10, which lifts
  XSPICE's 0.1 V limit on each Newton step of a bridge input (4% to 7% less
  CPU, energy within 0.16 pJ). A clock stimulus with fewer breakpoints and
  bypass from a sound start were the routes left, and were tried next.

### Cuts of 2026-12-24

The readout's 4-minute budget stays unmet after three attempts: solver options
on 2026-12-23 (above), then on 2026-12-24 the clock stimulus (breakpoint-free,
and 400 ps to 2 ns ramps through one or two buffers), and device bypass with
looser tolerances. The table has the figures of the last two.

Each figure below is the user CPU of one run of the readout bench at tt with no
mismatch on the extracted array. The deck came from `signoff sim
signoff/puf.toml readout --corner tt --samples 0` on the work tree of
2026-12-24 and was rerun by hand with one change at a time, three to six runs
at once on this machine. Energy is the row's figure in pJ.

| Change to the deck | CPU s | Time points | Energy | Result |
|---|---|---|---|---|
| none: 100 ps clock ramps, trtol 7 | 443 | 4,952 | 123.12 | wake phase 1.6 pJ high |
| trtol 1 | 603 | 7,891 | 121.29 | reference |
| reltol 1e-4 | 718 | 9,092 | 121.29 | reference |
| device bypass | 403 | 4,957 | 123.06 | |
| clock from a tanh of a sine, no breakpoints | 252 | 1,664 | 129.94 | 129 bits wrong |
| 1 ns clock ramps, convabsstep 10 | 340 | 3,747 | 124.87 | read phase 2.3 pJ high |
| 1 ns ramps through two buffers, trtol 3, convabsstep 10 | 488 | 5,004 | 121.47 | slower |
| 2 ns ramps through two buffers, trtol 3, convabsstep 10 | 557 | 5,228 | 121.82 | slower |
| 400 ps ramps, convabsstep 10 | 383 | 4,198 | 123.46 | wake phase high |
| 400 ps ramps, convabsstep 10, bypass | 314 | 4,210 | 123.32 | wake phase high |
| 400 ps ramps, convabsstep 10, bypass, trtol 3 | 353 | 5,130 | 122.05 | phases off by 0.5 to 0.8 pJ |
| 400 ps ramps, convabsstep 10, trtol 3 (taken) | 414 | 5,133 | 121.34 | within 0.05 pJ |
| the taken deck with abstol 1e-11, vntol 1e-5 or both | 446 to 454 | 5,132 | 121.34 | iterations 2% fewer |

- The readout energy came out 1.8 pJ high at trtol 7. Against the trtol 1 run,
  cycle 5 of the wake phase (100 to 120 ns) drew 4.81 pC against 3.90 pC: the
  header's wake-up surge rang, and a second surge of 1.25 mA at 117.3 ns has no
  counterpart in the reference. A charge meter (a current-controlled source
  into 1 pF) gave the same figure as the bench's integral, so the error is in
  the solution, not in the measurement. Fix: trtol 3 for the readout. The
  runs with mismatch moved much less. tt sample 2 of the CI run on 34818cd gave
  133.87 pJ at trtol 3, and its deck gave 134.06 pJ at trtol 7 and 133.75 pJ
  at trtol 1, run by hand on 2026-12-24. The CI run on 2f2378b had given
  133.88 pJ with the old clock at trtol 7.
- The breakpoint-free clock let ngspice cross whole clock edges in single 1 ns
  steps in the read phase, so the sense amplifiers saw no proper edge. A clock
  needs its breakpoints.
- Slow clock ramps reach the macro as slow edges through one buffer (250 to
  540 ps for a 1 ns ramp), and through two buffers cost more time than they
  save. The taken 400 ps ramp gives the macro a 110 ps edge.
- Bypass moves the energy of each phase by up to 1 pJ at tt and the ramp phase
  by 1 pJ at ss, against a 135 pJ target with a few pJ of margin. It stays off.
  The false operating point that first turned it off no longer appears at ss.
- The readout then took 414 s at tt, and about 480 s at ss and ff (`signoff sim`
  at ss and ff, two runs at once, 0 bits wrong at both). Its time follows the
  clock: about 15 points for each of the 210 clock edges, because ngspice cuts
  its step to a tenth at every breakpoint and at most doubles it afterwards,
  and 4.1 Newton iterations a point at about 19 ms each. Of its 402 s of
  transient, device evaluation took 267 s, the matrix factor 86 s, the time-step
  control 16 s, and the rest, the co-simulated sequencer and its bridges among
  it, about 27 s. It stays over its 4-minute budget.
- The resolve bench with a 10 ns step cap and trtol 3 gave the same figures at
  ss (noise_flips 0.5777% in both, g_min_v 0.1869 V against 0.1868 V) in 96 s a
  run against about 120 s. Of its 102 s at ss, the corner and reference
  transients took 19 and 18 s, the three bisection steps 28 s, the eight
  `.noise` runs 20 s (the sparse solver, since `.noise` aborts under KLU),
  parsing 7 s and the control loops 8 s. The drawn-array resolve takes the same
  step settings, which moved no decision at tt (splits within 0.43 mV).
- The row read bench spent 140 of its 185 s in the operating point at ss: each
  of its operating-point iterations takes 0.39 s against 14 ms in the
  transient, because ngspice clears the matrix row of each of the 528 `.ic`
  nodes by searching every node. Skipping the plain Newton start (noopiter)
  saves about 100 of those iterations with the same figures. Not taken:
  `.nodeset` instead of `.ic` (the cells lost their pattern), `.ic` on Q alone
  (631 iterations), and a `uic` start (cycle energy 2.62 pJ against 2.27 pJ).

### The model bench's 3-minute budget

The model bench misses its budget of 3 CPU minutes a run after three attempts,
each measured with `signoff sim signoff/puf.toml model --samples 2 -j 2` on the
work tree of 2026-12-24, two runs at once beside two to four other runs:

1. A per-cell resolve of the drawn array in the resolve circuit, then a
   separate clockless enrollment of the macro: about 280 s a run at tt (the
   resolve 190 s, the enrollment 66 s, the block runs 20 s), and the resolve
   alone 520 s at ss, where every noise operating point fell back to gmin
   stepping.
2. `option itl1=400` for the noise runs, which cut the resolve at ss to about
   227 s, and the enrollment's transient taken as the resolve's corner
   transient, which saves one transient and its loading (about 50 s).
3. Four noise cells in place of eight: 265 s a run at ss (block runs 20 s,
   loading and the enrollment transient 62 s, three bisection steps 98 s, four
   noise runs 77 s).

Two bisection steps would save about 30 s and coarsen every bracket by half;
two noise cells about 38 s. Neither was taken, since the first widens the model's
own law and the second halves the sample behind every sigma.

### The reenroll bench's 3-minute budget

The reenroll bench ran three enrollments of the extracted array one after the
other (fresh, from the complement, after a reset in the ramp), 288 s a run on
average and 354 s at most in the CI run on a clean clone of 719acbc. Each
enrollment began with an operating point at t = 0 that needed gmin stepping.

1. Each transient now starts from rest (`uic`, steps of up to 10 ns), as the
   model bench's enrollment does, and the complement run's .ic still sets Q and
   QB at t = 0 (a 2 ns check on the complement deck printed Q at 0.08 V and QB
   at 1.76 V in the first cells). One fresh enrollment at ss, sample 1, took
   54 s of CPU against 128 s from the operating point, with the same 256
   decisions and the split before the ramp within 0.45 mV (two ngspice runs
   side by side, beside a CI run, work tree of 2026-12-24).

   In the CI run on a clean clone of e5a56b1 the bench took 172 s a run on
   average and 181 s at most, with 0 errors in every sample, against 288 s and
   354 s on 719acbc. It now meets its plan's 180 s.

### The first CI run with the sequencer benches

The CI run on a clean clone of d83eb90 ended in failure after 61 minutes, for
two reasons. The loop gain row's out_of_reach held its three attempts as text,
where signoff takes each entry as the path of a record file. Fix: the records
are doc/loop_gain/attempt_1.md to attempt_3.md. scripts/cpu_table.py also
refused the logic and flow commands, which start no ngspice run. Fix: those two
benches are timed by their own command.log, and every other command still
fails if it leaves no ngspice run. Both were fixed in e5a56b1, whose clean-clone
run passed.

### The whole CI run

`.ci/run` took 3222 s on a clean clone of e5a56b1, over its 50-minute target,
where the same benches (reenroll aside) took 2658 s on a clone of 719acbc in an earlier run of the same day.
Every bench's runs took 10% to 32% longer per run (resolve 128 s against 98 s,
readout 590 s against 495 s), with the benches themselves unchanged but for the
end of eq, which moves no bench's run time by that much. A clone of d83eb90 on
the same machine an hour before took over 61 minutes, with two to three
extra ngspice runs of ours beside it for part of the time. The machine's speed
thus moves the total by more than the target's margin. The readout and the
model bench, a third of the CPU time, stay over their budgets after three
attempts each.

`.ci/run` took 6553 s on a clean clone of da01d2d (2026-12-25, exit 0), 109
of CI's 120 minutes: puf.toml ran 6396 s of wall time and 34,726 s measured
against 16,549 s projected. Every bench ran slower than on 0ce8556 (resolve
166 to 272 s a run against 184 s on average; readout 847 to 1142 s against
651 s), and two resolve runs at ss alone on the idle machine just after took
249 and 280 s, so the machine itself was about 1.4 times slower. signoff
starts the runs in the order of the rows, and sense_split, the last row,
started rowread's four other corners last: the sf run took 1134 s and ran
alone for its last 830 s. Fix: the project rows in signoff/puf.toml stand with
the longest runs first (rowread, reenroll, uniqueness_drawn, screening,
resolve_drawn, then the short benches). Replaying that run's measured run
times in the new order on six slots gives 5656 s of wall time against 6376 s.
On a clean clone of fc556e6, with the rows in that order and nothing else
changed, `.ci/run` took 5660 s (exit 0) on the same machine: puf.toml 5492 s
of wall time and 33,622 s measured.
