* tree path measurement: 40 and 80 kohm in series from T63 to SEL
.param itest=0
vt63 t63 0 0.445
vt0 t0 0 0.15

* Stand in for the path and an off branch
rpath1 t63 mid 40k
rpath2 mid sel 80k
roff t0 sel 1e15
itest sel 0 {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
