* divtap model bench: buffer line, bias pin and supply current of the core

.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param vsel=0.3 rsel=$RSEL

* Drive SEL through the tree's path resistance
vsel sel_src 0 {vsel}
rsel sel_src sel {rsel}
xcsel sel 0 cparasitic c=15f

xcore sel fb fb out ibias bias_en clamp pu vdd 0 divtap_core
cload out 0 2p

.control
* Print one line a SEL level: SEL, OUT and the VDD current
foreach level $LEVELS
  alterparam vsel = $level
  reset
  op
  let vsel = v(sel)
  let vout = v(out)
  let ivdd = -i(vdd)
  let ipin = i(vibias)
  echo "line $&vsel $&vout $&ivdd $&ipin"
end

* Print the bias pin's voltage below VDD at three pin currents
alterparam vsel = 0.3
foreach current 4u 5u 6u
  alterparam ibias = $current
  reset
  op
  let vsg = v(vdd) - v(ibias)
  let ipin = i(vibias)
  echo "pin $&ipin $&vsg"
end

* Print the VDD current in power-down
alterparam ibias = 5u
reset
alter vbiasen dc = 0
alter vclamp dc = $VDD
op
let ivdd = -i(vdd)
let vout = v(out)
echo "down $&ivdd $&vout"
.endc
.end
