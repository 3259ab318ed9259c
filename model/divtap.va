// divtap analog top, behavioural

`include "constants.vams"
`include "disciplines.vams"

module divtap(VDD, VSS, VREFH, VREFL, IBIAS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, BIAS_EN, CLAMP, OUT);
  inout VDD, VSS, VREFH, VREFL, IBIAS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, BIAS_EN, CLAMP, OUT;
  electrical VDD, VSS, VREFH, VREFL, IBIAS, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, BIAS_EN, CLAMP, OUT;
  electrical settled;

  // Buffer: OUT = 2 (1 + gain_error) (tap + vos)
  parameter real gain_error = 0 from (-0.5:0.5);
  parameter real vos = 0;

  // Response: first order with a time constant and a slew limit for each direction
  parameter real tau_rise = 50n from (0:inf);
  parameter real tau_fall = 50n from (0:inf);
  parameter real slew_rise = 2.5e6 from (0:inf);
  parameter real slew_fall = 2.5e6 from (0:inf);
  parameter real tau_clamp = 1n from (0:inf);
  parameter real r_out = 100 from (0:inf);
  parameter real r_clamp = 500 from (0:inf);

  // String, bias pin and supply
  parameter real r_string = 100k from (0:inf);
  parameter real vt_bias = 0.45;
  parameter real k_bias = 500u from (0:inf);
  parameter real i_active = 72u from [0:inf);
  parameter real i_pd = 100n from [0:inf);
  parameter real v_logic = 20m from (0:inf);

  // Tap error of each code against the straight line between the reference pins, in LSB at OUT
  parameter real inl0 = 0, inl1 = 0, inl2 = 0, inl3 = 0, inl4 = 0, inl5 = 0, inl6 = 0, inl7 = 0;
  parameter real inl8 = 0, inl9 = 0, inl10 = 0, inl11 = 0, inl12 = 0, inl13 = 0, inl14 = 0, inl15 = 0;
  parameter real inl16 = 0, inl17 = 0, inl18 = 0, inl19 = 0, inl20 = 0, inl21 = 0, inl22 = 0, inl23 = 0;
  parameter real inl24 = 0, inl25 = 0, inl26 = 0, inl27 = 0, inl28 = 0, inl29 = 0, inl30 = 0, inl31 = 0;
  parameter real inl32 = 0, inl33 = 0, inl34 = 0, inl35 = 0, inl36 = 0, inl37 = 0, inl38 = 0, inl39 = 0;
  parameter real inl40 = 0, inl41 = 0, inl42 = 0, inl43 = 0, inl44 = 0, inl45 = 0, inl46 = 0, inl47 = 0;
  parameter real inl48 = 0, inl49 = 0, inl50 = 0, inl51 = 0, inl52 = 0, inl53 = 0, inl54 = 0, inl55 = 0;
  parameter real inl56 = 0, inl57 = 0, inl58 = 0, inl59 = 0, inl60 = 0, inl61 = 0, inl62 = 0, inl63 = 0;

  integer code;
  real half, enable, clamped, lsb, inl, tap, target, error, rate, vsg;

  analog begin
    half = V(VDD, VSS) / 2;

    // Read the control pins as soft logic levels
    enable = 1 / (1 + limexp(-(V(BIAS_EN, VSS) - half) / v_logic));
    clamped = 1 / (1 + limexp(-(V(CLAMP, VSS) - half) / v_logic));

    // Read the code
    code = 0;
    if (V(CODE0, VSS) > half) code = code + 1;
    if (V(CODE1, VSS) > half) code = code + 2;
    if (V(CODE2, VSS) > half) code = code + 4;
    if (V(CODE3, VSS) > half) code = code + 8;
    if (V(CODE4, VSS) > half) code = code + 16;
    if (V(CODE5, VSS) > half) code = code + 32;

    // Look up the tap error
    case (code)
      0: inl = inl0;   1: inl = inl1;   2: inl = inl2;   3: inl = inl3;
      4: inl = inl4;   5: inl = inl5;   6: inl = inl6;   7: inl = inl7;
      8: inl = inl8;   9: inl = inl9;   10: inl = inl10; 11: inl = inl11;
      12: inl = inl12; 13: inl = inl13; 14: inl = inl14; 15: inl = inl15;
      16: inl = inl16; 17: inl = inl17; 18: inl = inl18; 19: inl = inl19;
      20: inl = inl20; 21: inl = inl21; 22: inl = inl22; 23: inl = inl23;
      24: inl = inl24; 25: inl = inl25; 26: inl = inl26; 27: inl = inl27;
      28: inl = inl28; 29: inl = inl29; 30: inl = inl30; 31: inl = inl31;
      32: inl = inl32; 33: inl = inl33; 34: inl = inl34; 35: inl = inl35;
      36: inl = inl36; 37: inl = inl37; 38: inl = inl38; 39: inl = inl39;
      40: inl = inl40; 41: inl = inl41; 42: inl = inl42; 43: inl = inl43;
      44: inl = inl44; 45: inl = inl45; 46: inl = inl46; 47: inl = inl47;
      48: inl = inl48; 49: inl = inl49; 50: inl = inl50; 51: inl = inl51;
      52: inl = inl52; 53: inl = inl53; 54: inl = inl54; 55: inl = inl55;
      56: inl = inl56; 57: inl = inl57; 58: inl = inl58; 59: inl = inl59;
      60: inl = inl60; 61: inl = inl61; 62: inl = inl62; default: inl = inl63;
    endcase

    // Tap and buffer
    lsb = V(VREFH, VREFL) / 32;
    tap = V(VREFL, VSS) + (code + inl) * lsb / 2;
    target = 2 * (1 + gain_error) * (tap + vos);

    // Settle toward the target, or follow OUT while the clamp holds it
    error = target - V(settled, VSS);
    if (error > 0)
      rate = min(error / tau_rise, slew_rise);
    else
      rate = max(error / tau_fall, -slew_fall);
    rate = (1 - clamped) * rate + clamped * (V(OUT, VSS) - V(settled, VSS)) / tau_clamp;
    I(settled, VSS) <+ 1p * (ddt(V(settled, VSS)) - rate);

    // Drive OUT while enabled; the clamp holds it at VSS
    I(OUT, VSS) <+ enable * (1 - clamped) * (V(OUT, VSS) - V(settled, VSS)) / r_out;
    I(OUT, VSS) <+ clamped * V(OUT, VSS) / r_clamp;

    // String current through the foot switch
    I(VREFH, VREFL) <+ enable * V(VREFH, VREFL) / r_string;

    // Bias pin: PMOS diode from VDD behind the switch
    vsg = max(V(VDD, IBIAS) - vt_bias, 0);
    I(VDD, IBIAS) <+ enable * k_bias * vsg * vsg;

    // Supply current
    I(VDD, VSS) <+ enable * i_active + (1 - enable) * i_pd;
  end
endmodule
