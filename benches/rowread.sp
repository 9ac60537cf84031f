* row read, clock edge to valid word
.include cells/puf_row.spice
.include cells/puf_array.spice

* SUPPLIES
* VDDP comes straight from the supply here, without the header, and the cells sit at full rail (VDDC and FTG at VDD, PCH low).
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}

* CONTROL SOURCES
* The clock rises at tclk/2 and every tclk after. rd_en and the address move 0.3 ns after a falling edge, as from the sequencer.
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vrd rd_src 0 pwl(0 0 {tclk+0.3n} 0 {tclk+0.4n} {vdd} {3*tclk+0.3n} {vdd} {3*tclk+0.4n} 0)
va0 a0_src 0 pwl(0 {vdd} {2*tclk+0.3n} {vdd} {2*tclk+0.4n} 0)
va1 a1_src 0 pwl(0 0 {2*tclk+0.3n} 0 {2*tclk+0.4n} {vdd})
va2 a2_src 0 {vdd}
va3 a3_src 0 0
veq eq_src 0 0
vsb sb_src 0 0

* INPUT BUFFERS
xbclk clk_src 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2
xbrd rd_src 0 0 vddl vddl rd_en sky130_fd_sc_hd__buf_2
xba0 a0_src 0 0 vddl vddl a0 sky130_fd_sc_hd__buf_2
xba1 a1_src 0 0 vddl vddl a1 sky130_fd_sc_hd__buf_2
xba2 a2_src 0 0 vddl vddl a2 sky130_fd_sc_hd__buf_2
xba3 a3_src 0 0 vddl vddl a3 sky130_fd_sc_hd__buf_2
xbeq eq_src 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xbsb sb_src 0 0 vddl vddl standby sky130_fd_sc_hd__buf_2

* ARRAY
xarr 0 vdd vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd 0 puf_array

* READ PERIPHERY
xdec a0 a1 a2 a3 rd_en clk eq wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 puf_decoder
xpre clk rd_en eq bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp 0 puf_blpre
xsck clk rd_en eq sae vddp 0 puf_senseclk
xs0 bl0 blb0 sae standby dout0 vddp 0 puf_sense
xs1 bl1 blb1 sae standby dout1 vddp 0 puf_sense
xs2 bl2 blb2 sae standby dout2 vddp 0 puf_sense
xs3 bl3 blb3 sae standby dout3 vddp 0 puf_sense
xs4 bl4 blb4 sae standby dout4 vddp 0 puf_sense
xs5 bl5 blb5 sae standby dout5 vddp 0 puf_sense
xs6 bl6 blb6 sae standby dout6 vddp 0 puf_sense
xs7 bl7 blb7 sae standby dout7 vddp 0 puf_sense
xs8 bl8 blb8 sae standby dout8 vddp 0 puf_sense
xs9 bl9 blb9 sae standby dout9 vddp 0 puf_sense
xs10 bl10 blb10 sae standby dout10 vddp 0 puf_sense
xs11 bl11 blb11 sae standby dout11 vddp 0 puf_sense
xs12 bl12 blb12 sae standby dout12 vddp 0 puf_sense
xs13 bl13 blb13 sae standby dout13 vddp 0 puf_sense
xs14 bl14 blb14 sae standby dout14 vddp 0 puf_sense
xs15 bl15 blb15 sae standby dout15 vddp 0 puf_sense

