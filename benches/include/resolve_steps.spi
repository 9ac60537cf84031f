* Corner transient, offset bisection and balanced-point noise of every cell. The drawn
* array runs a copy of this section with its own node names (drawn_steps.spi).
* The step may grow to 10 ns between edges, which saves 9% to 14% of the CPU. A
* trtol of 3 instead of 7 keeps the smallest split within 0.3 mV of 5 ns runs.
.options trtol=3
.csparam t_step_top = {t_pch + tedge}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vddc) v(ftg) v(pch)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb) v(xr{$r}.xc{$c}.g)
  end
end

* Inside an included control section ngspice drops a bare $ after a space, so every
* value and name goes through a quoted variable or braces.
set pch_time = "$&t_ftg_check"
set step_top = "$&t_step_top"
set pre_end = "$&t_pre_end"
set stop_time = "$&t_stop"

* Bisection of the differential current that reverses each cell's decision
let first_level = 0.3e-9
let bisection_steps = 4
let probe_ohms = 1e5

echo "t_pch $&t_ftg_check" > timing.txt
echo "t_ramp $&t_pre_end" >> timing.txt
echo "t_stop $&t_stop" >> timing.txt

* Every transient starts from all nodes at 0 V (uic), as at power-up. The standby
* operating point at t = 0 costs up to 30 s of gmin and source stepping at 25 C, and
* the eq phase empties every cell before precharge whatever the start.

* CORNER TRANSIENT
* The end of precharge is read at its own time point, which the PCH and step edges
* place there. A stop and resume would serve as well, but ngspice then keeps the
* resumed run, and every later node lookup searches it: ten times slower loops.
tran 5n {$stop_time} 0 10n uic
set run_plot = {$curplot}
let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
if abs(time[pre] - t_pre_end) gt 1e-12
  echo "Error: no time point at the end of precharge"
end
let split_pre = vector(256) * 0
let g_min = 10
let i = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split_pre[i] = v(xr{$r}.xc{$c}.q)[pre] - v(xr{$r}.xc{$c}.qb)[pre]
    let g_now = v(xr{$r}.xc{$c}.g)[pre]
    if g_now lt g_min
      let g_min = g_now
    end
    let i = i + 1
  end
end
let vddc_pre = v(vddc)[pre]
let ftg_pre = v(ftg)[pre]
let last = length(time) - 1
let final = vector(256) * 0
let side = vector(256) * 0
let i = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let final[i] = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
    let side[i] = 2 * (final[i] gt 0) - 1
    let i = i + 1
  end
  wrdata wave_base_{$r}.txt v(xr{$r}.xc0.q) v(xr{$r}.xc0.qb) v(xr{$r}.xc1.q) v(xr{$r}.xc1.qb) v(xr{$r}.xc2.q) v(xr{$r}.xc2.qb) v(xr{$r}.xc3.q) v(xr{$r}.xc3.qb) v(xr{$r}.xc4.q) v(xr{$r}.xc4.qb) v(xr{$r}.xc5.q) v(xr{$r}.xc5.qb) v(xr{$r}.xc6.q) v(xr{$r}.xc6.qb) v(xr{$r}.xc7.q) v(xr{$r}.xc7.qb) v(xr{$r}.xc8.q) v(xr{$r}.xc8.qb) v(xr{$r}.xc9.q) v(xr{$r}.xc9.qb) v(xr{$r}.xc10.q) v(xr{$r}.xc10.qb) v(xr{$r}.xc11.q) v(xr{$r}.xc11.qb) v(xr{$r}.xc12.q) v(xr{$r}.xc12.qb) v(xr{$r}.xc13.q) v(xr{$r}.xc13.qb) v(xr{$r}.xc14.q) v(xr{$r}.xc14.qb) v(xr{$r}.xc15.q) v(xr{$r}.xc15.qb)
end
meas tran ftg_at_pch find v(ftg) at={$pch_time}
let ftg_error_pct = 100 * (ftg_at_pch - ftg_pre) / ftg_pre
echo "g_min_v = $&g_min"
echo "vddc_pre_v = $&vddc_pre"
echo "ftg_error_pct = $&ftg_error_pct"
echo "# row col split_pre final" > cells_corner.txt
let i = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a = split_pre[i]
    let f = final[i]
    echo "$r $c $&a $&f" >> cells_corner.txt
    let i = i + 1
  end
end

* The bisection's vectors go into a small plot of their own and the corner plot goes,
* so that each node lookup below searches one transient plot only.
setplot new
set bisect_plot = {$curplot}
let side = {$run_plot}.side
destroy {$run_plot}

