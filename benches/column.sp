* One-column bench: bitline levels, supply current and energy of the tilt enrollments
.include benches/include/puf_timing.spi
.include benches/include/resolve_controls.spi
.include benches/include/wire_loads.spi

* COLUMN 0
* Sixteen schematic cells, one a word line, first in the netlist as the array is.
xc0 pch ftg vddc wl0 bl0 blb0 vdd 0 puf_cell
xc1 pch ftg vddc wl1 bl0 blb0 vdd 0 puf_cell
xc2 pch ftg vddc wl2 bl0 blb0 vdd 0 puf_cell
xc3 pch ftg vddc wl3 bl0 blb0 vdd 0 puf_cell
xc4 pch ftg vddc wl4 bl0 blb0 vdd 0 puf_cell
xc5 pch ftg vddc wl5 bl0 blb0 vdd 0 puf_cell
xc6 pch ftg vddc wl6 bl0 blb0 vdd 0 puf_cell
xc7 pch ftg vddc wl7 bl0 blb0 vdd 0 puf_cell
xc8 pch ftg vddc wl8 bl0 blb0 vdd 0 puf_cell
xc9 pch ftg vddc wl9 bl0 blb0 vdd 0 puf_cell
xc10 pch ftg vddc wl10 bl0 blb0 vdd 0 puf_cell
xc11 pch ftg vddc wl11 bl0 blb0 vdd 0 puf_cell
xc12 pch ftg vddc wl12 bl0 blb0 vdd 0 puf_cell
xc13 pch ftg vddc wl13 bl0 blb0 vdd 0 puf_cell
xc14 pch ftg vddc wl14 bl0 blb0 vdd 0 puf_cell
xc15 pch ftg vddc wl15 bl0 blb0 vdd 0 puf_cell

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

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
* Bench bias current through a PMOS mirror on VDD, as in the resolve bench.
iref ibias_ref 0 {ibias}
xmref ibias_ref ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout ibias ibias_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PERIPHERY
xhdr wake step0 step1 step2 step3 step4 step5 step6 step7 vddc vddp vdd 0 puf_header
xbias ibias bias_en foot_on ftg vdd 0 puf_bias
xpch pch_en pch vddp 0 puf_pchdrv
xtilt hold_bl hold_blb ftg pch wll vddp vdd 0 puf_tilt
xdec addr addr addr addr rd_en clk eq wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wll vddp 0 puf_decoder
xpre clk rd_en eq hold_bl hold_blb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp 0 puf_blpre

* WIRE LOADS
* The array's lines at their full length, so the drivers see the whole array's wire.
xwa pch ftg vddc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 0 puf_array_wires
xwp pch ftg vddc vddp xpre.pg xpre.clr_bl xpre.clr_blb xpre.keep_bl xpre.keep_blb xdec.rd xdec.eqb wll 0 puf_periphery_wires

.csparam t_eq_end_now = {t_eq_end}
.csparam t_pch_now = {t_pch}
.csparam t_edge_now = {tedge}
.csparam vdd_now = {vdd}
.csparam t_wake_now = {t_wake}
.options klu trtol=3

.control
set noaskquit
save v(bl0) v(blb0) v(vddp) v(wll) i(vdd)
set pre_end = "$&t_pre_end"
set stop_time = "$&t_stop"

let high = vdd_now
let t1 = t_eq_end_now
let t2 = t_eq_end_now + t_edge_now
let t3 = t_pch_now
let t4 = t_pch_now + t_edge_now
let t5 = t_pre_end
let t6 = t_pre_end + t_edge_now
set high_text = "$&high"
set t1_text = "$&t1"
set t2_text = "$&t2"
set t3_text = "$&t3"
set t4_text = "$&t4"
set t5_text = "$&t5"
set t6_text = "$&t6"
* The bitlines are read 1 ns before the PCH fall, as the tilt ends.
let t_read = t_pre_end - 1e-9

* NORMAL ENROLLMENT
tran 5n {$stop_time} 0 10n uic
meas tran q_normal integ i(vdd) from=$&t_wake_now to=$&t_pre_end
meas tran i_normal avg i(vdd) from=$&t_pch_now to=$&t_pre_end
set q_normal_text = "$&q_normal"
set i_normal_text = "$&i_normal"

