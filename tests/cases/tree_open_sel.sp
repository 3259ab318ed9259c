* tree path measurement: SEL with no path to any tap
.param itest=0
vt63 t63 0 0.445

* Leave the path open
rpath t63 mid 40k
itest sel 0 {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
