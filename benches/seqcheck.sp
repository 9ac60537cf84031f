Sequencer co-simulation, one enrollment and three reads, then a tilt enrollment toward 1

.include include/puf_timing.spi
.include include/puf_seq_cosim.spi

* SUPPLIES
* The drivers have a supply of their own, apart from the sequencer's VDDL.
vddl vddl 0 {vdd}
vdrive vdrive 0 {vdd}

* CLOCK, RESET, ENROLL AND ROW ADDRESS
* Rising clock edges at (n + 0.5) tclk. Reset is released at 1.2 tclk and
* enroll rises at 3.2 tclk, so wake rises at the sixth rising edge and the
* read phase starts at the falling edge read_edge. Each row address is set
* after a rising edge and sampled at the next falling edge. enroll falls at
* read_edge + 3.2 and rises again at tilt_enroll, with tilt[0] set a cycle
* ahead, so the second enrollment tilts toward 1 and wakes at tilt_enroll + 2.3.
.param read_edge = {enroll_cycles + 6}
.param tilt_enroll = {read_edge + 6.2}
.param tilt_wake = {tilt_enroll + 2.3}
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
vrst rst_src 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk + 100p} {vdd})
venroll enroll_src 0 pwl(0 0 {3.2*tclk} 0 {3.2*tclk + 100p} {vdd}
+ {(read_edge + 3.2)*tclk} {vdd} {(read_edge + 3.2)*tclk + 100p} 0
+ {tilt_enroll*tclk} 0 {tilt_enroll*tclk + 100p} {vdd})
vtilt0 tilt0_src 0 pwl(0 0 {(tilt_enroll - 1)*tclk} 0 {(tilt_enroll - 1)*tclk + 100p} {vdd})
vtilt1 tilt1_src 0 0

* rows 5, 10 and 3
vrow0 row0_src 0 pwl(0 {vdd} {(read_edge + 0.6)*tclk} {vdd} {(read_edge + 0.6)*tclk + 100p} 0
+ {(read_edge + 1.6)*tclk} 0 {(read_edge + 1.6)*tclk + 100p} {vdd})
vrow1 row1_src 0 pwl(0 0 {(read_edge + 0.6)*tclk} 0 {(read_edge + 0.6)*tclk + 100p} {vdd})
vrow2 row2_src 0 pwl(0 {vdd} {(read_edge + 0.6)*tclk} {vdd} {(read_edge + 0.6)*tclk + 100p} 0)
vrow3 row3_src 0 pwl(0 0 {(read_edge + 0.6)*tclk} 0 {(read_edge + 0.6)*tclk + 100p} {vdd}
+ {(read_edge + 1.6)*tclk} {vdd} {(read_edge + 1.6)*tclk + 100p} 0)

xclk clk_src 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
xrst rst_src 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2
xenroll enroll_src 0 0 vdrive vdrive enroll sky130_fd_sc_hd__buf_2
xrow0 row0_src 0 0 vdrive vdrive row0 sky130_fd_sc_hd__buf_2
xrow1 row1_src 0 0 vdrive vdrive row1 sky130_fd_sc_hd__buf_2
xrow2 row2_src 0 0 vdrive vdrive row2 sky130_fd_sc_hd__buf_2
xrow3 row3_src 0 0 vdrive vdrive row3 sky130_fd_sc_hd__buf_2
xtilt0 tilt0_src 0 0 vdrive vdrive tilt0 sky130_fd_sc_hd__buf_2
xtilt1 tilt1_src 0 0 vdrive vdrive tilt1 sky130_fd_sc_hd__buf_2

* SEQUENCER
xseq clk rst_n enroll row0 row1 row2 row3 tilt0 tilt1
+ wake bias_en eq pch step0 step1 step2 step3 step4 step5 step6 step7
+ foot_on rd_en a0 a1 a2 a3 done standby hold_bl hold_blb vddl 0 puf_seq_drv

.csparam tclk = {tclk}
.csparam vhalf = {vdd/2}
.csparam wake_cycles = {wake_cycles}
.csparam eq_cycles = {eq_cycles}
.csparam precharge_cycles = {precharge_cycles}
.csparam step_cycles = {step_cycles}
.csparam enroll_cycles = {enroll_cycles}
.csparam tilt_wake = {tilt_wake}

.tran 1n {(tilt_wake + wake_cycles + precharge_cycles + 2)*tclk}

.control
save v(clk) v(wake) v(eq) v(pch) v(step7) v(rd_en) v(done) v(standby) v(a0) v(a1) v(a2) v(a3)
+ v(hold_bl) v(hold_blb)
run

* EDGES
meas tran t_edge6 when v(clk)=$&vhalf rise=6
meas tran t_wake when v(wake)=$&vhalf rise=1
meas tran t_pch when v(pch)=$&vhalf rise=1
meas tran t_step7 when v(step7)=$&vhalf rise=1
meas tran t_rd_en when v(rd_en)=$&vhalf rise=1
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_standby when v(standby)=$&vhalf rise=1 td=$&t_rd_en
let t_before_rd_en = t_rd_en - tclk/2
meas tran t_fall_rd_en when v(clk)=$&vhalf fall=1 td=$&t_before_rd_en

