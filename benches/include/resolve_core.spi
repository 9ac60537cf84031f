.include benches/include/puf_timing.spi
.include cells/puf_row.spice

* PHASE TIMES
.param t_wake = {2*tclk}
.param t_eq_end = {t_wake + eq_cycles*tclk}
.param t_pch = {t_wake + wake_cycles*tclk}
.param t_ramp = {t_pch + precharge_cycles*tclk}
.param t_latch = {t_ramp + ramp_steps*step_cycles*tclk}
.param t_end = {t_latch + latch_cycles*tclk + 2*tclk}
.param tedge = 0.2n
.csparam t_pre_end = {t_ramp}
.csparam t_stop = {t_end}
.csparam t_ftg_check = {t_pch}

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}                       $ sequencer logic supply, kept apart

* CONTROLS THROUGH KIT BUFFERS
* The dc value of each source is its precharge level, which the .op takes.
vwake_s wake_s 0 dc {vdd} ac 1 pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbwake wake_s 0 0 vddl vddl wake sky130_fd_sc_hd__buf_2
vbias_en_s bias_en_s 0 dc {vdd} pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_latch} {vdd} {t_latch+tedge} 0)
xbbias_en bias_en_s 0 0 vddl vddl bias_en sky130_fd_sc_hd__buf_2
veq_s eq_s 0 dc {0} pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_eq_end} {vdd} {t_eq_end+tedge} 0)
xbeq eq_s 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
vpch_en_s pch_en_s 0 dc {vdd} pwl(0 0 {t_pch} 0 {t_pch+tedge} {vdd} {t_ramp} {vdd} {t_ramp+tedge} 0)
xbpch_en pch_en_s 0 0 vddl vddl pch_en sky130_fd_sc_hd__buf_2
vstep0_s step0_s 0 dc {0} pwl(0 0 {t_ramp+0*tclk} 0 {t_ramp+0*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep0 step0_s 0 0 vddl vddl step0 sky130_fd_sc_hd__buf_2
vstep1_s step1_s 0 dc {0} pwl(0 0 {t_ramp+2*tclk} 0 {t_ramp+2*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep1 step1_s 0 0 vddl vddl step1 sky130_fd_sc_hd__buf_2
vstep2_s step2_s 0 dc {0} pwl(0 0 {t_ramp+4*tclk} 0 {t_ramp+4*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep2 step2_s 0 0 vddl vddl step2 sky130_fd_sc_hd__buf_2
vstep3_s step3_s 0 dc {0} pwl(0 0 {t_ramp+6*tclk} 0 {t_ramp+6*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep3 step3_s 0 0 vddl vddl step3 sky130_fd_sc_hd__buf_2
vstep4_s step4_s 0 dc {0} pwl(0 0 {t_ramp+8*tclk} 0 {t_ramp+8*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep4 step4_s 0 0 vddl vddl step4 sky130_fd_sc_hd__buf_2
vstep5_s step5_s 0 dc {0} pwl(0 0 {t_ramp+10*tclk} 0 {t_ramp+10*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep5 step5_s 0 0 vddl vddl step5 sky130_fd_sc_hd__buf_2
vstep6_s step6_s 0 dc {0} pwl(0 0 {t_ramp+12*tclk} 0 {t_ramp+12*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep6 step6_s 0 0 vddl vddl step6 sky130_fd_sc_hd__buf_2
vstep7_s step7_s 0 dc {0} pwl(0 0 {t_ramp+14*tclk} 0 {t_ramp+14*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbstep7 step7_s 0 0 vddl vddl step7 sky130_fd_sc_hd__buf_2
vfoot_on_s foot_on_s 0 dc {0} pwl(0 0 {t_latch} 0 {t_latch+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
xbfoot_on foot_on_s 0 0 vddl vddl foot_on sky130_fd_sc_hd__buf_2
vclk_s clk_s 0 0
xbclk clk_s 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
vrd_s rd_en_s 0 0
xbrd rd_en_s 0 0 vddl vddl rd_en sky130_fd_sc_hd__buf_2
vaddr_s addr_s 0 0
xba addr_s 0 0 vddl vddl addr sky130_fd_sc_hd__buf_2
* Bench bias current through a PMOS mirror on VDD, so an open pin rises to VDD and no further.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BLOCKS
xhdr wake step0 step1 step2 step3 step4 step5 step6 step7 vddc vddp vdd 0 puf_header
xbias ibias bias_en foot_on ftg vdd 0 puf_bias
xpch pch_en pch vddp 0 puf_pchdrv
xdec addr addr addr addr rd_en clk eq wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 puf_decoder
xpre clk rd_en eq bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp 0 puf_blpre
xr0 pch ftg vddc wl0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr1 pch ftg vddc wl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr2 pch ftg vddc wl2 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr3 pch ftg vddc wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr4 pch ftg vddc wl4 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr5 pch ftg vddc wl5 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr6 pch ftg vddc wl6 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr7 pch ftg vddc wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr8 pch ftg vddc wl8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr9 pch ftg vddc wl9 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr10 pch ftg vddc wl10 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr11 pch ftg vddc wl11 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr12 pch ftg vddc wl12 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr13 pch ftg vddc wl13 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr14 pch ftg vddc wl14 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row
xr15 pch ftg vddc wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_row

* WIRE LOADS
* Array about 80 um wide and 64 um tall, at 0.1 fF/um of metal: a row line 8 fF,
* a column line 6.4 fF, and the PCH, FTG and VDDC nets 16 rows plus a spine, 135 fF.
cw_pch pch 0 135f
cw_ftg ftg 0 135f
cw_vddc vddc 0 135f
cw_wl0 wl0 0 8f
cw_wl1 wl1 0 8f
cw_wl2 wl2 0 8f
cw_wl3 wl3 0 8f
cw_wl4 wl4 0 8f
cw_wl5 wl5 0 8f
cw_wl6 wl6 0 8f
cw_wl7 wl7 0 8f
cw_wl8 wl8 0 8f
cw_wl9 wl9 0 8f
cw_wl10 wl10 0 8f
cw_wl11 wl11 0 8f
cw_wl12 wl12 0 8f
cw_wl13 wl13 0 8f
cw_wl14 wl14 0 8f
cw_wl15 wl15 0 8f
cw_bl0 bl0 0 6.4f
cw_blb0 blb0 0 6.4f
cw_bl1 bl1 0 6.4f
cw_blb1 blb1 0 6.4f
cw_bl2 bl2 0 6.4f
cw_blb2 blb2 0 6.4f
cw_bl3 bl3 0 6.4f
cw_blb3 blb3 0 6.4f
cw_bl4 bl4 0 6.4f
cw_blb4 blb4 0 6.4f
cw_bl5 bl5 0 6.4f
cw_blb5 blb5 0 6.4f
cw_bl6 bl6 0 6.4f
cw_blb6 blb6 0 6.4f
cw_bl7 bl7 0 6.4f
cw_blb7 blb7 0 6.4f
cw_bl8 bl8 0 6.4f
cw_blb8 blb8 0 6.4f
cw_bl9 bl9 0 6.4f
cw_blb9 blb9 0 6.4f
cw_bl10 bl10 0 6.4f
cw_blb10 blb10 0 6.4f
cw_bl11 bl11 0 6.4f
cw_blb11 blb11 0 6.4f
cw_bl12 bl12 0 6.4f
cw_blb12 blb12 0 6.4f
cw_bl13 bl13 0 6.4f
cw_blb13 blb13 0 6.4f
cw_bl14 bl14 0 6.4f
cw_blb14 blb14 0 6.4f
cw_bl15 bl15 0 6.4f
cw_blb15 blb15 0 6.4f
