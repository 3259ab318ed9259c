divtap_hv code-bit shifter delay

.include $ROOT/benches/hv/include/supplies.sp
.include $ROOT/netlist/divtap_hv_decode.sp

* Every code bit rises and falls together, 100 ps edges through 200 ohm
vcode code_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rcode0 code_src code0 200
rcode1 code_src code1 200
rcode2 code_src code2 200
rcode3 code_src code3 200
rcode4 code_src code4 200
rcode5 code_src code5 200

* CLHB at VDDH: the clamp is released and the filter bypass is off
xdecode code0 code1 code2 code3 code4 code5 b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3
+ bn4 bn5 vddh vdd vddh 0 divtap_hv_decode

.control
set num_threads=1
save vdd xdecode.vddqh
+ xdecode.inb0 xdecode.inb1 xdecode.inb2 xdecode.inb3 xdecode.inb4 xdecode.inb5
+ xdecode.in0 xdecode.in1 xdecode.in2 xdecode.in3 xdecode.in4 xdecode.in5
+ xdecode.out0 xdecode.out1 xdecode.out2 xdecode.out3 xdecode.out4 xdecode.out5
+ xdecode.outb0 xdecode.outb1 xdecode.outb2 xdecode.outb3 xdecode.outb4 xdecode.outb5

* Run at the corner's supplies, then with VDDH at the top of its range
foreach run 1 2
  set case = corner
  if $run = 2
    set case = vddh3p63
    alterparam vddh=3.63
    reset
  end
  tran 5p 40n

  let half_in = v(vdd)[0] / 2
  let half_out = v(xdecode.vddqh)[0] / 2
  set worst = 0
  set missed = 0

  * Take each edge at half its supply, from the input that pulls down first
  * A rising code reaches the shifter on IN, a falling one on INB, an inverter earlier.
  foreach i 0 1 2 3 4 5
    let in_rise = -1
    let inb_rise = -1
    let out_rise = -1
    let out_fall = -1
    let outb_rise = -1
    let outb_fall = -1
    meas tran in_rise when v(xdecode.in$i)=half_in rise=1
    meas tran inb_rise when v(xdecode.inb$i)=half_in rise=1
    meas tran out_rise when v(xdecode.out$i)=half_out rise=1
    meas tran out_fall when v(xdecode.out$i)=half_out fall=1
    meas tran outb_rise when v(xdecode.outb$i)=half_out rise=1
    meas tran outb_fall when v(xdecode.outb$i)=half_out fall=1
    let late = (in_rise le 0) + (inb_rise le 0) + (out_rise le in_rise) + (out_fall le inb_rise)
    let late = late + (outb_fall le in_rise) + (outb_rise le inb_rise)
    if late > 0
      echo "bit $i: the shifter misses an edge"
      set missed = 1
    end
    let out_up = out_rise - in_rise
    let out_down = out_fall - inb_rise
    let outb_down = outb_fall - in_rise
    let outb_up = outb_rise - inb_rise
    let slowest = out_up
    if out_down > slowest
      let slowest = out_down
    end
    if outb_down > slowest
      let slowest = outb_down
    end
    if outb_up > slowest
      let slowest = outb_up
    end
    if slowest > $worst
      set worst = $&slowest
    end
    if $i = 0
      echo "shift_bit0_out_rise_{$case}_s = $&out_up"
      echo "shift_bit0_out_fall_{$case}_s = $&out_down"
      echo "shift_bit0_outb_fall_{$case}_s = $&outb_down"
      echo "shift_bit0_outb_rise_{$case}_s = $&outb_up"
    end
  end
  if $missed > 0
    set worst = 1
  end
  let vddqh_level = v(xdecode.vddqh)[0]
  echo "shift_vddqh_{$case}_v = $&vddqh_level"
  echo "shift_delay_{$case}_s = $worst"
end
.endc

.end
