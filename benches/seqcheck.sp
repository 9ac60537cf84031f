Sequencer co-simulation, one enrollment and three reads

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
* after a rising edge and sampled at the next falling edge.
.param read_edge = {enroll_cycles + 6}
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
vrst rst_src 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk + 100p} {vdd})
venroll enroll_src 0 pwl(0 0 {3.2*tclk} 0 {3.2*tclk + 100p} {vdd}
+ {(read_edge + 3.2)*tclk} {vdd} {(read_edge + 3.2)*tclk + 100p} 0)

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

* SEQUENCER
xseq clk rst_n enroll row0 row1 row2 row3
+ wake bias_en eq pch step0 step1 step2 step3 step4 step5 step6 step7
+ foot_on rd_en a0 a1 a2 a3 done standby vddl 0 puf_seq_drv

.csparam tclk = {tclk}
.csparam vhalf = {vdd/2}
.csparam wake_cycles = {wake_cycles}
.csparam precharge_cycles = {precharge_cycles}
.csparam step_cycles = {step_cycles}
.csparam enroll_cycles = {enroll_cycles}

.tran 1n {(read_edge + 8)*tclk}

.control
save v(clk) v(wake) v(pch) v(step7) v(rd_en) v(done) v(standby) v(a0) v(a1) v(a2) v(a3)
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
print wake_delay pch_cycles step7_cycles rd_en_cycles rd_en_delay done_cycles standby_cycles
print row_read1 row_read2 row_read3
print seq_errors
.endc
