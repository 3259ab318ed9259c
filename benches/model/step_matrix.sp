* divtap model records: settling of code-to-code steps

.include $HEADER
.include $CARD
.control
pre_osdi $OSDI
.endc
.include $ROOT/benches/include/vdd.sp
.include $ROOT/benches/include/references.sp
.include $ROOT/benches/include/control.sp
.param code_a=0 code_b=63 code_c=63 code_d=63 time_b=1u time_c=10u time_d=11u
.include $ROOT/benches/include/step.sp

ndut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_card
cload out 0 2p

.control
save v(out)
set band = $BAND

* Print one line a step: the codes and the time until OUT stays within 0.5 LSB of its value 3 us on
set from = $FIRST
while $from < $LAST
  set to = 0
  while $to < 64
    if $from <> $to
      alterparam code_a = $from
      alterparam code_b = $to
      reset
      tran 1n 4u 0 2n
      let out_final = 1e9
      meas tran out_final find v(out) at=4u
      let deviation = abs(v(out) - out_final)
      let t_settled = 0
      meas tran t_settled when deviation=$band cross=last
      let settle = t_settled - 1u
      echo "step $from $to $&settle"
      destroy all
    end
    let next = $to + 1
    set to = $&next
  end
  let next = $from + 1
  set from = $&next
end
.endc
.end
