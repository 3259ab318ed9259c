* divtap decode skew measurement

* Take the crossing level at half the supply
.csparam half_level={vdd/2}

.control
save b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
tran 1p 10n 0 5p

* Compare B with BN at half supply on every bit and both edges
* Each measure starts at -1, since a failed meas leaves its vector as it was.
let worst = -1
let worst_bit = -1
foreach bit 0 1 2 3 4 5
  let b_rise = -1
  let bn_fall = -1
  let b_fall = -1
  let bn_rise = -1
  meas tran b_rise when v(b$bit)=$&half_level rise=1
  meas tran bn_fall when v(bn$bit)=$&half_level fall=1
  meas tran b_fall when v(b$bit)=$&half_level fall=1
  meas tran bn_rise when v(bn$bit)=$&half_level rise=1
  if b_rise <= 0 | bn_fall <= 0 | b_fall <= 0 | bn_rise <= 0
    echo "Error: decode_skew: bit $bit lacks a B or BN edge"
    quit 1
  end
  let rise_ps = (b_rise - bn_fall) * 1e12
  let fall_ps = (b_fall - bn_rise) * 1e12
  echo "skew_rise_bit{$bit}_ps = $&rise_ps"
  echo "skew_fall_bit{$bit}_ps = $&fall_ps"
  let larger = max(abs(rise_ps), abs(fall_ps))
  if larger > worst
    let worst = larger
    let worst_bit = $bit
  end
end

echo "skew_ps = $&worst"
echo "skew_worst_bit = $&worst_bit"
.endc
