divtap_hv bias wake: PB and PO settling and the pin current

.param t_enable=200n t_release={t_enable + 0.64u}
.include $ROOT/benches/hv/include/references.sp
.include $ROOT/benches/hv/blocks/include/bias_bench.sp
.include $ROOT/benches/hv/blocks/include/bias_wake_measure.sp
.end
