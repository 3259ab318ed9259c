divtap_hv bias wake with a bounded bench sink

.param t_enable=200n t_release={t_enable + 0.64u}
.include $ROOT/benches/hv/blocks/include/sink_bounded.sp
.include $ROOT/benches/hv/blocks/include/bias_bench.sp
.include $ROOT/benches/hv/blocks/include/bias_wake_measure.sp
.end
