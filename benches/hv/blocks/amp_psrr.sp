* divtap_hv amplifier PSRR from VDDH

.param code=32 step_codes=0 step_time=1 rtap=85k cfw=28u line_residual=0 pd_on=0 clamp_on=0
.include $ROOT/benches/hv/blocks/amp_fixture.sp
vprobe fbi fbo 0

.control
save v(out)

* Ideal lines, then lines with -30 dB of residual in and out of phase
foreach res 0 0.0316 -0.0316
  foreach k 32 63
    alterparam code = $k
    alterparam line_residual = $res
    reset
    alter @vddhsrc[acmag] = 1
    ac dec 50 1e3 1e8

    * Read PSRR at the spot frequencies
    let psrr = -db(v(out))
    let psrr_100k = 1e9
    let psrr_20m = 1e9
    meas ac psrr_100k find psrr at=1e5
    meas ac psrr_20m find psrr at=2e7
    if psrr_100k > 1e8 | psrr_20m > 1e8
      echo "Error: psrr: no response at OUT at code $k"
      quit 1
    end
    echo "residual $res code $k: psrr_100k $&psrr_100k psrr_20m $&psrr_20m"
    if $res = 0
      echo "psrr_100k_code{$k}_db = $&psrr_100k"
      echo "psrr_20m_code{$k}_db = $&psrr_20m"
    else
      echo "psrr_100k_residual_db = $&psrr_100k"
      echo "psrr_20m_residual_db = $&psrr_20m"
    end
  end
end
.endc
.end
