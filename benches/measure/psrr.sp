* divtap psrr measurement

.control
foreach k 32 63
  alterparam code = $k
  reset
  alter @vdd[acmag] = 1
  ac dec 20 1e3 1e8

  * Read PSRR and the tap ripple at the spot frequencies
  let psrr = -db(v(out))
  let tap = db(v(xdut.sel))
  * Start each checked result at 1e9, since a failed meas leaves its vector as it was.
  let psrr_100k = 1e9
  let psrr_1m = 1e9
  let psrr_20m = 1e9
  let tap_100k = 1e9
  meas ac psrr_100k find psrr at=1e5
  meas ac psrr_1m find psrr at=1e6
  meas ac psrr_20m find psrr at=2e7
  meas ac tap_100k find tap at=1e5
  if psrr_100k > 1e8 | psrr_1m > 1e8 | psrr_20m > 1e8 | tap_100k > 1e8
    echo "Error: psrr: no response at OUT or at the tap at code $k"
    quit 1
  end

  * Keep the mid-code curve for the datasheet plot
  if $k = 32
    print psrr > psrr_code32.txt
    echo "psrr_100k_db = $&psrr_100k"
    echo "psrr_1m_db = $&psrr_1m"
    echo "psrr_20m_db = $&psrr_20m"
    echo "tap_ripple_100k_db = $&tap_100k"
  else
    echo "psrr_100k_code63_db = $&psrr_100k"
    echo "psrr_20m_code63_db = $&psrr_20m"
    echo "tap_ripple_100k_code63_db = $&tap_100k"
  end
end
.endc
