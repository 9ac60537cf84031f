* Resolve bench: precharge and ramp at the corner and at the reference conditions
.include benches/include/resolve_core.spi
.options sparse
.param rprobe = 1e12
.include benches/include/resolve_probes.spi
.csparam vdd_now = {vdd}
.csparam vdd_ref_now = {vdd_ref}
.csparam temp_ref_now = {temp_ref}

.control
set noaskquit
save v(vddc) v(ftg) v(pch)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb) v(xr{$r}.xc{$c}.g)
  end
end

* The tt corner is its own reference, so the second pass runs only elsewhere.
let temp_now = $temp
let run_temp = temp_now
let passes = 2
if abs(vdd_now - vdd_ref_now) < 1e-6
  if abs(temp_now - temp_ref_now) < 1e-6
    let passes = 1
  end
end

let pass = 0
while pass < passes
  if pass = 0
    set tag = corner
  else
    set tag = ref
    alterparam vdd = $&vdd_ref_now
    alterparam rprobe = 1e12
    reset
    let run_temp = temp_ref_now
    option temp = $&run_temp
  end

  * PRECHARGE AND RAMP
  stop when time = $&t_pre_end
  tran 5n $&t_stop
  set run_plot = $curplot
  let last = length(time) - 1
  let split_pre = vector(256) * 0
  let g_min = 10
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let split_pre[i] = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
      let g_now = v(xr{$r}.xc{$c}.g)[last]
      if g_now < g_min
        let g_min = g_now
      end
      let i = i + 1
    end
  end
  let vddc_pre = v(vddc)[last]
  let ftg_pre = v(ftg)[last]
  resume
  delete all
  let last = length(time) - 1
  let final = vector(256) * 0
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let final[i] = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
      let i = i + 1
    end
  end
  if pass = 0
    meas tran ftg_at_pch find v(ftg) at=$&t_ftg_check
    let ftg_error_pct = 100 * (ftg_at_pch - ftg_pre) / ftg_pre
    echo "g_min_v = $&g_min"
    echo "vddc_pre_v = $&vddc_pre"
    echo "ftg_error_pct = $&ftg_error_pct"
  end

  * PRECHARGE OPERATING POINT
  * The pair regenerates at this point (loop gain above one), so the solver can land
  * on a latched state. The 1 MOhm probes hold the gain below one; the split and the
  * noise both see the same gain, so their ratio is the one the decision sees.
  alterparam rprobe = 1e6
  reset
  option temp = $&run_temp
  op
  set op_plot = $curplot
  let split_op = vector(256) * 0
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let split_op[i] = v(xr{$r}.xc{$c}.q) - v(xr{$r}.xc{$c}.qb)
      let i = i + 1
    end
  end

  * NOISE AND LOOP GAIN AT THE CORNER
  if pass = 0
    let gm_n1 = @m.xr0.xc0.xn1.msky130_fd_pr__nfet_01v8[gm]
    let gds_n1 = @m.xr0.xc0.xn1.msky130_fd_pr__nfet_01v8[gds]
    let gm_p3 = @m.xr0.xc0.xp3.msky130_fd_pr__pfet_01v8[gm]
    let gds_p3 = @m.xr0.xc0.xp3.msky130_fd_pr__pfet_01v8[gds]
    let gm_n2 = @m.xr0.xc0.xn2.msky130_fd_pr__nfet_01v8[gm]
    let gds_n2 = @m.xr0.xc0.xn2.msky130_fd_pr__nfet_01v8[gds]
    let gm_p4 = @m.xr0.xc0.xp4.msky130_fd_pr__pfet_01v8[gm]
    let gds_p4 = @m.xr0.xc0.xp4.msky130_fd_pr__pfet_01v8[gds]
    echo "$&gm_n1 $&gds_n1 $&gm_p3 $&gds_p3 $&gm_n2 $&gds_n2 $&gm_p4 $&gds_p4" > loop.txt
    noise v(xr0.xc0.q,xr0.xc0.qb) vwake_s dec 20 1 10G
    echo "sigma $&onoise_total" > noise.txt
  end

  * CELL FILE
  echo "# row col split_pre split_op final" > cells_{$tag}.txt
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let a = {$run_plot}.split_pre[i]
      let b = {$op_plot}.split_op[i]
      let f = {$run_plot}.final[i]
      echo "$r $c $&a $&b $&f" >> cells_{$tag}.txt
      let i = i + 1
    end
  end
  let pass = pass + 1
end
if passes = 1
  shell cp cells_corner.txt cells_ref.txt
end
.endc
.end
