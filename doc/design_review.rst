Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is a case they worked through by
hand. A second set of cases (R2) came from a later reading of the plan. The
identifiers are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - In the latch and read phases the replica's gate was FTG itself, so FTG at
       VDD put ten footer units at full Vgs and drew 0.5 to 2.5 mA.
     - High
     - A pass switch joins the replica to FTG in the bias state only; in the on
       state the replica is isolated and FTG is pulled to VDD.
     - The energy row (readout bench), and the bias bench, which prints the VDD
       current in each of the three states (project row bias_on_state, at most
       1 uA with FTG at VDD).
   * - DR-2
     - Standby at ff, 1.95 V, 85 C with ibias present: the off state shunted the
       1 uA bias current to VSS, against a 10 nA limit.
     - High
     - A series switch opens IBIAS in the off state, so the pin rises to the
       source's compliance.
     - The standby bench, which feeds IBIAS from VDD through a PMOS mirror, and
       the project row bias_off_pin (open pin current within 1 nA).
   * - DR-3
     - VDDC floated during precharge at ff and fs, 85 C, so P1 and P2 joined the
       decision at one temperature only; a latched array also held VDDC up after
       standby.
     - High
     - NMOS clamps hold VDDC at VSS from standby through precharge and VDDP at VSS
       in standby.
     - The project row vddc_clamped (resolve bench, VDDC at the end of precharge
       below 50 mV); the standby bench prints VDDC and VDDP in standby.
   * - DR-4
     - A re-enrollment or a reset in the middle of the ramp could inherit the
       previous state.
     - High
     - Supplies clamped in standby, and the cells emptied before every
       precharge (see R2-1). The loop-gain part of the fix does not hold in this
       kit (see R2-3).
     - The project row reenroll_errors (reenroll command at ss and ff). A reset
       in the ramp is covered in the sequencer bench (return to standby); its
       analog effect is a partly resolved start state, which the complement start
       of the reenroll command bounds.
   * - DR-5
     - At ss, 1.6 V, -20 C the precharge stack left the footer about 0.1 V, so
       the cell current followed the supply and not the bias.
     - Medium
     - The standard-threshold minimum PMOS and the 0.6 um NMOS pair leave V(G)
       at 0.187 V or more there (signoff run of 2026-12-23).
     - The project row footer_headroom (least V(G) of the array at the end of
       precharge, at least 0.15 V, every corner and seed).
   * - DR-6
     - With the noise rms at 0.09 of the split spread, all eight seeds pass the
       noise row at one corner with only about 2% probability.
     - High
     - 18 fF MIM capacitors on Q and QB. The estimate is at most 2.05% over five
       corners and eight seeds (signoff run of 2026-12-23).
     - The noise_flips row; the resolve bench prints sigma and the split spread.
   * - DR-7
     - rd_en from a rising-edge register cut the first and last reads at sf.
     - High
     - rd_en and addr_q change on the falling edge only; SAE is gated by rd_en at
       the input of its delay chain.
     - The readout bench checks every row; the sequencer bench checks that rd_en
       and addr_q move only on falling edges.
   * - DR-8
     - A dummy ring tied wholly to VSS shorts VDD through the shared n-well.
     - High
     - Dummy cells keep their bodies and wells on VDD.
     - In the schematic array now. LVS of the drawn array is not built yet and is
       listed as pending.
   * - DR-9
     - Junction leakage on the always-on n-well had no standby budget.
     - Medium
     - A 1 nA line in the budget, and drain and source areas on every device.
     - The standby bench.
   * - DR-10
     - The model's energy row compared the model with the block runs that set
       its parameters, so it could not fail.
     - Medium
     - The model bench holds the model to one transistor enrollment of the
       macro on the extracted array, at the same corner and seed, while the
       model's parameters come from block runs of their own.
     - The model_energy row (5 corners x 2 samples), and the planted fault
       bias_replica_units (tests/faults/bias_replica_units.patch), which drops
       two of the bias replica's ten units. On a patched copy the footer current
       went from 95.5 to 100.4 nA over the five corners to 119 to 125 nA at
       ss, tt and ff, and at tt the model bench's model_precharge_pj from 57.8 and 59.2 pJ (CI run
       on 719acbc) to 64.1 and 61.7 pJ (samples 1 and 2, `signoff sim` on the
       work tree of 2026-12-24). CI catches it with the footer_current row of
       the bias bench at every corner, a few seconds a run.
   * - DR-11
     - CI could not finish in 30 minutes on the plan's own run times.
     - Medium
     - A CPU budget for every bench; the tt resolve run is its own reference.
       The readout bench takes 8 to 9 minutes a run against its 4, and the whole
       run took 30 minutes on eight cores.
     - CI prints the wall time of each configuration; the time of one run of
       each bench is in doc/failures.md.
   * - DR-12
     - FTG barely settled within a 320 ns wake at ss.
     - Medium
     - Wake lasts 32 cycles.
     - The project row ftg_settled (FTG error at the precharge edge within 1%).
   * - R2-1
     - A latched cell keeps its old bit through precharge, because P3 only pulls
       up and N1 gets picoamps; a re-enrollment check against the fresh response
       cannot see it.
     - High
     - During the first 28 wake cycles (eq) every word line is high and the
       bitlines are cleared to VSS, so every cell starts precharge at Q = QB = 0.
     - The reenroll command starts every cell from the complement of its fresh
       response (set by .ic) and counts the bits that differ.
   * - R2-2
     - The extracted array never goes through the resolve and uniqueness benches,
       so a layout asymmetry between Q and QB would go unseen.
     - High
     - Resolve and uniqueness are to run on the extracted array as well, with the
       same seeds and limits.
     - Not built yet (no layout): listed as pending.
   * - R2-3
     - The precharge pair's loop gain is about one by structure, and a cell that
       latches passes the noise row.
     - High
     - Confirmed and worse in this kit: the loop gain is 1.4 to 2.6 (the PMOS
       subthreshold slope factor is near 2.3, the NMOS near 1.6), and lengthening
       N1 and N2 does not bring it under one. The pair latches during precharge,
       so the split at the end of precharge is no measure of the decision. The
       split and the noise are both taken at the balanced operating point, with a
       noiseless 1 MOhm probe across Q and QB that holds the gain below one for
       that operating point only.
     - The project row precharge_loop_gain (printed, unmet and listed) and
       decision_agreement_pct, the share of cells whose decision has the sign of
       their balanced split.
   * - R2-4
     - done meant 'words valid' before any row had been read.
     - Medium
     - done rises at the falling edge after the first read; with done high, the
       word at each rising clock edge belongs to the row address sampled 1.5
       cycles earlier.
     - The sequencer bench checks the rule; the readout bench captures the words
       by it.
   * - DR-13
     - The energy margin of 4 pJ rested on wire loads for a 5 x 4 um cell, which
       cannot hold two 3 x 3 um MIM capacitors; longer lines add about 6.5 pJ.
     - High
     - The cell was drawn first (7.68 x 6.35 um), and every bench on the
       schematic array takes the extracted line capacitances from one generated
       file (scripts/make_wire_loads.py). The readout, row read, standby and
       reenroll benches simulate the extracted array itself. The read path ends
       each word line once the sense amplifiers have fired, so a read no longer
       swings the bitlines fully. Design target 135 pJ at tt.
     - The energy row (readout bench on the extracted array, tt, two samples),
       with the target stated in the README.
   * - DR-14
     - The noise-flip estimate moved with the value of the analysis probe across
       Q and QB, took sigma from one cell, and used a split whose sign 4% to 10%
       of cells did not follow.
     - High
     - The estimate follows the decision each cell makes in the transient, with no
       probe setting its value; its method is stated in the README.
     - The noise_flips row (resolve bench), and `make noise-check`, a count with
       seeded transient noise at the worst corner, recorded in doc/noise_check.md.
   * - DR-15
     - The row read bench fed VDDP from an ideal source and loaded SAE with 8 fF,
       against the header's periphery switch and 80 fF in the macro.
     - Medium
     - The row read bench runs VDDP through the header and FTG from the bias block,
       with the macro's own wire loads.
     - row_read (ss) and sense_split (every corner).
   * - DR-16
     - CI took 70.6 minutes on a fresh clone on one machine, and the model, the
       extracted benches, the flow and the faults are still to come.
     - High
     - Partly fixed. The resolve bench lets its step grow to 10 ns at trtol 3
       and takes 96 s a run at ss. The readout bench runs at trtol 3 with 400 ps
       clock ramps and takes 414 s a run at tt, over its 4-minute budget after
       the attempts recorded in the failure notes. `.ci/run` took 2209 s on a
       clean clone of 34818cd, six runs at a time.
     - The wall and CPU time of each configuration printed by `.ci/run`, and the
       pending row cpu_time for the readout's budget.
   * - DR-17
     - A model built on each cell's split and sigma shows almost no noise flips:
       the pair regenerates during precharge, so the split is already a latched
       level, tens to hundreds of mV against a noise sigma under 1 mV.
     - High
     - The resolve post writes one line a cell to cell_figures.txt (response,
       the balancing current's bracket, the noise sigma referred to the same
       injection, the flip probability), and the model draws its noise against
       the balancing current, uniform in its bracket, by the same law.
     - The model bench prints model_noise_flip_pct beside the transistor
       estimate of the same corner and seed, and `make model-enrollments`
       sets 1000 enrollments against the Poisson-binomial law of the cells'
       probabilities (doc/model_enrollments.md).
   * - DR-18
     - The standby figure of 6.84 nA at ff, 1.95 V, 85 C was mostly ngspice's
       default GMIN, about 2 pA across each of the array's 2592 n-well
       junctions.
     - High
     - The standby bench lowers gmin and abstol to 1e-15 as the array's leakage
       bench does. The same run gives 2.06 nA, and the same deck gave 2.06 nA at
       abstol 1e-16 and 2.06 nA at gmin 1e-17 (5 pA less).
     - The standby row (ff), and the standby bench in the recorded crossings
       (`make crossings`), 1.72 to 2.00 nA.
   * - DR-19
     - With the model row, the logic, the flow and four faults, the whole
       `.ci/run` would come to about 44 to 52 minutes, close to CI's 120 on a
       machine twice as slow.
     - High
     - The model's transistor enrollment runs precharge and ramp with the clock
       held, and its transient is also the corner transient of the model's
       per-cell resolve, so the bench runs one large netlist. `.ci/run` prints
       a CPU table of each configuration, bench by bench, with the measured
       time beside runs times the budget in signoff/cpu_budget.tsv. The model
       bench misses its 3-minute budget (about 265 s a run at ss); the pending
       row cpu_time says so.
     - The CPU tables and the total that `.ci/run` prints, under 50 minutes on
       8 cores on a clean clone: 2658 s on a clean clone of 719acbc, with
       15,311 s measured in puf.toml against 15,291 s projected. With the logic
       bench, the flow and the four faults, 3222 s on a clean clone of e5a56b1
       (18,142 s measured against 15,804 s projected), over the target on a
       slower day of the same machine (failure notes, The whole CI run); the
       faults took 13 s and 9 s of it and the flow 149 s. The pending row
       cpu_time says so.
   * - DR-20
     - The tilt is a current sunk from one node, while the resolve bench's
       bracket is a floating current from QB to Q; a sunk current is worth half
       of itself in bracket units, so a window set in sunk current was off by
       two.
     - High
     - Every tilt figure is in bracket units, I_TILT_eff = I_sunk / 2, with the
       sunk current named as such. The window is 0.9 to 1.6 nA at 1.8 V and
       25 C of every process corner. The tilt bench's access drains step to
       the cell node's precharge level at the PCH rise, as in the array, and
       puf_tilt cancels the kick that this gives WLL (failure notes, Screening
       mode).
     - The tilt bench prints i_sunk_na and i_tilt_eff_na at every corner (rows
       tilt_current and wll_settled); the screening bench prints the mask beside
       the cells that the bisection brackets below I_TILT_eff; a model test
       holds a cell at [0.6, 1.2] nA under a sunk 1.5 nA to the reversals of
       0.75 nA.
   * - DR-21
     - The bisection stopped at 1.2 nA, below the tilt, so most cells had
       HIGH = -1 and a model that took LOW for them reversed nearly every cell
       under a tilt.
     - High
     - Four doubling steps from 0.3 nA (top 2.4 nA) in the resolve, drawn and
       model benches; a cell above the top keeps HIGH = -1 and is never
       reversed by a tilt inside it; a tilt above LOW of such a cell stops the
       model with an error.
     - Model tests (tests/test_model_tilt.py): LOW 2.4 nA, HIGH -1 under
       1.6 nA is never reversed; LOW 1.2 nA, HIGH -1 under 1.5 nA stops the
       model. The screening bench prints the mask size beside the bracketed
       count.
   * - DR-22
     - In a tilt precharge the shared precharge gate kept both precharge
       devices and the equaliser on against the held clear: BL at 0.1 to
       0.4 V, the tilt current 16 to 250 times low, and about 2.4 mA through
       the periphery switch.
     - High
     - puf_blpre has separate gates for the BL precharge, the BLB precharge
       and the equaliser, and separate clears; the sequencer's hold_bl and
       hold_blb hold the tilted side at VSS from the end of eq to the end of
       precharge and the other side until the PCH rise, so that neither node
       is charged through its access device before precharge. The sense clock
       keeps SAE high while either hold is high, so no sense latch pulls on a
       held bitline.
     - The column bench at ss, 1.6 V, -20 C and ff, 1.95 V, 85 C: rows
       tilt_held_bitline and tilt_free_bitline (each at most 5 mV), with the
       VDD current and the tilt enrollment's extra energy printed.
   * - DR-23
     - A reference frozen from one noisy normal enrollment, and t taken from
       eight seeds, do not bound the key's failure rate.
     - High
     - R is the agreed value of the two tilted enrollments at 1.8 V and
       25 C; t follows from the binomial tail at the pooled error rate of kept
       cells at the worst corner, measured on the screening record.
     - `make screening` (doc/screening.md), and the t-sizing code
       (puf/key_budget.py) with its tests on known tails.
   * - DR-24
     - ngspice draws mismatch in netlist order, and the decks placed periphery
       devices ahead of the array, so every periphery change moved every
       cell's draw.
     - Medium
     - Every deck, the macro and the decks that the command benches write put
       the array first.
     - tests/test_netlist_order.py reads every deck and include and the decks
       of the model, uniqueness and reenroll benches, and fails on any device
       ahead of the array.
   * - DR-25
     - Helper data not bound to the key make the extractor's fail flag an
       oracle on R.
     - High
     - Key and check are hashes of R with M and S under distinct prefixes.
     - Not built yet: the key extractor is on the pending list.
   * - DR-26
     - CI was at its time budget before the screening additions.
     - Medium
     - The whole-array screening at every corner is a recorded make target;
       CI runs one screening at tt on two seeds; the projected CPU table
       carries the new benches.
     - The CPU tables and the total that `.ci/run` prints.
