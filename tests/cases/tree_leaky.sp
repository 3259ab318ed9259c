* tree path measurement: 40 kohm with 5 nA leaking into SEL
.param itest=0
vt63 t63 0 0.445

* Stand in for the path and its leakage
rpath t63 sel 40k
ileak 0 sel 5n
itest sel 0 {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
