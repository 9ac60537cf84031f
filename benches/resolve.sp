* Resolve bench: precharge and ramp at the corner and at the reference conditions
.include benches/include/resolve_core.spi
.options klu
.include benches/include/resolve_probes.spi
.include benches/include/resolve_steps.spi
.csparam vdd_now = {vdd}
.csparam vdd_ref_now = {vdd_ref}
.csparam temp_ref_now = {temp_ref}

.control
* LOOP GAIN
* The devices keep the balanced operating point of the last noise run.
setplot $bisect_plot
let gm_n1 = @m.xr0.xc0.xn1.msky130_fd_pr__nfet_01v8[gm]
let gds_n1 = @m.xr0.xc0.xn1.msky130_fd_pr__nfet_01v8[gds]
let gm_p3 = @m.xr0.xc0.xp3.msky130_fd_pr__pfet_01v8[gm]
let gds_p3 = @m.xr0.xc0.xp3.msky130_fd_pr__pfet_01v8[gds]
let gm_n2 = @m.xr0.xc0.xn2.msky130_fd_pr__nfet_01v8[gm]
let gds_n2 = @m.xr0.xc0.xn2.msky130_fd_pr__nfet_01v8[gds]
let gm_p4 = @m.xr0.xc0.xp4.msky130_fd_pr__pfet_01v8[gm]
let gds_p4 = @m.xr0.xc0.xp4.msky130_fd_pr__pfet_01v8[gds]
echo "$&gm_n1 $&gds_n1 $&gm_p3 $&gds_p3 $&gm_n2 $&gds_n2 $&gm_p4 $&gds_p4" > loop.txt

* The tt corner is its own reference, so the second pass runs only elsewhere.
let temp_now = $temp
let passes = 2
if abs(vdd_now - vdd_ref_now) lt 1e-6
  if abs(temp_now - temp_ref_now) lt 1e-6
    let passes = 1
  end
end

* REFERENCE TRANSIENT
if passes = 1
  shell cp cells_corner.txt cells_ref.txt
else
  alterparam vdd = $&vdd_ref_now
  reset
  option temp = $&temp_ref_now
  option klu
  save v(pch)
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb)
    end
  end
  tran 5n $&t_stop 0 10n uic
  let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
  if abs(time[pre] - t_pre_end) gt 1e-12
    echo "Error: no time point at the end of precharge"
  end
  let last = length(time) - 1
  echo "# row col split_pre final" > cells_ref.txt
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let a = v(xr{$r}.xc{$c}.q)[pre] - v(xr{$r}.xc{$c}.qb)[pre]
      let f = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
      echo "$r $c $&a $&f" >> cells_ref.txt
    end
  end
end
.endc
.end
