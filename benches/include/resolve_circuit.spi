* ARRAY
* First in the netlist, so that no periphery change moves a cell's mismatch draw.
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

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}                       $ sequencer logic supply, kept apart

* CONTROLS THROUGH KIT BUFFERS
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
xbclk clk_s 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
xbrd rd_en_s 0 0 vddl vddl rd_en sky130_fd_sc_hd__buf_2
xba addr_s 0 0 vddl vddl addr sky130_fd_sc_hd__buf_2
xbhold_bl hold_bl_s 0 0 vddl vddl hold_bl sky130_fd_sc_hd__buf_2
xbhold_blb hold_blb_s 0 0 vddl vddl hold_blb sky130_fd_sc_hd__buf_2

* BIAS CURRENT
* Bench bias current through a PMOS mirror on VDD, so an open pin rises to VDD and no further.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BLOCKS
xhdr wake step0 step1 step2 step3 step4 step5 step6 step7 vddc vddp vdd 0 puf_header
xbias ibias bias_en foot_on ftg vdd 0 puf_bias
xpch pch_en pch vddp 0 puf_pchdrv
xtilt hold_bl hold_blb ftg pch wll vddp vdd 0 puf_tilt
xdec addr addr addr addr rd_en clk eq wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wll vddp 0 puf_decoder
xpre clk rd_en eq hold_bl hold_blb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp 0 puf_blpre

* WIRE LOADS
.include benches/include/wire_loads.spi
xwa pch ftg vddc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 0 puf_array_wires
xwp pch ftg vddc vddp xpre.pg xpre.clr_bl xpre.clr_blb xpre.keep_bl xpre.keep_blb xdec.rd xdec.eqb wll 0 puf_periphery_wires