* TILT TOWARD 0: BL HELD
alter @vhold_bl_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t5_text} {$high_text} {$t6_text} 0 ]
alter @vhold_blb_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t3_text} {$high_text} {$t4_text} 0 ]
tran 5n {$stop_time} 0 10n uic
meas tran q_zero integ i(vdd) from=$&t_wake_now to=$&t_pre_end
meas tran i_zero avg i(vdd) from=$&t_pch_now to=$&t_pre_end
meas tran held_zero find v(bl0) at=$&t_read
meas tran free_zero find v(blb0) at=$&t_read
meas tran vddp_zero find v(vddp) at=$&t_read
meas tran vddp_min_zero min v(vddp) from=$&t_pch_now to=$&t_pre_end
let held = abs(held_zero)
let gap = abs(vddp_zero - free_zero)
set q_zero_text = "$&q_zero"
set i_zero_text = "$&i_zero"
set held_zero_text = "$&held"
set gap_zero_text = "$&gap"
set vddp_min_zero_text = "$&vddp_min_zero"

* TILT TOWARD 1: BLB HELD
alter @vhold_blb_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t5_text} {$high_text} {$t6_text} 0 ]
alter @vhold_bl_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t3_text} {$high_text} {$t4_text} 0 ]
tran 5n {$stop_time} 0 10n uic
meas tran q_one integ i(vdd) from=$&t_wake_now to=$&t_pre_end
meas tran i_one avg i(vdd) from=$&t_pch_now to=$&t_pre_end
meas tran held_one find v(blb0) at=$&t_read
meas tran free_one find v(bl0) at=$&t_read
meas tran vddp_one find v(vddp) at=$&t_read
meas tran vddp_min_one min v(vddp) from=$&t_pch_now to=$&t_pre_end
let held = abs(held_one)
let gap = abs(vddp_one - free_one)
set q_one_text = "$&q_one"
set i_one_text = "$&i_one"
set held_one_text = "$&held"
set gap_one_text = "$&gap"
set vddp_min_one_text = "$&vddp_min_one"

* FIGURES
* Each transient's measures live in its own plot, so they come back through variables. The
* held bitline is taken against VSS and the free one against VDDP, the worse of the two tilts;
* max(a, b) = (a + b + |a - b|) / 2.
let held_a = $held_zero_text
let held_b = $held_one_text
let gap_a = $gap_zero_text
let gap_b = $gap_one_text
let low_a = $vddp_min_zero_text
let low_b = $vddp_min_one_text
let drawn_a = -($i_zero_text)
let drawn_b = -($i_one_text)
let charge_a = -($q_zero_text)
let charge_b = -($q_one_text)
let held_mv = 1e3 * (held_a + held_b + abs(held_a - held_b)) / 2
let free_gap_mv = 1e3 * (gap_a + gap_b + abs(gap_a - gap_b)) / 2
let vddp_droop_mv = 1e3 * (vdd_now - (low_a + low_b - abs(low_a - low_b)) / 2)
let i_vdd_tilt_ua = 1e6 * (drawn_a + drawn_b + abs(drawn_a - drawn_b)) / 2
let i_vdd_normal_ua = -1e6 * $i_normal_text
let e_normal_pj = -1e12 * $q_normal_text * vdd_now
let e_tilt_pj = 1e12 * vdd_now * (charge_a + charge_b + abs(charge_a - charge_b)) / 2
let e_tilt_extra_pj = e_tilt_pj - e_normal_pj
echo "held_mv = $&held_mv"
echo "free_gap_mv = $&free_gap_mv"
echo "vddp_droop_mv = $&vddp_droop_mv"
echo "i_vdd_tilt_ua = $&i_vdd_tilt_ua"
echo "i_vdd_normal_ua = $&i_vdd_normal_ua"
echo "e_normal_pj = $&e_normal_pj"
echo "e_tilt_pj = $&e_tilt_pj"
echo "e_tilt_extra_pj = $&e_tilt_extra_pj"
.endc
.end
