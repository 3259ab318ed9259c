* divtap noise measurement

.control
foreach k 32 63
  alterparam code = $k
  reset
  alter @vdd[acmag] = 1
  noise v(out) vdd dec 20 100 1e8

  * Take the noise from 100 Hz to 100 MHz
  * Start each checked result at 0, since a failed let keeps the vector as it was.
  let total_uv = 0
  let total_uv = onoise_total * 1e6
  if total_uv <= 0
    echo "Error: noise: no integrated output noise at code $k"
    quit 1
  end
  if $k = 32
    echo "noise_uv = $&total_uv"
  else
    echo "noise_code63_uv = $&total_uv"
  end

  * Read the density at 10 kHz, the 41st point of the sweep
  setplot previous
  let density_nv = 0
  if abs(frequency[40] / 1e4 - 1) > 1e-3 | onoise_spectrum[40] <= 0
    echo "Error: noise: no output noise density at 10 kHz at code $k"
    quit 1
  end
  let density_nv = onoise_spectrum[40] * 1e9
  if $k = 32
    echo "noise_10k_nv = $&density_nv"
  else
    echo "noise_10k_code63_nv = $&density_nv"
  end
end
.endc
