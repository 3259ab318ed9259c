* divtap tree path measurement

.control
* Draw 10 nA out of SEL, then push it in
* Each run starts with no plot, so that a failed op leaves no old vector to read.
destroy all
alterparam itest = 10n
reset
op
let drop = 1e9
let drop = v(t63) - v(sel)
if abs(drop) > 1e8
  echo "Error: tree_path: no operating point at T63 or SEL with the current drawn out"
  quit 1
end
set drop_out = $&drop

destroy all
alterparam itest = -10n
reset
op
let drop = 1e9
let drop = v(t63) - v(sel)
if abs(drop) > 1e8
  echo "Error: tree_path: no operating point at T63 or SEL with the current pushed in"
  quit 1
end
set drop_in = $&drop

* Take the slope, which leaves out any leakage into the path
let path_kohm = ($drop_out - $drop_in) / 20e-9 / 1e3
if path_kohm <= 0
  echo "Error: tree_path: SEL does not fall as current is drawn out of it"
  quit 1
end
echo "path_kohm = $&path_kohm"
.endc
