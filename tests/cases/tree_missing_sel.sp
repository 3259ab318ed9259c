* tree path measurement: no node named sel
.param itest=0
vt63 t63 0 0.445

* Stand in for the path to another node
rpath t63 other 40k
itest other 0 {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
