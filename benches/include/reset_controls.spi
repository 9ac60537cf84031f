* PHASE TIMES
* A reset falls between the fourth and fifth header steps of a first enrollment. The
* macro then sits in standby for the five cycles that the synchronisers take with
* enroll still high, and a whole second enrollment follows.
.param standby_cycles = 5
.param t_wake = {2*tclk}
.param t_eq_end = {t_wake + eq_cycles*tclk}
.param t_pch = {t_wake + wake_cycles*tclk}
.param t_ramp = {t_pch + precharge_cycles*tclk}
.param t_reset = {t_ramp + 7*tclk}
.param t_again = {t_reset + standby_cycles*tclk}
.param t_wake2 = {t_again + t_wake}
.param t_eq_end2 = {t_again + t_eq_end}
.param t_pch2 = {t_again + t_pch}
.param t_ramp2 = {t_again + t_ramp}
.param t_latch2 = {t_ramp2 + ramp_steps*step_cycles*tclk}
.param t_end = {t_latch2 + latch_cycles*tclk + 2*tclk}
.param tedge = 0.2n
.csparam t_pre_end = {t_ramp2}
.csparam t_stop = {t_end}

* CONTROL SOURCES
vwake_s wake_s 0 pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_wake2} 0 {t_wake2+tedge} {vdd})
vbias_en_s bias_en_s 0 pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_wake2} 0 {t_wake2+tedge} {vdd} {t_latch2} {vdd} {t_latch2+tedge} 0)
veq_s eq_s 0 pwl(0 0 {t_wake} 0 {t_wake+tedge} {vdd} {t_eq_end} {vdd} {t_eq_end+tedge} 0
+ {t_wake2} 0 {t_wake2+tedge} {vdd} {t_eq_end2} {vdd} {t_eq_end2+tedge} 0)
vpch_en_s pch_en_s 0 pwl(0 0 {t_pch} 0 {t_pch+tedge} {vdd} {t_ramp} {vdd} {t_ramp+tedge} 0
+ {t_pch2} 0 {t_pch2+tedge} {vdd} {t_ramp2} {vdd} {t_ramp2+tedge} 0)
vstep0_s step0_s 0 pwl(0 0 {t_ramp+0*tclk} 0 {t_ramp+0*tclk+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_ramp2+0*tclk} 0 {t_ramp2+0*tclk+tedge} {vdd})
vstep1_s step1_s 0 pwl(0 0 {t_ramp+2*tclk} 0 {t_ramp+2*tclk+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_ramp2+2*tclk} 0 {t_ramp2+2*tclk+tedge} {vdd})
vstep2_s step2_s 0 pwl(0 0 {t_ramp+4*tclk} 0 {t_ramp+4*tclk+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_ramp2+4*tclk} 0 {t_ramp2+4*tclk+tedge} {vdd})
vstep3_s step3_s 0 pwl(0 0 {t_ramp+6*tclk} 0 {t_ramp+6*tclk+tedge} {vdd} {t_reset} {vdd} {t_reset+tedge} 0
+ {t_ramp2+6*tclk} 0 {t_ramp2+6*tclk+tedge} {vdd})
vstep4_s step4_s 0 pwl(0 0 {t_ramp2+8*tclk} 0 {t_ramp2+8*tclk+tedge} {vdd})
vstep5_s step5_s 0 pwl(0 0 {t_ramp2+10*tclk} 0 {t_ramp2+10*tclk+tedge} {vdd})
vstep6_s step6_s 0 pwl(0 0 {t_ramp2+12*tclk} 0 {t_ramp2+12*tclk+tedge} {vdd})
vstep7_s step7_s 0 pwl(0 0 {t_ramp2+14*tclk} 0 {t_ramp2+14*tclk+tedge} {vdd})
vfoot_on_s foot_on_s 0 pwl(0 0 {t_latch2} 0 {t_latch2+tedge} {vdd})
vclk_s clk_s 0 0
vrd_s rd_en_s 0 0
vaddr_s addr_s 0 0
vhold_bl_s hold_bl_s 0 0
vhold_blb_s hold_blb_s 0 0
