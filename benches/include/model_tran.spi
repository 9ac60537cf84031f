* Control section of the model bench's block runs: the vdd current over the whole
* run and the phase times.
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* Inside an included control section ngspice drops a bare $ after a space, so the
* stop time goes through a quoted variable.
set stop_time = "$&t_stop_now"
save i(vdd)
tran 5n {$stop_time} 0 10n uic

let drawn = -i(vdd)
wrdata supply.txt drawn
echo "vdd $&vdd_now" > phases.txt
echo "tclk $&tclk_now" >> phases.txt
echo "t_wake $&t_wake_now" >> phases.txt
echo "t_pch $&t_pch_now" >> phases.txt
echo "t_ramp $&t_ramp_now" >> phases.txt
echo "t_latch $&t_latch_now" >> phases.txt
echo "t_end $&t_end_now" >> phases.txt
echo "t_read $&t_read_now" >> phases.txt
echo "reads $&reads" >> phases.txt

.endc
