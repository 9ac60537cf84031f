* Readout bench: one enrollment and a 16-row read-out of the whole macro with its sequencer
.include cells/puf_row.spice
.include cells/puf_array.spice
.include cells/puf_macro.spice
.include benches/include/puf_timing.spi
.include benches/include/puf_seq_cosim.spi
.include benches/include/wire_loads.spi

* MACRO
* First in the netlist: ngspice draws mismatch in netlist order, so the array's draw
* never moves with a change to the bench or the periphery.
xm clk wake bias_en eq hold_bl hold_blb pch step0 step1 step2 step3 step4 step5 step6 step7 foot_on rd_en a0 a1 a2 a3 standby ibias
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
* Only vdd feeds the macro; the sequencer, its buffers and the bench drivers have
* supplies of their own, so the energy figure is the macro's alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vdrive vdrive 0 {vdd}

* BIAS CURRENT
* The mirror's output device sits on vdd, so the bias current is part of the macro's
* energy; its reference branch is the bench's.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK, RESET, ENROLL AND ROW ADDRESS
* Rising clock edges at (n + 0.5) tclk. Reset is released at 1.2 tclk and enroll rises
* at 3.2 tclk, so the read phase starts at falling edge read_edge. The row address
* counts up once a cycle from four cycles before the read phase, changing after each
* rising edge, so the 16 reads cover every row. It holds still before then, because
* the sequencer ignores it and every edge costs the run time steps.
.param read_edge = {enroll_cycles + 6}
.param t_stop = {(read_edge + 17.2)*tclk}
.param t_count = {(read_edge - 4)*tclk}
* The clock source ramps over 400 ps, centred where a 100 ps ramp would cross vdd/2.
* The buffer gives the macro a 110 ps edge, and the run takes 15% fewer time points,
* since ngspice cuts its step to a tenth of the last one at the end of every ramp.
vclk clk_src 0 pulse(0 {vdd} {tclk/2 - 150p} 400p 400p {tclk/2 - 400p} {tclk})
vrst rst_src 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk + 100p} {vdd})
venroll enroll_src 0 pwl(0 0 {3.2*tclk} 0 {3.2*tclk + 100p} {vdd})
vrow0 row0_src 0 pulse(0 {vdd} {t_count + 0.6*tclk} 100p 100p {tclk - 100p} {2*tclk})
vrow1 row1_src 0 pulse(0 {vdd} {t_count + 1.6*tclk} 100p 100p {2*tclk - 100p} {4*tclk})
vrow2 row2_src 0 pulse(0 {vdd} {t_count + 3.6*tclk} 100p 100p {4*tclk - 100p} {8*tclk})
vrow3 row3_src 0 pulse(0 {vdd} {t_count + 7.6*tclk} 100p 100p {8*tclk - 100p} {16*tclk})
xclk clk_src 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
xrst rst_src 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2
xenroll enroll_src 0 0 vdrive vdrive enroll sky130_fd_sc_hd__buf_2
xrow0 row0_src 0 0 vdrive vdrive row0 sky130_fd_sc_hd__buf_2
xrow1 row1_src 0 0 vdrive vdrive row1 sky130_fd_sc_hd__buf_2
xrow2 row2_src 0 0 vdrive vdrive row2 sky130_fd_sc_hd__buf_2
xrow3 row3_src 0 0 vdrive vdrive row3 sky130_fd_sc_hd__buf_2

* SEQUENCER
xseq clk rst_n enroll row0 row1 row2 row3 0 0
+ wake bias_en eq pch step0 step1 step2 step3 step4 step5 step6 step7
+ foot_on rd_en a0 a1 a2 a3 done standby hold_bl hold_blb vddl 0 puf_seq_drv

* WIRE LOADS
xwp xm.pch xm.ftg xm.vddc xm.vddp xm.xpre.pg xm.xpre.clr_bl xm.xpre.clr_blb xm.xpre.keep_bl xm.xpre.keep_blb xm.xdec.rd xm.xdec.eqb xm.wll 0 puf_periphery_wires
xws xm.sae 0 puf_sense_wires

.csparam tclk_now = {tclk}
.csparam vhalf = {vdd/2}
.csparam vdd_now = {vdd}
.csparam t_enroll = {3.2*tclk}
.csparam t_end = {t_stop}
.csparam t_readout_end = {(read_edge + 16.5)*tclk}

