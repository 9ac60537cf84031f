* SUPPLIES
* Only vdd feeds the macro. The sequencer's buffers and the bench drivers have
* supplies of their own, so every charge the model takes is the macro's.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdrive vdrive 0 {vdd}

* BIAS CURRENT
* The mirror's output device sits on vdd, so the bias current is part of the macro's charge.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READ CONTROLS
* rd_en rises at the falling clock edge after the latch phase, as the sequencer
* raises it, and row 0 is read on each of read_cycles rising edges (at most two,
* since the controls turn the macro off a cycle after t_end). rd_en falls half a
* cycle before that, and the run goes on in standby for 1 us with the clock stopped,
* since each clock edge costs the run some twenty time points.
* With read_cycles = 0 the clock stays low and the run ends at t_end.
.param t_read = {t_latch + (latch_cycles + 0.5)*tclk}
.param t_read_end = {t_end + tclk/2}
.param t_model_stop = {read_cycles > 0 ? t_end + tclk + 1u : t_end}
vstandby_s standby_s 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+tedge} 0)
vrclk_s rclk_s 0 pulse(0 {read_cycles > 0 ? vdd : 0} {t_read + tclk/2} 100p 100p {tclk/2 - 100p} {tclk} {max(read_cycles, 1)})
vrrd_s rrd_s 0 pwl(0 0 {t_read} 0 {t_read+tedge} {read_cycles > 0 ? vdd : 0} {t_read_end} {read_cycles > 0 ? vdd : 0} {t_read_end+tedge} 0)

* CONTROLS THROUGH KIT BUFFERS
* ngspice draws each kit device's mismatch in netlist order. The macro comes first in both
* benches, and the kit devices after it stand exactly as in the readout bench: the mirror,
* the seven bench drivers, then the sequencer's output buffers. The same seed then gives
* the same die as there. Buffers the readout needs and this bench does not drive idle.
xbclk rclk_s 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
xbrst 0 0 0 vdrive vdrive rst_idle sky130_fd_sc_hd__buf_2
xbenroll 0 0 0 vdrive vdrive enroll_idle sky130_fd_sc_hd__buf_2
xbrow0 0 0 0 vdrive vdrive row0_idle sky130_fd_sc_hd__buf_2
xbrow1 0 0 0 vdrive vdrive row1_idle sky130_fd_sc_hd__buf_2
xbrow2 0 0 0 vdrive vdrive row2_idle sky130_fd_sc_hd__buf_2
xbrow3 0 0 0 vdrive vdrive row3_idle sky130_fd_sc_hd__buf_2
xbwake wake_s 0 0 vddl vddl wake sky130_fd_sc_hd__buf_2
xbbias_en bias_en_s 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2
xbeq eq_s 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xbpch_en pch_en_s 0 0 vddl vddl pch_en sky130_fd_sc_hd__buf_2
xbstep0 step0_s 0 0 vddl vddl step0 sky130_fd_sc_hd__buf_2
xbstep1 step1_s 0 0 vddl vddl step1 sky130_fd_sc_hd__buf_2
xbstep2 step2_s 0 0 vddl vddl step2 sky130_fd_sc_hd__buf_2
xbstep3 step3_s 0 0 vddl vddl step3 sky130_fd_sc_hd__buf_2
xbstep4 step4_s 0 0 vddl vddl step4 sky130_fd_sc_hd__buf_2
xbstep5 step5_s 0 0 vddl vddl step5 sky130_fd_sc_hd__buf_2
xbstep6 step6_s 0 0 vddl vddl step6 sky130_fd_sc_hd__buf_2
xbstep7 step7_s 0 0 vddl vddl step7 sky130_fd_sc_hd__buf_2
xbfoot_on foot_on_s 0 0 vddl vddl foot_on sky130_fd_sc_hd__buf_2
xbrd rrd_s 0 0 vddl vddl rd_en sky130_fd_sc_hd__buf_2
xba0 addr_s 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_2
xba1 addr_s 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_2
xba2 addr_s 0 0 vddl vddl a2 sky130_fd_sc_hd__buf_2
xba3 addr_s 0 0 vddl vddl a3 sky130_fd_sc_hd__buf_2
xbdone 0 0 0 vddl vddl done_idle sky130_fd_sc_hd__buf_2
xbstandby standby_s 0 0 vddl vddl standby sky130_fd_sc_hd__buf_2
xbhold_bl hold_bl_s 0 0 vddl vddl hold_bl sky130_fd_sc_hd__buf_2
xbhold_blb hold_blb_s 0 0 vddl vddl hold_blb sky130_fd_sc_hd__buf_2

* TIMES FOR THE CONTROL SECTIONS
.csparam t_wake_now = {t_wake}
.csparam t_pch_now = {t_pch}
.csparam t_ramp_now = {t_ramp}
.csparam t_latch_now = {t_latch}
.csparam t_end_now = {t_end}
.csparam t_read_now = {t_read}
.csparam t_stop_now = {t_model_stop}
.csparam tclk_now = {tclk}
.csparam reads = {read_cycles}
.csparam vdd_now = {vdd}

* OUTPUT LOADS
cload0 word0 0 20f
cload1 word1 0 20f
cload2 word2 0 20f
cload3 word3 0 20f
cload4 word4 0 20f
cload5 word5 0 20f
cload6 word6 0 20f
cload7 word7 0 20f
cload8 word8 0 20f
cload9 word9 0 20f
cload10 word10 0 20f
cload11 word11 0 20f
cload12 word12 0 20f
cload13 word13 0 20f
cload14 word14 0 20f
cload15 word15 0 20f

* WIRE LOADS
xwp xm.pch xm.ftg xm.vddc xm.vddp xm.xpre.pg xm.xpre.clr_bl xm.xpre.clr_blb xm.xpre.keep_bl xm.xpre.keep_blb xm.xdec.rd xm.xdec.eqb xm.wll 0 puf_periphery_wires
xws xm.sae 0 puf_sense_wires
