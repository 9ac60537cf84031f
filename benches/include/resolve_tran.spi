* Control section of the uniqueness runs: one precharge and ramp at the corner.
.control
set noaskquit
* Inside an included control section ngspice drops a bare $ after a space, so the
* times go through quoted variables.
set pre_end = "$&t_pre_end"
set stop_time = "$&t_stop"
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb)
  end
end
stop when time = {$pre_end}
tran 5n {$stop_time}
let last = length(time) - 1
let split_pre = vector(256) * 0
let i = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split_pre[i] = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
    let i = i + 1
  end
end
resume
let last = length(time) - 1
echo "# row col split_pre final" > cells_corner.txt
let i = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a = split_pre[i]
    let f = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
    echo "$r $c $&a $&f" >> cells_corner.txt
    let i = i + 1
  end
end
.endc
