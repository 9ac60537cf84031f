* Stub control section. Each seed K inverts the cells whose index modulo 8 is K modulo 8,
* and only while the mismatch switch is on, so that the seeds give known distances.
.control
tran 1n 2n
let seed = {$rndseed}
let switch = v(mismatch)[length(time)-1]
let mid = v(mid)[length(time)-1]
echo "# row col split_pre final" > cells_corner.txt
let index = 0
repeat 256
  let row = floor(index / 16)
  let column = index - 16 * row
  set row = "$&row"
  set column = "$&column"
  let split = v(q_{$row}_{$column})[length(time)-1] - mid
  let flip = switch * ((index - 8 * floor(index / 8)) eq (seed - 8 * floor(seed / 8)))
  let final = split * (1 - 2 * flip)
  echo "$row $column $&split $&final" >> cells_corner.txt
  let index = index + 1
end
.endc
