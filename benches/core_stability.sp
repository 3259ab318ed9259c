* divtap core stability: the drawn core alone into 2 pF

.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code=0

* Tap through the stand-in path
* 260 ohm/sq at w 0.5 um and l 115 um gives about 60 kohm, the tree's 54 kohm at tap 63 (ss)
* and part of the string's own source resistance.
vtap tap 0 {vrefl + code * (vrefh - vrefl) / 64}
xrtap tap sel 0 rppd w=0.5u l=115u

xcore sel fbi fbo out ibias bias_en clamp pu vdd 0 divtap_core
cload out 0 2p

.include $ROOT/benches/measure/loop_gain.sp
.end
