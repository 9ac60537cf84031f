* Control section of the screening runs: a tilt enrollment toward 1 and one toward 0, both
* at the reference conditions, each written in the cell table format with the mean current
* that the sixteen diagonal cells' tilted access devices sink at the middle of precharge.
.csparam vdd_ref_now = {vdd_ref}
.csparam temp_ref_now = {temp_ref}
.csparam t_eq_end_now = {t_eq_end}
.csparam t_pch_now = {t_pch}
.csparam t_edge_now = {tedge}

.control
set noaskquit
* Inside an included control section ngspice drops a bare $ after a space, so the
* values go through quoted variables.
set pre_end = "$&t_pre_end"
set stop_time = "$&t_stop"

* REFERENCE CONDITIONS
alterparam vdd = $&vdd_ref_now
reset
option temp = $&temp_ref_now
option klu

foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb)
  end
  save @m.xr{$r}.xc{$r}.xa1.msky130_fd_pr__nfet_01v8[id] @m.xr{$r}.xc{$r}.xa2.msky130_fd_pr__nfet_01v8[id]
end

* HOLD WAVEFORMS
* The held side stays at VSS from the end of eq to the end of precharge, the other side to
* the PCH rise, as the sequencer drives them.
let high = vdd_ref_now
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

foreach toward 1 0
  if $toward = 1
    set tilt = one
    alter @vhold_blb_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t5_text} {$high_text} {$t6_text} 0 ]
    alter @vhold_bl_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t3_text} {$high_text} {$t4_text} 0 ]
    set device = xa2
  else
    alter @vhold_bl_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t5_text} {$high_text} {$t6_text} 0 ]
    alter @vhold_blb_s[pwl] = [ 0 0 {$t1_text} 0 {$t2_text} {$high_text} {$t3_text} {$high_text} {$t4_text} 0 ]
    set tilt = zero
    set device = xa1
  end
  tran 5n {$stop_time} 0 10n uic
  let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
  if abs(time[pre] - t_pre_end) gt 1e-12
    echo "Error: no time point at the end of precharge"
  end
  let mid = floor(length(time) * (1 - mean(time ge ((t_pch_now + t_pre_end) / 2))) + 0.5)
  let last = length(time) - 1
  echo "# row col split_pre final" > tilt_{$tilt}.txt
  let total = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let a = v(xr{$r}.xc{$c}.q)[pre] - v(xr{$r}.xc{$c}.qb)[pre]
      let f = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
      echo "$r $c $&a $&f" >> tilt_{$tilt}.txt
    end
    let total = total + @m.xr{$r}.xc{$r}.{$device}.msky130_fd_pr__nfet_01v8[id][mid]
  end
  let sunk = abs(total) / 16
  echo "i_sunk_a $&sunk" > sunk_{$tilt}.txt
end
.endc
