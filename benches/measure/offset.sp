* divtap offset measurement

.control
op

* Refer OUT to the input and take the selected tap off
let vos_mv = 1e9
let vos_mv = (v(out) / 2 - v(xdut.sel)) * 1000
if abs(vos_mv) > 1e8
  echo "Error: offset: no operating point at OUT or at the tap"
  quit 1
end
echo "vos_mv = $&vos_mv"
.endc
