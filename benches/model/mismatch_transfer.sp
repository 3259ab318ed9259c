* divtap model records: transfer of every mismatch sample

.include $HEADER
.include $CARDS
.control
pre_osdi $OSDI
.endc
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/control.sp
.param code=0
.include $ROOT/benches/include/code.sp

* One bench a sample, each with its own references through 100 ohm
$SUBCIRCUITS

$BENCHES

.control
* Print the error of each sample at each code, in LSB from the bench's reference values
set code = 0
while $code < 64
  alterparam code = $code
  reset
  op
  set sample = 1
  while $sample <= $SAMPLES
    let error = (v(out_$sample) - 2 * $VREFL - $code * $LSB) / $LSB
    echo "error $code $sample $&error"
    let next = $sample + 1
    set sample = $&next
  end
  destroy all
  let next = $code + 1
  set code = $&next
end
.endc
.end
