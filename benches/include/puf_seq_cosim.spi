.subckt puf_seq_drv CLK RST_N ENROLL ROW_A0 ROW_A1 ROW_A2 ROW_A3 TILT0 TILT1
+ WAKE BIAS_EN EQ PCH STEP0 STEP1 STEP2 STEP3 STEP4 STEP5 STEP6 STEP7
+ FOOT_ON RD_EN A0 A1 A2 A3 DONE STANDBY HOLD_BL HOLD_BLB VDDL VSS

* INPUT BRIDGES
* The bridge levels follow the corner's vdd, so VDDL must be driven at vdd.
asample [%vd(CLK VSS) %vd(RST_N VSS) %vd(ENROLL VSS)
+ %vd(ROW_A0 VSS) %vd(ROW_A1 VSS) %vd(ROW_A2 VSS) %vd(ROW_A3 VSS)
+ %vd(TILT0 VSS) %vd(TILT1 VSS)]
+ [clk_d rst_n_d enroll_d row0_d row1_d row2_d row3_d tilt0_d tilt1_d] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* SEQUENCER
* build/sim/puf_seq_cosim.vvp must be compiled before the run. Node order is
* the bit order of the wrapper's vectors, and the delay stands for the
* clock-to-output time of a kit flip-flop at typical.
aseq [clk_d rst_n_d enroll_d row0_d row1_d row2_d row3_d tilt0_d tilt1_d]
+ [wake_d bias_en_d eq_d pch_d step0_d step1_d step2_d step3_d step4_d step5_d step6_d step7_d
+ foot_on_d rd_en_d a0_d a1_d a2_d a3_d done_d standby_d hold_bl_d hold_blb_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/puf_seq_cosim.vvp"] delay=350p

* OUTPUT BRIDGES
aout [wake_d bias_en_d eq_d pch_d step0_d step1_d step2_d step3_d step4_d step5_d step6_d step7_d
+ foot_on_d rd_en_d a0_d a1_d a2_d a3_d done_d standby_d hold_bl_d hold_blb_d]
+ [%vd(wake_a VSS) %vd(bias_en_a VSS) %vd(eq_a VSS) %vd(pch_a VSS)
+ %vd(step0_a VSS) %vd(step1_a VSS) %vd(step2_a VSS) %vd(step3_a VSS)
+ %vd(step4_a VSS) %vd(step5_a VSS) %vd(step6_a VSS) %vd(step7_a VSS)
+ %vd(foot_on_a VSS) %vd(rd_en_a VSS) %vd(a0_a VSS) %vd(a1_a VSS) %vd(a2_a VSS) %vd(a3_a VSS)
+ %vd(done_a VSS) %vd(standby_a VSS) %vd(hold_bl_a VSS) %vd(hold_blb_a VSS)] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xwake wake_a VSS VSS VDDL VDDL WAKE sky130_fd_sc_hd__buf_2
xbias_en bias_en_a VSS VSS VDDL VDDL BIAS_EN sky130_fd_sc_hd__buf_2
xeq eq_a VSS VSS VDDL VDDL EQ sky130_fd_sc_hd__buf_2
xpch pch_a VSS VSS VDDL VDDL PCH sky130_fd_sc_hd__buf_2
xstep0 step0_a VSS VSS VDDL VDDL STEP0 sky130_fd_sc_hd__buf_2
xstep1 step1_a VSS VSS VDDL VDDL STEP1 sky130_fd_sc_hd__buf_2
xstep2 step2_a VSS VSS VDDL VDDL STEP2 sky130_fd_sc_hd__buf_2
xstep3 step3_a VSS VSS VDDL VDDL STEP3 sky130_fd_sc_hd__buf_2
xstep4 step4_a VSS VSS VDDL VDDL STEP4 sky130_fd_sc_hd__buf_2
xstep5 step5_a VSS VSS VDDL VDDL STEP5 sky130_fd_sc_hd__buf_2
xstep6 step6_a VSS VSS VDDL VDDL STEP6 sky130_fd_sc_hd__buf_2
xstep7 step7_a VSS VSS VDDL VDDL STEP7 sky130_fd_sc_hd__buf_2
xfoot_on foot_on_a VSS VSS VDDL VDDL FOOT_ON sky130_fd_sc_hd__buf_2
xrd_en rd_en_a VSS VSS VDDL VDDL RD_EN sky130_fd_sc_hd__buf_2
xa0 a0_a VSS VSS VDDL VDDL A0 sky130_fd_sc_hd__buf_2
xa1 a1_a VSS VSS VDDL VDDL A1 sky130_fd_sc_hd__buf_2
xa2 a2_a VSS VSS VDDL VDDL A2 sky130_fd_sc_hd__buf_2
xa3 a3_a VSS VSS VDDL VDDL A3 sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDDL VDDL DONE sky130_fd_sc_hd__buf_2
xstandby standby_a VSS VSS VDDL VDDL STANDBY sky130_fd_sc_hd__buf_2
xhold_bl hold_bl_a VSS VSS VDDL VDDL HOLD_BL sky130_fd_sc_hd__buf_2
xhold_blb hold_blb_a VSS VSS VDDL VDDL HOLD_BLB sky130_fd_sc_hd__buf_2
.ends