* SIMULATOR SETTINGS
* The time step may grow to 5 ns between clock edges. With any XSPICE device ngspice
* cuts trtol from 7 to 1, which doubled the time points. xtrtol sets 3: at 7 the
* wake-up surge rang and the energy came out 1.8 pJ high at tt against runs at
* trtol 1 or reltol 1e-4, at 3 it is within 0.05 pJ of them.
* convabsstep lifts XSPICE's 0.1 V limit on each Newton step of a bridge input.
* Device bypass stays off: it moves the energy of each phase by up to 1 pJ.
.options klu convabsstep=10
.tran 1n {t_stop} 0 5n

.control
set noaskquit
set xtrtol=3
save v(clk) v(done) v(pch) v(rd_en) v(row0) v(row1) v(row2) v(row3) i(vdd)
save v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9) v(word10) v(word11) v(word12) v(word13) v(word14) v(word15)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xm.xarr.xr{$r}_xc{$c}_q) v(xm.xarr.xr{$r}_xc{$c}_qb)
  end
end
run

* ENERGY ON THE MACRO SUPPLY
* From the enroll request to the capture edge of the sixteenth word.
meas tran charge_c integ i(vdd) from=$&t_enroll to=$&t_readout_end
let energy_pj = -1e12 * charge_c * vdd_now
echo "energy_pj = $&energy_pj"

* ENERGY BY PHASE
meas tran t_pch when v(pch)=$&vhalf rise=1
meas tran t_ramp when v(pch)=$&vhalf fall=1
meas tran t_read when v(rd_en)=$&vhalf rise=1
meas tran q_wake integ i(vdd) from=$&t_enroll to=$&t_pch
meas tran q_pre integ i(vdd) from=$&t_pch to=$&t_ramp
meas tran q_ramp integ i(vdd) from=$&t_ramp to=$&t_read
meas tran q_read integ i(vdd) from=$&t_read to=$&t_readout_end
let wake_pj = -1e12 * q_wake * vdd_now
let precharge_pj = -1e12 * q_pre * vdd_now
let ramp_pj = -1e12 * q_ramp * vdd_now
let read_pj = -1e12 * q_read * vdd_now
echo "wake_pj = $&wake_pj"
echo "precharge_pj = $&precharge_pj"
echo "ramp_pj = $&ramp_pj"
echo "read_pj = $&read_pj"

* WORDS AGAINST THE CELLS
* With done high, the word at a rising clock edge belongs to the row address
* sampled at the falling edge 1.5 cycles earlier. The cells are probed as they
* stand when rd_en rises, so a read that flips a cell counts as an error.
meas tran t_done when v(done)=$&vhalf rise=1
echo "# row col read cell" > words.txt
let bit_errors = 0
let reads = 0
let rows_seen = vector(16) * 0
let edges = floor(t_end / tclk_now + 0.5)
let edge = 1
while edge le edges
  meas tran t_cap when v(clk)=$&vhalf rise=$&edge
  if t_cap gt t_done
    let t_sample = t_cap - 1.5 * tclk_now
    let row = 0
    let weight = 1
    foreach a row0 row1 row2 row3
      meas tran level find v({$a}) at=$&t_sample
      if level gt vhalf
        let row = row + weight
      end
      let weight = 2 * weight
    end
    set row_now = "$&row"
    let rows_seen[row] = 1
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran word_now find v(word{$c}) at=$&t_cap
      meas tran q_now find v(xm.xarr.xr{$row_now}_xc{$c}_q) at=$&t_read
      meas tran qb_now find v(xm.xarr.xr{$row_now}_xc{$c}_qb) at=$&t_read
      let expected = (q_now gt qb_now)
      let read_bit = (word_now gt vhalf)
      if expected ne read_bit
        let bit_errors = bit_errors + 1
      end
      echo "$&row $c $&read_bit $&expected" >> words.txt
    end
    let reads = reads + 1
  end
  let edge = edge + 1
end
let rows_missed = 16 - 16 * mean(rows_seen)
echo "reads = $&reads"
echo "rows_missed = $&rows_missed"
let bit_errors = bit_errors + 16 * rows_missed
echo "bit_errors = $&bit_errors"
.endc
.end
