* Standby bench: power-up straight into standby, whole macro, bias current fed from VDD
.include cells/puf_row.spice
.include cells/puf_array.spice
.include cells/puf_macro.spice
.include benches/include/wire_loads.spi

* MACRO
xm clk low low low low low low low low low low low low low low low low low low low low standby ibias
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 vdd 0 puf_macro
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

* SUPPLIES
* vdd ramps up in 100 ns and feeds only the macro and the output branch of the bias
* mirror. The sequencer's outputs sit at their reset levels (standby high, every
* other control low), driven by kit buffers on their own supply.
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd})
vref vref 0 pwl(0 0 100n {vdd})

* BIAS CURRENT
* The mirror's output device sits on vdd, so whatever the open pin passes is counted.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vref vref sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS AT RESET
vlow low_src 0 0
xblow low_src 0 0 vddl vddl low sky130_fd_sc_hd__buf_2
xbhigh vddl 0 0 vddl vddl standby sky130_fd_sc_hd__buf_2
xbclk low_src 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* WIRE LOADS
xwp xm.pch xm.ftg xm.vddc xm.vddp xm.xpre.pg xm.xpre.clr_bl xm.xpre.clr_blb xm.xpre.keep_bl xm.xpre.keep_blb xm.xdec.rd xm.xdec.eqb xm.wll 0 puf_periphery_wires
xws xm.sae 0 puf_sense_wires

* GMIN
* ngspice's default GMIN of 1 pS carries about 2 pA across each pn junction at
* 1.95 V, some 5 nA over the array's 2592 n-well junctions, so it is lowered to
* 1 fS. abstol goes down with it so that junction currents of a few fA resolve.
.options gmin=1e-15 abstol=1e-15
.tran 10n 5u

.control
set noaskquit
save i(vdd) v(xm.vddc) v(xm.vddp) v(ibias)
run
meas tran i_avg avg i(vdd) from=3u to=5u
meas tran vddc_v find v(xm.vddc) at=5u
meas tran vddp_v find v(xm.vddp) at=5u
let i_standby_na = -1e9 * i_avg
echo "i_standby_na = $&i_standby_na"
echo "vddc_standby_v = $&vddc_v"
echo "vddp_standby_v = $&vddp_v"
.endc
.end
