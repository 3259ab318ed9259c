* decode skew measurement: B2 never falls

* Set the supply
.param vdd=1.2

* Drive B and BN with 100 ps edges at 1.3 ns and 5.3 ns, B moved by each bit's skew
vb0 b0 0 pwl(0n 0 1.25n 0 1.35n 1.2 5.25n 1.2 5.35n 0)
vbn0 bn0 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)
vb1 b1 0 pwl(0n 0 1.32n 0 1.42n 1.2 5.25n 1.2 5.35n 0)
vbn1 bn1 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)
vb2 b2 0 pwl(0n 0 1.25n 0 1.35n 1.2)
vbn2 bn2 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)
vb3 b3 0 pwl(0n 0 1.25n 0 1.35n 1.2 5.25n 1.2 5.35n 0)
vbn3 bn3 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)
vb4 b4 0 pwl(0n 0 1.25n 0 1.35n 1.2 5.23n 1.2 5.33n 0)
vbn4 bn4 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)
vb5 b5 0 pwl(0n 0 1.25n 0 1.35n 1.2 5.25n 1.2 5.35n 0)
vbn5 bn5 0 pwl(0n 1.2 1.25n 1.2 1.35n 0 5.25n 0 5.35n 1.2)

.include $ROOT/benches/measure/decode_skew.sp
.end
