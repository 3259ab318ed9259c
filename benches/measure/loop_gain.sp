* divtap loop-gain measurement

.control
foreach k 0 63
  alterparam code = $k
  reset
  ac dec 40 100 1e9

  * Find the crossover and phase margin
  let loop = -v(fbo) / v(fbi)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  * Start each checked result out of range, since a failed meas or let leaves its vector as it was.
  let fc_hz = 0
  meas ac loop_dc_db find loop_db at=100
  meas ac fc_hz when loop_db=0
  meas ac phase_c find loop_deg when loop_db=0
  let pm_deg = 180 + phase_c

  * Refuse a loop without negative feedback or a crossover
  * Require the phase at 100 Hz within 90 degrees of zero, since an inverted loop would read
  * as a margin above 180 degrees.
  let phase_low = 180
  let phase_low = loop_deg[0]
  if fc_hz <= 0 | abs(phase_low) > 90
    echo "Error: loop gain: no 0 dB crossover or no negative feedback at code $k"
    quit 1
  end

  * Add the divider's 6 dB to the loop gain
  let gain_ol_db = loop_dc_db + 6.0206
  let fc_mhz = fc_hz / 1e6
  echo "pm_deg = $&pm_deg"

  * Delimit $k with braces, since echo keeps the quotes of a "" join
  echo "fc_code{$k}_mhz = $&fc_mhz"
  echo "gain_ol_code{$k}_db = $&gain_ol_db"
end
.endc