* ADDRESS AT THE THREE READ EDGES
let t_read1 = t_rd_en + tclk/2
let t_read2 = t_read1 + tclk
let t_read3 = t_read2 + tclk
meas tran a0_read1 find v(a0) at=$&t_read1
meas tran a1_read1 find v(a1) at=$&t_read1
meas tran a2_read1 find v(a2) at=$&t_read1
meas tran a3_read1 find v(a3) at=$&t_read1
meas tran a0_read2 find v(a0) at=$&t_read2
meas tran a1_read2 find v(a1) at=$&t_read2
meas tran a2_read2 find v(a2) at=$&t_read2
meas tran a3_read2 find v(a3) at=$&t_read2
meas tran a0_read3 find v(a0) at=$&t_read3
meas tran a1_read3 find v(a1) at=$&t_read3
meas tran a2_read3 find v(a2) at=$&t_read3
meas tran a3_read3 find v(a3) at=$&t_read3
let row_read1 = (a0_read1 gt vhalf) + 2*(a1_read1 gt vhalf) + 4*(a2_read1 gt vhalf) + 8*(a3_read1 gt vhalf)
let row_read2 = (a0_read2 gt vhalf) + 2*(a1_read2 gt vhalf) + 4*(a2_read2 gt vhalf) + 8*(a3_read2 gt vhalf)
let row_read3 = (a0_read3 gt vhalf) + 2*(a1_read3 gt vhalf) + 4*(a2_read3 gt vhalf) + 8*(a3_read3 gt vhalf)

* TILT ENROLLMENT
* The first rise of each hold must come in the second enrollment.
meas tran t_wake2 when v(wake)=$&vhalf rise=2
meas tran t_eq_fall2 when v(eq)=$&vhalf fall=2
meas tran t_pch2 when v(pch)=$&vhalf rise=2
meas tran t_pch_fall2 when v(pch)=$&vhalf fall=2
meas tran t_bl_rise when v(hold_bl)=$&vhalf rise=1
meas tran t_bl_fall when v(hold_bl)=$&vhalf fall=1
meas tran t_blb_rise when v(hold_blb)=$&vhalf rise=1
meas tran t_blb_fall when v(hold_blb)=$&vhalf fall=1
let t_mid_pch2 = (t_pch2 + t_pch_fall2) / 2
let t_after = t_pch_fall2 + tclk
meas tran bl_mid find v(hold_bl) at=$&t_mid_pch2
meas tran blb_mid find v(hold_blb) at=$&t_mid_pch2
meas tran bl_after find v(hold_bl) at=$&t_after
meas tran blb_after find v(hold_blb) at=$&t_after

* CHECKS
* Edges are placed to within 0.25 ns of the cycle count, and a control
* follows its clock edge by less than 2 ns.
let slack = 0.25n
let wake_delay = t_wake - t_edge6
let pch_cycles = (t_pch - t_wake) / tclk
let step7_cycles = (t_step7 - t_pch) / tclk
let rd_en_cycles = (t_rd_en - t_wake) / tclk
let rd_en_delay = t_rd_en - t_fall_rd_en
let done_cycles = (t_done - t_rd_en) / tclk
let standby_cycles = (t_standby - t_rd_en) / tclk
let seq_errors = 0
let seq_errors = seq_errors + (wake_delay lt 0 or wake_delay gt 2n)
let seq_errors = seq_errors + (abs(t_pch - t_wake - wake_cycles*tclk) gt slack)
let seq_errors = seq_errors + (abs(t_step7 - t_pch - (precharge_cycles + 7*step_cycles)*tclk) gt slack)
let seq_errors = seq_errors + (abs(t_rd_en - t_wake - (enroll_cycles + 0.5)*tclk) gt slack)
let seq_errors = seq_errors + (rd_en_delay lt 0 or rd_en_delay gt 2n)
let seq_errors = seq_errors + (abs(t_done - t_rd_en - tclk) gt slack)
let seq_errors = seq_errors + (row_read1 ne 5) + (row_read2 ne 10) + (row_read3 ne 3)
* enroll falls 3.2 cycles after rd_en rises, and standby follows 2.3 cycles later
let seq_errors = seq_errors + (abs(t_standby - t_rd_en - 5.5*tclk) gt slack)
* toward 1, BLB is held from the end of eq to the PCH fall and BL to the PCH rise
let wake2_delay = t_wake2 - tilt_wake*tclk
let eq2_cycles = (t_eq_fall2 - t_wake2) / tclk
let pch2_cycles = (t_pch2 - t_wake2) / tclk
let precharge2_cycles = (t_pch_fall2 - t_pch2) / tclk
let blb_cycles = (t_blb_fall - t_blb_rise) / tclk
let bl_cycles = (t_bl_fall - t_bl_rise) / tclk
let seq_errors = seq_errors + (wake2_delay lt 0 or wake2_delay gt 2n)
let seq_errors = seq_errors + (abs(t_eq_fall2 - t_wake2 - eq_cycles*tclk) gt slack)
let seq_errors = seq_errors + (abs(t_pch2 - t_wake2 - wake_cycles*tclk) gt slack)
let seq_errors = seq_errors + (abs(t_pch_fall2 - t_pch2 - precharge_cycles*tclk) gt slack)
let seq_errors = seq_errors + (abs(t_blb_rise - t_eq_fall2) gt slack) + (abs(t_blb_fall - t_pch_fall2) gt slack)
let seq_errors = seq_errors + (abs(t_bl_rise - t_eq_fall2) gt slack) + (abs(t_bl_fall - t_pch2) gt slack)
let seq_errors = seq_errors + (bl_mid gt 0.1*vhalf) + (blb_mid lt 1.9*vhalf)
let seq_errors = seq_errors + (bl_after gt 0.1*vhalf) + (blb_after gt 0.1*vhalf)
print wake_delay pch_cycles step7_cycles rd_en_cycles rd_en_delay done_cycles standby_cycles
print row_read1 row_read2 row_read3
print wake2_delay eq2_cycles pch2_cycles precharge2_cycles blb_cycles bl_cycles
print bl_mid blb_mid bl_after blb_after
print seq_errors
.endc
