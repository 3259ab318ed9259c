* divtap loop-gain measurement

* Probe the closed loop at FB
* The series source has its positive side on FBI, the amplifier's input, and the current goes into FBI.
vprobe fbi fbo dc 0 ac 0
iprobe 0 fbi dc 0 ac 0

.control
foreach k 0 32 40 63
  alterparam code = $k
  reset

  * Inject a voltage in series
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1e9
  let v_series = v(fbi)
  let i_series = i(vprobe)
  set series_plot = $curplot

  * Inject a current into FBI
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1e9
  let v_shunt = v(fbi)
  let i_shunt = i(vprobe)

  * Combine both runs by Tian's formula
  let v1 = {$series_plot}.v_series
  let i1 = {$series_plot}.i_series
  let loop = -1 / (1 - 1 / (2 * (i1 * v_shunt - v1 * i_shunt) + v1 + i_shunt))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * Find the crossover and phase margin
  * Start each checked result out of range, since a failed meas or let leaves its vector as it was.
  let fc_hz = 0
  let loop_dc_db = -1e9
  meas ac loop_dc_db find loop_db at=100
  meas ac fc_hz when loop_db=0
  meas ac phase_c find loop_deg when loop_db=0
  let pm_deg = 180 + phase_c

  * Refuse a loop without gain, a crossover or negative feedback
  * Require the phase at 100 Hz within 90 degrees of zero, since an inverted loop would read
  * as a margin above 180 degrees.
  let phase_low = 180
  let phase_low = loop_deg[0]
  if fc_hz <= 0 | loop_dc_db < 0 | abs(phase_low) > 90
    echo "Error: loop gain: no 0 dB crossover or no negative feedback at code $k"
    quit 1
  end

  * Add the divider's 6 dB to the loop gain
  let gain_ol_db = loop_dc_db + 6.0206
  let fc_mhz = fc_hz / 1e6
  echo "pm_deg = $&pm_deg"
  echo "gain_ol_db = $&gain_ol_db"

  * Delimit $k with braces, since echo keeps the quotes of a "" join
  echo "pm_code{$k}_deg = $&pm_deg"
  echo "fc_code{$k}_mhz = $&fc_mhz"
  echo "gain_ol_code{$k}_db = $&gain_ol_db"
end
.endc
