* tree path measurement: test current source turned round
.param itest=0
vt63 t63 0 0.445

* Stand in for the path with the source's nodes swapped
rpath t63 sel 40k
itest 0 sel {itest}

.include $ROOT/benches/measure/tree_path.sp
.end
