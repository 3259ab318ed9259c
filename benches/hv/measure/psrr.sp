* divtap_hv psrr measurement

.control
foreach k 32 63
  alterparam code = $k
  reset

  let first_supply = 1
  foreach supply vddh vdd
    * Ripple one supply's source, the other held
    alter vddhsrc acmag = 0
    alter vddsrc acmag = 0
    alter {$supply}src acmag = 1
    ac dec 50 1e3 1e8

    * Refer OUT to the pin that carries the ripple
    let psrr = db(v($supply)) - db(v(out))
    * Start each checked result at 1e9, since a failed meas leaves its vector as it was.
    let psrr_100k = 1e9
    let psrr_1m = 1e9
    let psrr_20m = 1e9
    meas ac psrr_100k find psrr at=1e5
    meas ac psrr_1m find psrr at=1e6
    meas ac psrr_20m find psrr at=2e7
    if psrr_100k > 1e8 | psrr_1m > 1e8 | psrr_20m > 1e8
      echo "Error: psrr: no response at OUT from $supply at code $k"
      quit 1
    end

    * Take the worst PSRR from 100 kHz to 20 MHz
    * The edges come from the interpolated finds, since 20 MHz is not a point of the sweep.
    let band_min = psrr_100k
    if psrr_20m < band_min
      let band_min = psrr_20m
    end
    let points = length(psrr)
    let i = 0
    while i < points
      let f = real(frequency[i])
      if f > 1e5 & f < 2e7
        if psrr[i] < band_min
          let band_min = psrr[i]
        end
      end
      let i = i + 1
    end

    echo "psrr_{$supply}_100k_code{$k}_db = $&psrr_100k"
    echo "psrr_{$supply}_1m_code{$k}_db = $&psrr_1m"
    echo "psrr_{$supply}_20m_code{$k}_db = $&psrr_20m"
    echo "psrr_{$supply}_band_min_db = $&band_min"
    if $k = 32
      echo "psrr_{$supply}_100k_db = $&psrr_100k"
      echo "psrr_{$supply}_20m_db = $&psrr_20m"
    end

    * Read each gate line's residual against VDDH over the band
    if first_supply = 1
      let pb_residual = db((v(pb) - v(vddh)) / v(vddh))
      let po_residual = db((v(po) - v(vddh)) / v(vddh))
      let pb_max = -1e9
      let po_max = -1e9
      let pb_low = 1e9
      let po_low = 1e9
      meas ac pb_low find pb_residual at=1e5
      meas ac po_low find po_residual at=1e5
      if pb_low > 1e8 | po_low > 1e8
        echo "Error: psrr: no response at PB or PO at code $k"
        quit 1
      end
      let i = 0
      while i < points
        let f = real(frequency[i])
        if f >= 1e5 & f <= 2e7
          if pb_residual[i] > pb_max
            let pb_max = pb_residual[i]
          end
          if po_residual[i] > po_max
            let po_max = po_residual[i]
          end
        end
        let i = i + 1
      end
      echo "pb_residual_db = $&pb_max"
      echo "po_residual_db = $&po_max"
    end
    let first_supply = 0
  end
end
.endc
