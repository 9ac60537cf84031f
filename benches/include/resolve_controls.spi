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

* CONTROL SOURCES
* The dc value of each source is its precharge level, which the .op takes.
vwake_s wake_s 0 dc {vdd} ac 1 pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vbias_en_s bias_en_s 0 dc {vdd} pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_latch} {vdd} {t_latch+tedge} 0)
veq_s eq_s 0 dc {0} pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_eq_end} {vdd} {t_eq_end+tedge} 0)
vpch_en_s pch_en_s 0 dc {vdd} pwl(0 0 {t_pch} 0 {t_pch+tedge} {vdd} {t_ramp} {vdd} {t_ramp+tedge} 0)
vstep0_s step0_s 0 dc {0} pwl(0 0 {t_ramp+0*tclk} 0 {t_ramp+0*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep1_s step1_s 0 dc {0} pwl(0 0 {t_ramp+2*tclk} 0 {t_ramp+2*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep2_s step2_s 0 dc {0} pwl(0 0 {t_ramp+4*tclk} 0 {t_ramp+4*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep3_s step3_s 0 dc {0} pwl(0 0 {t_ramp+6*tclk} 0 {t_ramp+6*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep4_s step4_s 0 dc {0} pwl(0 0 {t_ramp+8*tclk} 0 {t_ramp+8*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep5_s step5_s 0 dc {0} pwl(0 0 {t_ramp+10*tclk} 0 {t_ramp+10*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep6_s step6_s 0 dc {0} pwl(0 0 {t_ramp+12*tclk} 0 {t_ramp+12*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vstep7_s step7_s 0 dc {0} pwl(0 0 {t_ramp+14*tclk} 0 {t_ramp+14*tclk+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vfoot_on_s foot_on_s 0 dc {0} pwl(0 0 {t_latch} 0 {t_latch+tedge} {vdd} {t_end+tclk} {vdd} {t_end+tclk+tedge} 0)
vclk_s clk_s 0 0
vrd_s rd_en_s 0 0
vaddr_s addr_s 0 0
* The tilt holds stay low here; the screening bench alters them for its tilt enrollments.
vhold_bl_s hold_bl_s 0 dc 0 pwl(0 0 {t_eq_end} 0 {t_eq_end+tedge} 0 {t_ramp} 0 {t_ramp+tedge} 0)
vhold_blb_s hold_blb_s 0 dc 0 pwl(0 0 {t_eq_end} 0 {t_eq_end+tedge} 0 {t_ramp} 0 {t_ramp+tedge} 0)