* WIRE ESTIMATES
* At 0.1 fF/um of metal: word line 16 cells x 5 um, bitline 16 cells x 4 um, SAE and the precharge
* gate lines 16 columns x 5 um, the decoder's row clock and equalise lines 16 rows x 4 um.
* Hierarchical names reach the lines inside the blocks.
cwl0 wl0 0 8f
cwl1 wl1 0 8f
cwl2 wl2 0 8f
cwl3 wl3 0 8f
cwl4 wl4 0 8f
cwl5 wl5 0 8f
cwl6 wl6 0 8f
cwl7 wl7 0 8f
cwl8 wl8 0 8f
cwl9 wl9 0 8f
cwl10 wl10 0 8f
cwl11 wl11 0 8f
cwl12 wl12 0 8f
cwl13 wl13 0 8f
cwl14 wl14 0 8f
cwl15 wl15 0 8f
cbl0 bl0 0 6.4f
cbl1 bl1 0 6.4f
cbl2 bl2 0 6.4f
cbl3 bl3 0 6.4f
cbl4 bl4 0 6.4f
cbl5 bl5 0 6.4f
cbl6 bl6 0 6.4f
cbl7 bl7 0 6.4f
cbl8 bl8 0 6.4f
cbl9 bl9 0 6.4f
cbl10 bl10 0 6.4f
cbl11 bl11 0 6.4f
cbl12 bl12 0 6.4f
cbl13 bl13 0 6.4f
cbl14 bl14 0 6.4f
cbl15 bl15 0 6.4f
cblb0 blb0 0 6.4f
cblb1 blb1 0 6.4f
cblb2 blb2 0 6.4f
cblb3 blb3 0 6.4f
cblb4 blb4 0 6.4f
cblb5 blb5 0 6.4f
cblb6 blb6 0 6.4f
cblb7 blb7 0 6.4f
cblb8 blb8 0 6.4f
cblb9 blb9 0 6.4f
cblb10 blb10 0 6.4f
cblb11 blb11 0 6.4f
cblb12 blb12 0 6.4f
cblb13 blb13 0 6.4f
cblb14 blb14 0 6.4f
cblb15 blb15 0 6.4f
csae sae 0 8f
cpg xpre.pg 0 8f
cclr xpre.clr 0 8f
crd xdec.rd 0 6.4f
ceqb xdec.eqb 0 6.4f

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
.ic v(xarr.xr5.xc0.q)={vdd} v(xarr.xr5.xc0.qb)=0 v(xarr.xr5.xc1.q)={vdd} v(xarr.xr5.xc1.qb)=0
+ v(xarr.xr5.xc2.q)=0 v(xarr.xr5.xc2.qb)={vdd} v(xarr.xr5.xc3.q)=0 v(xarr.xr5.xc3.qb)={vdd}
+ v(xarr.xr5.xc4.q)=0 v(xarr.xr5.xc4.qb)={vdd} v(xarr.xr5.xc5.q)=0 v(xarr.xr5.xc5.qb)={vdd}
+ v(xarr.xr5.xc6.q)={vdd} v(xarr.xr5.xc6.qb)=0 v(xarr.xr5.xc7.q)={vdd} v(xarr.xr5.xc7.qb)=0
+ v(xarr.xr5.xc8.q)={vdd} v(xarr.xr5.xc8.qb)=0 v(xarr.xr5.xc9.q)=0 v(xarr.xr5.xc9.qb)={vdd}
+ v(xarr.xr5.xc10.q)={vdd} v(xarr.xr5.xc10.qb)=0 v(xarr.xr5.xc11.q)=0 v(xarr.xr5.xc11.qb)={vdd}
+ v(xarr.xr5.xc12.q)=0 v(xarr.xr5.xc12.qb)={vdd} v(xarr.xr5.xc13.q)={vdd} v(xarr.xr5.xc13.qb)=0
+ v(xarr.xr5.xc14.q)=0 v(xarr.xr5.xc14.qb)={vdd} v(xarr.xr5.xc15.q)={vdd} v(xarr.xr5.xc15.qb)=0
.ic v(xarr.xr6.xc0.q)=0 v(xarr.xr6.xc0.qb)={vdd} v(xarr.xr6.xc1.q)=0 v(xarr.xr6.xc1.qb)={vdd}
+ v(xarr.xr6.xc2.q)={vdd} v(xarr.xr6.xc2.qb)=0 v(xarr.xr6.xc3.q)={vdd} v(xarr.xr6.xc3.qb)=0
+ v(xarr.xr6.xc4.q)={vdd} v(xarr.xr6.xc4.qb)=0 v(xarr.xr6.xc5.q)={vdd} v(xarr.xr6.xc5.qb)=0
+ v(xarr.xr6.xc6.q)=0 v(xarr.xr6.xc6.qb)={vdd} v(xarr.xr6.xc7.q)=0 v(xarr.xr6.xc7.qb)={vdd}
+ v(xarr.xr6.xc8.q)=0 v(xarr.xr6.xc8.qb)={vdd} v(xarr.xr6.xc9.q)={vdd} v(xarr.xr6.xc9.qb)=0
+ v(xarr.xr6.xc10.q)=0 v(xarr.xr6.xc10.qb)={vdd} v(xarr.xr6.xc11.q)={vdd} v(xarr.xr6.xc11.qb)=0
+ v(xarr.xr6.xc12.q)={vdd} v(xarr.xr6.xc12.qb)=0 v(xarr.xr6.xc13.q)=0 v(xarr.xr6.xc13.qb)={vdd}
+ v(xarr.xr6.xc14.q)={vdd} v(xarr.xr6.xc14.qb)=0 v(xarr.xr6.xc15.q)=0 v(xarr.xr6.xc15.qb)={vdd}
.ic v(xs0.out)=0 v(xs1.out)=0 v(xs2.out)={vdd} v(xs3.out)={vdd} v(xs4.out)={vdd} v(xs5.out)={vdd}
+ v(xs6.out)=0 v(xs7.out)=0 v(xs8.out)=0 v(xs9.out)={vdd} v(xs10.out)=0 v(xs11.out)={vdd}
+ v(xs12.out)={vdd} v(xs13.out)=0 v(xs14.out)={vdd} v(xs15.out)=0

