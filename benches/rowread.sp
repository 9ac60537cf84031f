* row read, clock edge to valid word
.include cells/puf_row.spice
.include cells/puf_array.spice
.include cells/puf_macro.spice

* MACRO
* Controls in port order: wake, bias_en, eq, hold_bl, hold_blb, pch_en, step0 to step7, foot_on, rd_en,
* a0 to a3, standby.
xm clk high low low low low low high high high high high high high high high rd_en a0 a1 high low low ibias
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 puf_macro

* SUPPLIES
* Only vdd feeds the macro. VDDP comes through the header's periphery switch and
* FTG from the bias block, as in the read phase of an enrollment.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdrive vdrive 0 {vdd}

* BIAS CURRENT
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL SOURCES
* The clock rises at tclk/2 and every tclk after. rd_en and the address move 0.3 ns after a falling edge, as from the sequencer.
* The other controls hold the read phase: periphery and every cell supply segment on, FTG at VDD, PCH low.
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vrd rd_src 0 pwl(0 0 {tclk+0.3n} 0 {tclk+0.4n} {vdd} {3*tclk+0.3n} {vdd} {3*tclk+0.4n} 0)
va0 a0_src 0 pwl(0 {vdd} {2*tclk+0.3n} {vdd} {2*tclk+0.4n} 0)
va1 a1_src 0 pwl(0 0 {2*tclk+0.3n} 0 {2*tclk+0.4n} {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0

* INPUT BUFFERS
xbclk clk_src 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
xbrd rd_src 0 0 vddl vddl rd_en sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_2
xbhigh high_src 0 0 vddl vddl high sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vddl vddl low sky130_fd_sc_hd__buf_2

* WIRE LOADS
.include benches/include/wire_loads.spi
xwp xm.pch xm.ftg xm.vddc xm.vddp xm.xpre.pg xm.xpre.clr_bl xm.xpre.clr_blb xm.xpre.keep_bl xm.xpre.keep_blb xm.xdec.rd xm.xdec.eqb xm.wll 0 puf_periphery_wires
xws xm.sae 0 puf_sense_wires

* OUTPUT LOADS
cd0 dout0 0 20f
cd1 dout1 0 20f
cd2 dout2 0 20f
cd3 dout3 0 20f
cd4 dout4 0 20f
cd5 dout5 0 20f
cd6 dout6 0 20f
cd7 dout7 0 20f
cd8 dout8 0 20f
cd9 dout9 0 20f
cd10 dout10 0 20f
cd11 dout11 0 20f
cd12 dout12 0 20f
cd13 dout13 0 20f
cd14 dout14 0 20f
cd15 dout15 0 20f

* STORED WORDS
* Row 5 holds 0xA5C3 and row 6 its complement, so every bit toggles between the two reads.
* The output latches start at the complement of row 5 for the same reason.
.ic v(xm.xarr.xr5_xc0_q)={vdd} v(xm.xarr.xr5_xc0_qb)=0 v(xm.xarr.xr5_xc1_q)={vdd} v(xm.xarr.xr5_xc1_qb)=0
+ v(xm.xarr.xr5_xc2_q)=0 v(xm.xarr.xr5_xc2_qb)={vdd} v(xm.xarr.xr5_xc3_q)=0 v(xm.xarr.xr5_xc3_qb)={vdd}
+ v(xm.xarr.xr5_xc4_q)=0 v(xm.xarr.xr5_xc4_qb)={vdd} v(xm.xarr.xr5_xc5_q)=0 v(xm.xarr.xr5_xc5_qb)={vdd}
+ v(xm.xarr.xr5_xc6_q)={vdd} v(xm.xarr.xr5_xc6_qb)=0 v(xm.xarr.xr5_xc7_q)={vdd} v(xm.xarr.xr5_xc7_qb)=0
+ v(xm.xarr.xr5_xc8_q)={vdd} v(xm.xarr.xr5_xc8_qb)=0 v(xm.xarr.xr5_xc9_q)=0 v(xm.xarr.xr5_xc9_qb)={vdd}
+ v(xm.xarr.xr5_xc10_q)={vdd} v(xm.xarr.xr5_xc10_qb)=0 v(xm.xarr.xr5_xc11_q)=0 v(xm.xarr.xr5_xc11_qb)={vdd}
+ v(xm.xarr.xr5_xc12_q)=0 v(xm.xarr.xr5_xc12_qb)={vdd} v(xm.xarr.xr5_xc13_q)={vdd} v(xm.xarr.xr5_xc13_qb)=0
+ v(xm.xarr.xr5_xc14_q)=0 v(xm.xarr.xr5_xc14_qb)={vdd} v(xm.xarr.xr5_xc15_q)={vdd} v(xm.xarr.xr5_xc15_qb)=0
.ic v(xm.xarr.xr6_xc0_q)=0 v(xm.xarr.xr6_xc0_qb)={vdd} v(xm.xarr.xr6_xc1_q)=0 v(xm.xarr.xr6_xc1_qb)={vdd}
+ v(xm.xarr.xr6_xc2_q)={vdd} v(xm.xarr.xr6_xc2_qb)=0 v(xm.xarr.xr6_xc3_q)={vdd} v(xm.xarr.xr6_xc3_qb)=0
+ v(xm.xarr.xr6_xc4_q)={vdd} v(xm.xarr.xr6_xc4_qb)=0 v(xm.xarr.xr6_xc5_q)={vdd} v(xm.xarr.xr6_xc5_qb)=0
+ v(xm.xarr.xr6_xc6_q)=0 v(xm.xarr.xr6_xc6_qb)={vdd} v(xm.xarr.xr6_xc7_q)=0 v(xm.xarr.xr6_xc7_qb)={vdd}
+ v(xm.xarr.xr6_xc8_q)=0 v(xm.xarr.xr6_xc8_qb)={vdd} v(xm.xarr.xr6_xc9_q)={vdd} v(xm.xarr.xr6_xc9_qb)=0
+ v(xm.xarr.xr6_xc10_q)=0 v(xm.xarr.xr6_xc10_qb)={vdd} v(xm.xarr.xr6_xc11_q)={vdd} v(xm.xarr.xr6_xc11_qb)=0
+ v(xm.xarr.xr6_xc12_q)={vdd} v(xm.xarr.xr6_xc12_qb)=0 v(xm.xarr.xr6_xc13_q)=0 v(xm.xarr.xr6_xc13_qb)={vdd}
+ v(xm.xarr.xr6_xc14_q)={vdd} v(xm.xarr.xr6_xc14_qb)=0 v(xm.xarr.xr6_xc15_q)=0 v(xm.xarr.xr6_xc15_qb)={vdd}
* The other rows hold a checkerboard, so that no latch starts at its metastable point and
* draws a crowbar current that the read does not.
.ic v(xm.xarr.xr0_xc0_q)=0 v(xm.xarr.xr0_xc0_qb)={vdd} v(xm.xarr.xr0_xc1_q)={vdd} v(xm.xarr.xr0_xc1_qb)=0 v(xm.xarr.xr0_xc2_q)=0 v(xm.xarr.xr0_xc2_qb)={vdd} v(xm.xarr.xr0_xc3_q)={vdd} v(xm.xarr.xr0_xc3_qb)=0
+ v(xm.xarr.xr0_xc4_q)=0 v(xm.xarr.xr0_xc4_qb)={vdd} v(xm.xarr.xr0_xc5_q)={vdd} v(xm.xarr.xr0_xc5_qb)=0 v(xm.xarr.xr0_xc6_q)=0 v(xm.xarr.xr0_xc6_qb)={vdd} v(xm.xarr.xr0_xc7_q)={vdd} v(xm.xarr.xr0_xc7_qb)=0
+ v(xm.xarr.xr0_xc8_q)=0 v(xm.xarr.xr0_xc8_qb)={vdd} v(xm.xarr.xr0_xc9_q)={vdd} v(xm.xarr.xr0_xc9_qb)=0 v(xm.xarr.xr0_xc10_q)=0 v(xm.xarr.xr0_xc10_qb)={vdd} v(xm.xarr.xr0_xc11_q)={vdd} v(xm.xarr.xr0_xc11_qb)=0
+ v(xm.xarr.xr0_xc12_q)=0 v(xm.xarr.xr0_xc12_qb)={vdd} v(xm.xarr.xr0_xc13_q)={vdd} v(xm.xarr.xr0_xc13_qb)=0 v(xm.xarr.xr0_xc14_q)=0 v(xm.xarr.xr0_xc14_qb)={vdd} v(xm.xarr.xr0_xc15_q)={vdd} v(xm.xarr.xr0_xc15_qb)=0
.ic v(xm.xarr.xr1_xc0_q)={vdd} v(xm.xarr.xr1_xc0_qb)=0 v(xm.xarr.xr1_xc1_q)=0 v(xm.xarr.xr1_xc1_qb)={vdd} v(xm.xarr.xr1_xc2_q)={vdd} v(xm.xarr.xr1_xc2_qb)=0 v(xm.xarr.xr1_xc3_q)=0 v(xm.xarr.xr1_xc3_qb)={vdd}
+ v(xm.xarr.xr1_xc4_q)={vdd} v(xm.xarr.xr1_xc4_qb)=0 v(xm.xarr.xr1_xc5_q)=0 v(xm.xarr.xr1_xc5_qb)={vdd} v(xm.xarr.xr1_xc6_q)={vdd} v(xm.xarr.xr1_xc6_qb)=0 v(xm.xarr.xr1_xc7_q)=0 v(xm.xarr.xr1_xc7_qb)={vdd}
+ v(xm.xarr.xr1_xc8_q)={vdd} v(xm.xarr.xr1_xc8_qb)=0 v(xm.xarr.xr1_xc9_q)=0 v(xm.xarr.xr1_xc9_qb)={vdd} v(xm.xarr.xr1_xc10_q)={vdd} v(xm.xarr.xr1_xc10_qb)=0 v(xm.xarr.xr1_xc11_q)=0 v(xm.xarr.xr1_xc11_qb)={vdd}
+ v(xm.xarr.xr1_xc12_q)={vdd} v(xm.xarr.xr1_xc12_qb)=0 v(xm.xarr.xr1_xc13_q)=0 v(xm.xarr.xr1_xc13_qb)={vdd} v(xm.xarr.xr1_xc14_q)={vdd} v(xm.xarr.xr1_xc14_qb)=0 v(xm.xarr.xr1_xc15_q)=0 v(xm.xarr.xr1_xc15_qb)={vdd}
.ic v(xm.xarr.xr2_xc0_q)=0 v(xm.xarr.xr2_xc0_qb)={vdd} v(xm.xarr.xr2_xc1_q)={vdd} v(xm.xarr.xr2_xc1_qb)=0 v(xm.xarr.xr2_xc2_q)=0 v(xm.xarr.xr2_xc2_qb)={vdd} v(xm.xarr.xr2_xc3_q)={vdd} v(xm.xarr.xr2_xc3_qb)=0
+ v(xm.xarr.xr2_xc4_q)=0 v(xm.xarr.xr2_xc4_qb)={vdd} v(xm.xarr.xr2_xc5_q)={vdd} v(xm.xarr.xr2_xc5_qb)=0 v(xm.xarr.xr2_xc6_q)=0 v(xm.xarr.xr2_xc6_qb)={vdd} v(xm.xarr.xr2_xc7_q)={vdd} v(xm.xarr.xr2_xc7_qb)=0
+ v(xm.xarr.xr2_xc8_q)=0 v(xm.xarr.xr2_xc8_qb)={vdd} v(xm.xarr.xr2_xc9_q)={vdd} v(xm.xarr.xr2_xc9_qb)=0 v(xm.xarr.xr2_xc10_q)=0 v(xm.xarr.xr2_xc10_qb)={vdd} v(xm.xarr.xr2_xc11_q)={vdd} v(xm.xarr.xr2_xc11_qb)=0
+ v(xm.xarr.xr2_xc12_q)=0 v(xm.xarr.xr2_xc12_qb)={vdd} v(xm.xarr.xr2_xc13_q)={vdd} v(xm.xarr.xr2_xc13_qb)=0 v(xm.xarr.xr2_xc14_q)=0 v(xm.xarr.xr2_xc14_qb)={vdd} v(xm.xarr.xr2_xc15_q)={vdd} v(xm.xarr.xr2_xc15_qb)=0
.ic v(xm.xarr.xr3_xc0_q)={vdd} v(xm.xarr.xr3_xc0_qb)=0 v(xm.xarr.xr3_xc1_q)=0 v(xm.xarr.xr3_xc1_qb)={vdd} v(xm.xarr.xr3_xc2_q)={vdd} v(xm.xarr.xr3_xc2_qb)=0 v(xm.xarr.xr3_xc3_q)=0 v(xm.xarr.xr3_xc3_qb)={vdd}
+ v(xm.xarr.xr3_xc4_q)={vdd} v(xm.xarr.xr3_xc4_qb)=0 v(xm.xarr.xr3_xc5_q)=0 v(xm.xarr.xr3_xc5_qb)={vdd} v(xm.xarr.xr3_xc6_q)={vdd} v(xm.xarr.xr3_xc6_qb)=0 v(xm.xarr.xr3_xc7_q)=0 v(xm.xarr.xr3_xc7_qb)={vdd}
+ v(xm.xarr.xr3_xc8_q)={vdd} v(xm.xarr.xr3_xc8_qb)=0 v(xm.xarr.xr3_xc9_q)=0 v(xm.xarr.xr3_xc9_qb)={vdd} v(xm.xarr.xr3_xc10_q)={vdd} v(xm.xarr.xr3_xc10_qb)=0 v(xm.xarr.xr3_xc11_q)=0 v(xm.xarr.xr3_xc11_qb)={vdd}
+ v(xm.xarr.xr3_xc12_q)={vdd} v(xm.xarr.xr3_xc12_qb)=0 v(xm.xarr.xr3_xc13_q)=0 v(xm.xarr.xr3_xc13_qb)={vdd} v(xm.xarr.xr3_xc14_q)={vdd} v(xm.xarr.xr3_xc14_qb)=0 v(xm.xarr.xr3_xc15_q)=0 v(xm.xarr.xr3_xc15_qb)={vdd}
.ic v(xm.xarr.xr4_xc0_q)=0 v(xm.xarr.xr4_xc0_qb)={vdd} v(xm.xarr.xr4_xc1_q)={vdd} v(xm.xarr.xr4_xc1_qb)=0 v(xm.xarr.xr4_xc2_q)=0 v(xm.xarr.xr4_xc2_qb)={vdd} v(xm.xarr.xr4_xc3_q)={vdd} v(xm.xarr.xr4_xc3_qb)=0
+ v(xm.xarr.xr4_xc4_q)=0 v(xm.xarr.xr4_xc4_qb)={vdd} v(xm.xarr.xr4_xc5_q)={vdd} v(xm.xarr.xr4_xc5_qb)=0 v(xm.xarr.xr4_xc6_q)=0 v(xm.xarr.xr4_xc6_qb)={vdd} v(xm.xarr.xr4_xc7_q)={vdd} v(xm.xarr.xr4_xc7_qb)=0
+ v(xm.xarr.xr4_xc8_q)=0 v(xm.xarr.xr4_xc8_qb)={vdd} v(xm.xarr.xr4_xc9_q)={vdd} v(xm.xarr.xr4_xc9_qb)=0 v(xm.xarr.xr4_xc10_q)=0 v(xm.xarr.xr4_xc10_qb)={vdd} v(xm.xarr.xr4_xc11_q)={vdd} v(xm.xarr.xr4_xc11_qb)=0
+ v(xm.xarr.xr4_xc12_q)=0 v(xm.xarr.xr4_xc12_qb)={vdd} v(xm.xarr.xr4_xc13_q)={vdd} v(xm.xarr.xr4_xc13_qb)=0 v(xm.xarr.xr4_xc14_q)=0 v(xm.xarr.xr4_xc14_qb)={vdd} v(xm.xarr.xr4_xc15_q)={vdd} v(xm.xarr.xr4_xc15_qb)=0
.ic v(xm.xarr.xr7_xc0_q)={vdd} v(xm.xarr.xr7_xc0_qb)=0 v(xm.xarr.xr7_xc1_q)=0 v(xm.xarr.xr7_xc1_qb)={vdd} v(xm.xarr.xr7_xc2_q)={vdd} v(xm.xarr.xr7_xc2_qb)=0 v(xm.xarr.xr7_xc3_q)=0 v(xm.xarr.xr7_xc3_qb)={vdd}
+ v(xm.xarr.xr7_xc4_q)={vdd} v(xm.xarr.xr7_xc4_qb)=0 v(xm.xarr.xr7_xc5_q)=0 v(xm.xarr.xr7_xc5_qb)={vdd} v(xm.xarr.xr7_xc6_q)={vdd} v(xm.xarr.xr7_xc6_qb)=0 v(xm.xarr.xr7_xc7_q)=0 v(xm.xarr.xr7_xc7_qb)={vdd}
+ v(xm.xarr.xr7_xc8_q)={vdd} v(xm.xarr.xr7_xc8_qb)=0 v(xm.xarr.xr7_xc9_q)=0 v(xm.xarr.xr7_xc9_qb)={vdd} v(xm.xarr.xr7_xc10_q)={vdd} v(xm.xarr.xr7_xc10_qb)=0 v(xm.xarr.xr7_xc11_q)=0 v(xm.xarr.xr7_xc11_qb)={vdd}
+ v(xm.xarr.xr7_xc12_q)={vdd} v(xm.xarr.xr7_xc12_qb)=0 v(xm.xarr.xr7_xc13_q)=0 v(xm.xarr.xr7_xc13_qb)={vdd} v(xm.xarr.xr7_xc14_q)={vdd} v(xm.xarr.xr7_xc14_qb)=0 v(xm.xarr.xr7_xc15_q)=0 v(xm.xarr.xr7_xc15_qb)={vdd}
.ic v(xm.xarr.xr8_xc0_q)=0 v(xm.xarr.xr8_xc0_qb)={vdd} v(xm.xarr.xr8_xc1_q)={vdd} v(xm.xarr.xr8_xc1_qb)=0 v(xm.xarr.xr8_xc2_q)=0 v(xm.xarr.xr8_xc2_qb)={vdd} v(xm.xarr.xr8_xc3_q)={vdd} v(xm.xarr.xr8_xc3_qb)=0
+ v(xm.xarr.xr8_xc4_q)=0 v(xm.xarr.xr8_xc4_qb)={vdd} v(xm.xarr.xr8_xc5_q)={vdd} v(xm.xarr.xr8_xc5_qb)=0 v(xm.xarr.xr8_xc6_q)=0 v(xm.xarr.xr8_xc6_qb)={vdd} v(xm.xarr.xr8_xc7_q)={vdd} v(xm.xarr.xr8_xc7_qb)=0
+ v(xm.xarr.xr8_xc8_q)=0 v(xm.xarr.xr8_xc8_qb)={vdd} v(xm.xarr.xr8_xc9_q)={vdd} v(xm.xarr.xr8_xc9_qb)=0 v(xm.xarr.xr8_xc10_q)=0 v(xm.xarr.xr8_xc10_qb)={vdd} v(xm.xarr.xr8_xc11_q)={vdd} v(xm.xarr.xr8_xc11_qb)=0
+ v(xm.xarr.xr8_xc12_q)=0 v(xm.xarr.xr8_xc12_qb)={vdd} v(xm.xarr.xr8_xc13_q)={vdd} v(xm.xarr.xr8_xc13_qb)=0 v(xm.xarr.xr8_xc14_q)=0 v(xm.xarr.xr8_xc14_qb)={vdd} v(xm.xarr.xr8_xc15_q)={vdd} v(xm.xarr.xr8_xc15_qb)=0
.ic v(xm.xarr.xr9_xc0_q)={vdd} v(xm.xarr.xr9_xc0_qb)=0 v(xm.xarr.xr9_xc1_q)=0 v(xm.xarr.xr9_xc1_qb)={vdd} v(xm.xarr.xr9_xc2_q)={vdd} v(xm.xarr.xr9_xc2_qb)=0 v(xm.xarr.xr9_xc3_q)=0 v(xm.xarr.xr9_xc3_qb)={vdd}
+ v(xm.xarr.xr9_xc4_q)={vdd} v(xm.xarr.xr9_xc4_qb)=0 v(xm.xarr.xr9_xc5_q)=0 v(xm.xarr.xr9_xc5_qb)={vdd} v(xm.xarr.xr9_xc6_q)={vdd} v(xm.xarr.xr9_xc6_qb)=0 v(xm.xarr.xr9_xc7_q)=0 v(xm.xarr.xr9_xc7_qb)={vdd}
+ v(xm.xarr.xr9_xc8_q)={vdd} v(xm.xarr.xr9_xc8_qb)=0 v(xm.xarr.xr9_xc9_q)=0 v(xm.xarr.xr9_xc9_qb)={vdd} v(xm.xarr.xr9_xc10_q)={vdd} v(xm.xarr.xr9_xc10_qb)=0 v(xm.xarr.xr9_xc11_q)=0 v(xm.xarr.xr9_xc11_qb)={vdd}
+ v(xm.xarr.xr9_xc12_q)={vdd} v(xm.xarr.xr9_xc12_qb)=0 v(xm.xarr.xr9_xc13_q)=0 v(xm.xarr.xr9_xc13_qb)={vdd} v(xm.xarr.xr9_xc14_q)={vdd} v(xm.xarr.xr9_xc14_qb)=0 v(xm.xarr.xr9_xc15_q)=0 v(xm.xarr.xr9_xc15_qb)={vdd}
.ic v(xm.xarr.xr10_xc0_q)=0 v(xm.xarr.xr10_xc0_qb)={vdd} v(xm.xarr.xr10_xc1_q)={vdd} v(xm.xarr.xr10_xc1_qb)=0 v(xm.xarr.xr10_xc2_q)=0 v(xm.xarr.xr10_xc2_qb)={vdd} v(xm.xarr.xr10_xc3_q)={vdd} v(xm.xarr.xr10_xc3_qb)=0
+ v(xm.xarr.xr10_xc4_q)=0 v(xm.xarr.xr10_xc4_qb)={vdd} v(xm.xarr.xr10_xc5_q)={vdd} v(xm.xarr.xr10_xc5_qb)=0 v(xm.xarr.xr10_xc6_q)=0 v(xm.xarr.xr10_xc6_qb)={vdd} v(xm.xarr.xr10_xc7_q)={vdd} v(xm.xarr.xr10_xc7_qb)=0
+ v(xm.xarr.xr10_xc8_q)=0 v(xm.xarr.xr10_xc8_qb)={vdd} v(xm.xarr.xr10_xc9_q)={vdd} v(xm.xarr.xr10_xc9_qb)=0 v(xm.xarr.xr10_xc10_q)=0 v(xm.xarr.xr10_xc10_qb)={vdd} v(xm.xarr.xr10_xc11_q)={vdd} v(xm.xarr.xr10_xc11_qb)=0
+ v(xm.xarr.xr10_xc12_q)=0 v(xm.xarr.xr10_xc12_qb)={vdd} v(xm.xarr.xr10_xc13_q)={vdd} v(xm.xarr.xr10_xc13_qb)=0 v(xm.xarr.xr10_xc14_q)=0 v(xm.xarr.xr10_xc14_qb)={vdd} v(xm.xarr.xr10_xc15_q)={vdd} v(xm.xarr.xr10_xc15_qb)=0
.ic v(xm.xarr.xr11_xc0_q)={vdd} v(xm.xarr.xr11_xc0_qb)=0 v(xm.xarr.xr11_xc1_q)=0 v(xm.xarr.xr11_xc1_qb)={vdd} v(xm.xarr.xr11_xc2_q)={vdd} v(xm.xarr.xr11_xc2_qb)=0 v(xm.xarr.xr11_xc3_q)=0 v(xm.xarr.xr11_xc3_qb)={vdd}
+ v(xm.xarr.xr11_xc4_q)={vdd} v(xm.xarr.xr11_xc4_qb)=0 v(xm.xarr.xr11_xc5_q)=0 v(xm.xarr.xr11_xc5_qb)={vdd} v(xm.xarr.xr11_xc6_q)={vdd} v(xm.xarr.xr11_xc6_qb)=0 v(xm.xarr.xr11_xc7_q)=0 v(xm.xarr.xr11_xc7_qb)={vdd}
+ v(xm.xarr.xr11_xc8_q)={vdd} v(xm.xarr.xr11_xc8_qb)=0 v(xm.xarr.xr11_xc9_q)=0 v(xm.xarr.xr11_xc9_qb)={vdd} v(xm.xarr.xr11_xc10_q)={vdd} v(xm.xarr.xr11_xc10_qb)=0 v(xm.xarr.xr11_xc11_q)=0 v(xm.xarr.xr11_xc11_qb)={vdd}
+ v(xm.xarr.xr11_xc12_q)={vdd} v(xm.xarr.xr11_xc12_qb)=0 v(xm.xarr.xr11_xc13_q)=0 v(xm.xarr.xr11_xc13_qb)={vdd} v(xm.xarr.xr11_xc14_q)={vdd} v(xm.xarr.xr11_xc14_qb)=0 v(xm.xarr.xr11_xc15_q)=0 v(xm.xarr.xr11_xc15_qb)={vdd}
.ic v(xm.xarr.xr12_xc0_q)=0 v(xm.xarr.xr12_xc0_qb)={vdd} v(xm.xarr.xr12_xc1_q)={vdd} v(xm.xarr.xr12_xc1_qb)=0 v(xm.xarr.xr12_xc2_q)=0 v(xm.xarr.xr12_xc2_qb)={vdd} v(xm.xarr.xr12_xc3_q)={vdd} v(xm.xarr.xr12_xc3_qb)=0
+ v(xm.xarr.xr12_xc4_q)=0 v(xm.xarr.xr12_xc4_qb)={vdd} v(xm.xarr.xr12_xc5_q)={vdd} v(xm.xarr.xr12_xc5_qb)=0 v(xm.xarr.xr12_xc6_q)=0 v(xm.xarr.xr12_xc6_qb)={vdd} v(xm.xarr.xr12_xc7_q)={vdd} v(xm.xarr.xr12_xc7_qb)=0
+ v(xm.xarr.xr12_xc8_q)=0 v(xm.xarr.xr12_xc8_qb)={vdd} v(xm.xarr.xr12_xc9_q)={vdd} v(xm.xarr.xr12_xc9_qb)=0 v(xm.xarr.xr12_xc10_q)=0 v(xm.xarr.xr12_xc10_qb)={vdd} v(xm.xarr.xr12_xc11_q)={vdd} v(xm.xarr.xr12_xc11_qb)=0
+ v(xm.xarr.xr12_xc12_q)=0 v(xm.xarr.xr12_xc12_qb)={vdd} v(xm.xarr.xr12_xc13_q)={vdd} v(xm.xarr.xr12_xc13_qb)=0 v(xm.xarr.xr12_xc14_q)=0 v(xm.xarr.xr12_xc14_qb)={vdd} v(xm.xarr.xr12_xc15_q)={vdd} v(xm.xarr.xr12_xc15_qb)=0
.ic v(xm.xarr.xr13_xc0_q)={vdd} v(xm.xarr.xr13_xc0_qb)=0 v(xm.xarr.xr13_xc1_q)=0 v(xm.xarr.xr13_xc1_qb)={vdd} v(xm.xarr.xr13_xc2_q)={vdd} v(xm.xarr.xr13_xc2_qb)=0 v(xm.xarr.xr13_xc3_q)=0 v(xm.xarr.xr13_xc3_qb)={vdd}
+ v(xm.xarr.xr13_xc4_q)={vdd} v(xm.xarr.xr13_xc4_qb)=0 v(xm.xarr.xr13_xc5_q)=0 v(xm.xarr.xr13_xc5_qb)={vdd} v(xm.xarr.xr13_xc6_q)={vdd} v(xm.xarr.xr13_xc6_qb)=0 v(xm.xarr.xr13_xc7_q)=0 v(xm.xarr.xr13_xc7_qb)={vdd}
+ v(xm.xarr.xr13_xc8_q)={vdd} v(xm.xarr.xr13_xc8_qb)=0 v(xm.xarr.xr13_xc9_q)=0 v(xm.xarr.xr13_xc9_qb)={vdd} v(xm.xarr.xr13_xc10_q)={vdd} v(xm.xarr.xr13_xc10_qb)=0 v(xm.xarr.xr13_xc11_q)=0 v(xm.xarr.xr13_xc11_qb)={vdd}
+ v(xm.xarr.xr13_xc12_q)={vdd} v(xm.xarr.xr13_xc12_qb)=0 v(xm.xarr.xr13_xc13_q)=0 v(xm.xarr.xr13_xc13_qb)={vdd} v(xm.xarr.xr13_xc14_q)={vdd} v(xm.xarr.xr13_xc14_qb)=0 v(xm.xarr.xr13_xc15_q)=0 v(xm.xarr.xr13_xc15_qb)={vdd}
.ic v(xm.xarr.xr14_xc0_q)=0 v(xm.xarr.xr14_xc0_qb)={vdd} v(xm.xarr.xr14_xc1_q)={vdd} v(xm.xarr.xr14_xc1_qb)=0 v(xm.xarr.xr14_xc2_q)=0 v(xm.xarr.xr14_xc2_qb)={vdd} v(xm.xarr.xr14_xc3_q)={vdd} v(xm.xarr.xr14_xc3_qb)=0
+ v(xm.xarr.xr14_xc4_q)=0 v(xm.xarr.xr14_xc4_qb)={vdd} v(xm.xarr.xr14_xc5_q)={vdd} v(xm.xarr.xr14_xc5_qb)=0 v(xm.xarr.xr14_xc6_q)=0 v(xm.xarr.xr14_xc6_qb)={vdd} v(xm.xarr.xr14_xc7_q)={vdd} v(xm.xarr.xr14_xc7_qb)=0
+ v(xm.xarr.xr14_xc8_q)=0 v(xm.xarr.xr14_xc8_qb)={vdd} v(xm.xarr.xr14_xc9_q)={vdd} v(xm.xarr.xr14_xc9_qb)=0 v(xm.xarr.xr14_xc10_q)=0 v(xm.xarr.xr14_xc10_qb)={vdd} v(xm.xarr.xr14_xc11_q)={vdd} v(xm.xarr.xr14_xc11_qb)=0
+ v(xm.xarr.xr14_xc12_q)=0 v(xm.xarr.xr14_xc12_qb)={vdd} v(xm.xarr.xr14_xc13_q)={vdd} v(xm.xarr.xr14_xc13_qb)=0 v(xm.xarr.xr14_xc14_q)=0 v(xm.xarr.xr14_xc14_qb)={vdd} v(xm.xarr.xr14_xc15_q)={vdd} v(xm.xarr.xr14_xc15_qb)=0
.ic v(xm.xarr.xr15_xc0_q)={vdd} v(xm.xarr.xr15_xc0_qb)=0 v(xm.xarr.xr15_xc1_q)=0 v(xm.xarr.xr15_xc1_qb)={vdd} v(xm.xarr.xr15_xc2_q)={vdd} v(xm.xarr.xr15_xc2_qb)=0 v(xm.xarr.xr15_xc3_q)=0 v(xm.xarr.xr15_xc3_qb)={vdd}
+ v(xm.xarr.xr15_xc4_q)={vdd} v(xm.xarr.xr15_xc4_qb)=0 v(xm.xarr.xr15_xc5_q)=0 v(xm.xarr.xr15_xc5_qb)={vdd} v(xm.xarr.xr15_xc6_q)={vdd} v(xm.xarr.xr15_xc6_qb)=0 v(xm.xarr.xr15_xc7_q)=0 v(xm.xarr.xr15_xc7_qb)={vdd}
+ v(xm.xarr.xr15_xc8_q)={vdd} v(xm.xarr.xr15_xc8_qb)=0 v(xm.xarr.xr15_xc9_q)=0 v(xm.xarr.xr15_xc9_qb)={vdd} v(xm.xarr.xr15_xc10_q)={vdd} v(xm.xarr.xr15_xc10_qb)=0 v(xm.xarr.xr15_xc11_q)=0 v(xm.xarr.xr15_xc11_qb)={vdd}
+ v(xm.xarr.xr15_xc12_q)={vdd} v(xm.xarr.xr15_xc12_qb)=0 v(xm.xarr.xr15_xc13_q)=0 v(xm.xarr.xr15_xc13_qb)={vdd} v(xm.xarr.xr15_xc14_q)={vdd} v(xm.xarr.xr15_xc14_qb)=0 v(xm.xarr.xr15_xc15_q)=0 v(xm.xarr.xr15_xc15_qb)={vdd}
.ic v(xm.xsa0.out)=0 v(xm.xsa1.out)=0 v(xm.xsa2.out)={vdd} v(xm.xsa3.out)={vdd} v(xm.xsa4.out)={vdd} v(xm.xsa5.out)={vdd}
+ v(xm.xsa6.out)=0 v(xm.xsa7.out)=0 v(xm.xsa8.out)=0 v(xm.xsa9.out)={vdd} v(xm.xsa10.out)=0 v(xm.xsa11.out)={vdd}
+ v(xm.xsa12.out)={vdd} v(xm.xsa13.out)=0 v(xm.xsa14.out)={vdd} v(xm.xsa15.out)=0

* Skipping the plain Newton start saves about 100 operating-point iterations, each
* slowed by the 528 .ic nodes. The row's figures at ss did not move.
.options klu noopiter
.tran 100p {3.5*tclk}

.control
save v(vdd) i(vdd) v(clk) v(xm.sae) v(xm.wclk) v(xm.wl5) v(xm.wl6) v(xm.vddp)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xm.bl{$bit}) v(xm.blb{$bit}) v(dout{$bit})
  save v(xm.xarr.xr5_xc{$bit}_q) v(xm.xarr.xr5_xc{$bit}_qb) v(xm.xarr.xr6_xc{$bit}_q) v(xm.xarr.xr6_xc{$bit}_qb)
end
run

* EXPECTED WORDS
compose first values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let second = 1 - first
let half = 0.5*v(vdd)[0]

* CLOCK EDGES
* Read 1 starts at the second rising edge at the pins and read 2 at the third. Each word is sampled
* late in its cycle, after the falling edge has started the next precharge.
meas tran edge1 when v(clk)=$&half rise=2 > /dev/null
meas tran edge2 when v(clk)=$&half rise=3 > /dev/null
let period = edge2 - edge1

* ENERGY OF ONE READ CYCLE
* The first read and the precharge after it, from vdd.
meas tran cycle_charge integ i(vdd) from=$&edge1 to=$&edge2 > /dev/null
let cycle_pj = -1e12*cycle_charge*v(vdd)[0]

* READS
* The swing is the deepest bitline in each read against VDDP before the clock edge.
let t_read = 0
let errors = 0
let split = 10
let swing = 0
let wl_delay = 0
let sae_delay = 0
let flips = 0
foreach read 1 2
  if $read eq 1
    set row = 5
    let word = first
  else
    set row = 6
    let word = second
  end
  let start = edge$read
  let sample = start + 0.95*period
  let middle = start + 0.5*period
  meas tran w$read when v(xm.wl$row)=$&half td=$&start rise=1 > /dev/null
  meas tran f$read when v(xm.sae)=$&half td=$&start rise=1 > /dev/null
  meas tran p$read find v(xm.vddp) at=$&start > /dev/null
  if w$read - start gt wl_delay
    let wl_delay = w$read - start
  end
  if f$read - start gt sae_delay
    let sae_delay = f$read - start
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if word[$bit] gt 0.5
      set edge = rise
      set low = blb
    else
      set edge = fall
      set low = bl
    end
    meas tran t$read$bit when v(dout$bit)=$&half td=$&start $edge=1 > /dev/null
    if t$read$bit - start gt t_read
      let t_read = t$read$bit - start
    end
    meas tran b$read$bit find v(xm.bl$bit) at=f$read > /dev/null
    meas tran c$read$bit find v(xm.blb$bit) at=f$read > /dev/null
    let diff = (2*word[$bit] - 1)*(b$read$bit - c$read$bit)
    if diff lt split
      let split = diff
    end
    meas tran m$read$bit min v(xm.{$low}$bit) from=$&start to=$&middle > /dev/null
    if p$read - m$read$bit gt swing
      let swing = p$read - m$read$bit
    end
    meas tran q$read$bit find v(dout$bit) at=$&sample > /dev/null
    let errors = errors + ((q$read$bit gt half) ne (word[$bit] gt 0.5))
    let cell = v(xm.xarr.xr{$row}_xc{$bit}_q) - v(xm.xarr.xr{$row}_xc{$bit}_qb)
    let flips = flips + ((cell[length(cell) - 1] gt 0) ne (word[$bit] gt 0.5))
  end
end

* FIGURES
let t_read_ns = t_read*1e9
let wl_ns = wl_delay*1e9
let sae_ns = sae_delay*1e9
let split_mv = split*1e3
let swing_mv = swing*1e3
echo "t_read_ns = $&t_read_ns"
echo "read_errors = $&errors"
echo "cell_flips = $&flips"
echo "split_mv = $&split_mv"
echo "swing_mv = $&swing_mv"
echo "wl_ns = $&wl_ns"
echo "sae_ns = $&sae_ns"
echo "cycle_pj = $&cycle_pj"
.endc

.end
