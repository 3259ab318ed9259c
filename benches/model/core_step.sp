* divtap model bench: rising and falling step of the core into 2 pF

.include $HEADER
.include $NETLIST
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param low=$LOW high=$HIGH rsel=$RSEL_RISE

* Step SEL between the end taps at 1 us and back at 4 us through the tree's path resistance
vsel sel_src 0 pwl(0 {low} 1u {low} 1.0001u {high} 4u {high} 4.0001u {low})
rsel sel_src sel {rsel}
xcsel sel 0 cparasitic c=15f

xcore sel fb fb out ibias bias_en clamp pu vdd 0 divtap_core
cload out 0 2p

.control
* Take each edge through the path of the tap that it ends on, since the pair's kick comes back
* through that path while the amplifier slews.
save v(out) v(sel)
tran 1n 7u 0 2n
wrdata rise.txt v(out) v(sel)
alterparam rsel = $RSEL_FALL
reset
tran 1n 7u 0 2n
wrdata fall.txt v(out) v(sel)
.endc
.end
