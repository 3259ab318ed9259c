* loop gain: the two-pole loop with a DC gain of 0.5

* Hold the DC gain at 0.5
.param code=0
.param dc_gain=0.5

* Drive FBI
vinject fbi 0 dc 0 ac 1

* Invert and set the first pole
gfirst first 0 fbi 0 {dc_gain * 1e-3}
rfirst first 0 1k
cfirst first 0 15.9155n

* Buffer and set the second pole
ebuffer buffered 0 first 0 1
rsecond buffered fbo 1k
csecond fbo 0 10.6103p

.include $ROOT/benches/measure/loop_gain.sp
.end
