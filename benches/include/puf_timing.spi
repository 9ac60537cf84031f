* CYCLE COUNTS
.param wake_cycles = 32
.param eq_cycles = 12
.param precharge_cycles = 32
.param ramp_steps = 8
.param step_cycles = 2
.param latch_cycles = 2

.param ramp_cycles = {ramp_steps * step_cycles}
.param enroll_cycles = {wake_cycles + precharge_cycles + ramp_cycles + latch_cycles}