.options klu
.tran 100p {3.5*tclk}

.control
save v(vdd) v(clk) v(sae) v(wl5) v(wl6)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xarr.xr5.xc0.q) v(xarr.xr5.xc0.qb) v(xarr.xr5.xc1.q) v(xarr.xr5.xc1.qb) v(xarr.xr5.xc2.q) v(xarr.xr5.xc2.qb) v(xarr.xr5.xc3.q) v(xarr.xr5.xc3.qb) v(xarr.xr5.xc4.q) v(xarr.xr5.xc4.qb) v(xarr.xr5.xc5.q) v(xarr.xr5.xc5.qb) v(xarr.xr5.xc6.q) v(xarr.xr5.xc6.qb) v(xarr.xr5.xc7.q) v(xarr.xr5.xc7.qb)
+ v(xarr.xr5.xc8.q) v(xarr.xr5.xc8.qb) v(xarr.xr5.xc9.q) v(xarr.xr5.xc9.qb) v(xarr.xr5.xc10.q) v(xarr.xr5.xc10.qb) v(xarr.xr5.xc11.q) v(xarr.xr5.xc11.qb) v(xarr.xr5.xc12.q) v(xarr.xr5.xc12.qb) v(xarr.xr5.xc13.q) v(xarr.xr5.xc13.qb) v(xarr.xr5.xc14.q) v(xarr.xr5.xc14.qb) v(xarr.xr5.xc15.q) v(xarr.xr5.xc15.qb)
+ v(xarr.xr6.xc0.q) v(xarr.xr6.xc0.qb) v(xarr.xr6.xc1.q) v(xarr.xr6.xc1.qb) v(xarr.xr6.xc2.q) v(xarr.xr6.xc2.qb) v(xarr.xr6.xc3.q) v(xarr.xr6.xc3.qb) v(xarr.xr6.xc4.q) v(xarr.xr6.xc4.qb) v(xarr.xr6.xc5.q) v(xarr.xr6.xc5.qb) v(xarr.xr6.xc6.q) v(xarr.xr6.xc6.qb) v(xarr.xr6.xc7.q) v(xarr.xr6.xc7.qb)
+ v(xarr.xr6.xc8.q) v(xarr.xr6.xc8.qb) v(xarr.xr6.xc9.q) v(xarr.xr6.xc9.qb) v(xarr.xr6.xc10.q) v(xarr.xr6.xc10.qb) v(xarr.xr6.xc11.q) v(xarr.xr6.xc11.qb) v(xarr.xr6.xc12.q) v(xarr.xr6.xc12.qb) v(xarr.xr6.xc13.q) v(xarr.xr6.xc13.qb) v(xarr.xr6.xc14.q) v(xarr.xr6.xc14.qb) v(xarr.xr6.xc15.q) v(xarr.xr6.xc15.qb)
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

* READS
let t_read = 0
let errors = 0
let split = 10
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
  meas tran w$read when v(wl$row)=$&half td=$&start rise=1 > /dev/null
  meas tran f$read when v(sae)=$&half td=$&start rise=1 > /dev/null
  if w$read - start gt wl_delay
    let wl_delay = w$read - start
  end
  if f$read - start gt sae_delay
    let sae_delay = f$read - start
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if word[$bit] gt 0.5
      set edge = rise
    else
      set edge = fall
    end
    meas tran t$read$bit when v(dout$bit)=$&half td=$&start $edge=1 > /dev/null
    if t$read$bit - start gt t_read
      let t_read = t$read$bit - start
    end
    meas tran b$read$bit find v(bl$bit) at=f$read > /dev/null
    meas tran c$read$bit find v(blb$bit) at=f$read > /dev/null
    let diff = (2*word[$bit] - 1)*(b$read$bit - c$read$bit)
    if diff lt split
      let split = diff
    end
    meas tran q$read$bit find v(dout$bit) at=$&sample > /dev/null
    let errors = errors + ((q$read$bit gt half) ne (word[$bit] gt 0.5))
    let cell = v(xarr.xr{$row}.xc{$bit}.q) - v(xarr.xr{$row}.xc{$bit}.qb)
    let flips = flips + ((cell[length(cell) - 1] gt 0) ne (word[$bit] gt 0.5))
  end
end

* FIGURES
let t_read_ns = t_read*1e9
let wl_ns = wl_delay*1e9
let sae_ns = sae_delay*1e9
let split_mv = split*1e3
echo "t_read_ns = $&t_read_ns"
echo "read_errors = $&errors"
echo "cell_flips = $&flips"
echo "split_mv = $&split_mv"
echo "wl_ns = $&wl_ns"
echo "sae_ns = $&sae_ns"
.endc

.end