* OFFSET BISECTION
* Each step sets a current step against every cell's decision at the PCH edge, and
* reads the decision at the end of precharge. A cell that keeps its decision doubles
* its level until one reverses it, then the bracket is halved. The waveforms of the
* two transients that bracket a cell's balancing current give its linear response next
* to the separatrix, along which the noise is carried to its decision.
let low = vector(256) * 0
let high = vector(256) * 0
let level = vector(256) * 0 + first_level
echo "# step row col side level kept" > bisect.txt
let step = 1
while step le bisection_steps
  set step_name = "$&step"
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let amp = -side[i] * level[i]
      set amp_text = "$&amp"
      alter @iinj_{$r}_{$c}[pwl] = [ 0 0 {$pch_time} 0 {$step_top} {$amp_text} ]
      let i = i + 1
    end
  end
  tran 5n {$pre_end} 0 10n uic
  set step_plot = {$curplot}
  let last = length(time) - 1
  let now = vector(256) * 0
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let now[i] = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
      let i = i + 1
    end
    wrdata wave_step{$step_name}_{$r}.txt v(xr{$r}.xc0.q) v(xr{$r}.xc0.qb) v(xr{$r}.xc1.q) v(xr{$r}.xc1.qb) v(xr{$r}.xc2.q) v(xr{$r}.xc2.qb) v(xr{$r}.xc3.q) v(xr{$r}.xc3.qb) v(xr{$r}.xc4.q) v(xr{$r}.xc4.qb) v(xr{$r}.xc5.q) v(xr{$r}.xc5.qb) v(xr{$r}.xc6.q) v(xr{$r}.xc6.qb) v(xr{$r}.xc7.q) v(xr{$r}.xc7.qb) v(xr{$r}.xc8.q) v(xr{$r}.xc8.qb) v(xr{$r}.xc9.q) v(xr{$r}.xc9.qb) v(xr{$r}.xc10.q) v(xr{$r}.xc10.qb) v(xr{$r}.xc11.q) v(xr{$r}.xc11.qb) v(xr{$r}.xc12.q) v(xr{$r}.xc12.qb) v(xr{$r}.xc13.q) v(xr{$r}.xc13.qb) v(xr{$r}.xc14.q) v(xr{$r}.xc14.qb) v(xr{$r}.xc15.q) v(xr{$r}.xc15.qb)
  end
  setplot {$bisect_plot}
  let i = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let s = side[i]
      let lev = level[i]
      let kept = ({$step_plot}.now[i] * s) gt 0
      echo "$&step $r $c $&s $&lev $&kept" >> bisect.txt
      if kept
        let low[i] = lev
        if high[i] gt 0
          let level[i] = (lev + high[i]) / 2
        else
          let level[i] = 2 * lev
        end
      else
        let high[i] = lev
        let level[i] = (low[i] + lev) / 2
      end
      let i = i + 1
    end
  end
  destroy {$step_plot}
  let step = step + 1
end

* NOISE AT THE BALANCED POINT
* .noise needs the sparse solver. The probes hold each pair at its balanced point; the
* input-referred current of each sampled cell does not depend on their value.
* The save list would also hold back the noise vectors, so it goes for the noise runs.
* On the drawn array at ss the sparse solver's Newton needs about 125 iterations from
* the junction start. Past the default limit of 100 ngspice falls back to gmin stepping,
* which took 590 iterations and 42 s, so the limit is raised.
option sparse
option itl1=400
delete all
set probe_text = "$&probe_ohms"
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter rprobe_{$r}_{$c} = {$probe_text}
  end
end
echo "probe_ohms $&probe_ohms" > noise.txt
set noise_rows = ( 0 2 5 7 8 10 13 15 )
set noise_columns = ( 0 9 3 14 6 11 1 8 )
let k = 1
while k le 8
  set r = {$noise_rows[$&k]}
  set c = {$noise_columns[$&k]}
  noise v(xr{$r}.xc{$c}.q,xr{$r}.xc{$c}.qb) iinj_{$r}_{$c} dec 2 1 100meg
  * Each noise run adds its spectra plot and then its totals plot, so the spectra
  * are in the plot before the newest.
  set spectra_plot = none
  set newest = none
  foreach p {$plots}
    set spectra_plot = {$newest}
    set newest = {$p}
  end
  setplot {$spectra_plot}
  wrdata noise_{$r}_{$c}.txt inoise_spectrum onoise_spectrum
  echo "cell $r $c" >> noise.txt
  setplot {$bisect_plot}
  let k = k + 1
end
.endc
