* divtap psrr measurement

.control
foreach k 32 63
  alterparam code = $k
  reset
  alter @vdd[acmag] = 1
  ac dec 50 1e3 1e8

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

  * Read each gate line's residual against VDD at the band edges
  let residual = db((v(pb) - v(vdd)) / v(vdd))
  let residual_low = 1e9
  let residual_high = 1e9
  meas ac residual_low find residual at=1e5
  meas ac residual_high find residual at=2e7
  let po_residual = db((v(po) - v(vdd)) / v(vdd))
  let po_residual_low = 1e9
  let po_residual_high = 1e9
  meas ac po_residual_low find po_residual at=1e5
  meas ac po_residual_high find po_residual at=2e7
  if residual_low > 1e8 | residual_high > 1e8 | po_residual_low > 1e8 | po_residual_high > 1e8
    echo "Error: psrr: no response at PB or PO at code $k"
    quit 1
  end

  * Take the worst PSRR and residual from 100 kHz to 20 MHz
  * The edges come from the interpolated finds, since 20 MHz is not a point of the sweep.
  let band_min = psrr_100k
  let band_mhz = 0.1
  if psrr_20m < band_min
    let band_min = psrr_20m
    let band_mhz = 20
  end
  let residual_max = residual_low
  if residual_high > residual_max
    let residual_max = residual_high
  end
  let po_residual_max = po_residual_low
  if po_residual_high > po_residual_max
    let po_residual_max = po_residual_high
  end
  let points = length(psrr)
  let i = 0
  while i < points
    let f = real(frequency[i])
    if f > 1e5 & f < 2e7
      if psrr[i] < band_min
        let band_min = psrr[i]
        let band_mhz = f / 1e6
      end
      if residual[i] > residual_max
        let residual_max = residual[i]
      end
      if po_residual[i] > po_residual_max
        let po_residual_max = po_residual[i]
      end
    end
    let i = i + 1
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
  echo "psrr_band_min_db = $&band_min"
  echo "psrr_band_min_mhz = $&band_mhz"
  echo "pb_residual_db = $&residual_max"
  echo "po_residual_db = $&po_residual_max"
end
.endc
