* Resolve bench on the drawn array: precharge and ramp at the corner and at the reference conditions
.include benches/include/drawn_core.spi
* Time steps as in the resolve bench
.options trtol=3
.csparam vdd_now = {vdd}
.csparam vdd_ref_now = {vdd_ref}
.csparam temp_ref_now = {temp_ref}

.control
set noaskquit
save v(pch)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xr{$r}_xc{$c}_q) v(xarr.xr{$r}_xc{$c}_qb)
  end
end

* The tt corner is its own reference, so the second pass runs only elsewhere.
let temp_now = $temp
let passes = 2
if abs(vdd_now - vdd_ref_now) lt 1e-6
  if abs(temp_now - temp_ref_now) lt 1e-6
    let passes = 1
  end
end

* Both transients start from all nodes at 0 V (uic), as in the resolve bench, and read
* the end of precharge at its own time point.

* CORNER TRANSIENT
tran 5n $&t_stop 0 10n uic
let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
if abs(time[pre] - t_pre_end) gt 1e-12
  echo "Error: no time point at the end of precharge"
end
let last = length(time) - 1
echo "# row col split_pre final" > cells_corner.txt
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a = v(xarr.xr{$r}_xc{$c}_q)[pre] - v(xarr.xr{$r}_xc{$c}_qb)[pre]
    let f = v(xarr.xr{$r}_xc{$c}_q)[last] - v(xarr.xr{$r}_xc{$c}_qb)[last]
    echo "$r $c $&a $&f" >> cells_corner.txt
  end
end

* REFERENCE TRANSIENT
if passes = 1
  shell cp cells_corner.txt cells_ref.txt
else
  destroy all
  alterparam vdd = $&vdd_ref_now
  reset
  option temp = $&temp_ref_now
  option klu
  tran 5n $&t_stop 0 10n uic
  let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
  if abs(time[pre] - t_pre_end) gt 1e-12
    echo "Error: no time point at the end of precharge"
  end
  let last = length(time) - 1
  echo "# row col split_pre final" > cells_ref.txt
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let a = v(xarr.xr{$r}_xc{$c}_q)[pre] - v(xarr.xr{$r}_xc{$c}_qb)[pre]
      let f = v(xarr.xr{$r}_xc{$c}_q)[last] - v(xarr.xr{$r}_xc{$c}_qb)[last]
      echo "$r $c $&a $&f" >> cells_ref.txt
    end
  end
end
.endc
.end
