* loop gain: the two-pole loop with its sign inverted

* Double the DC gain from code 0 to code 63
.param code=0
.param dc_gain={1000 * (1 + code / 63)}

* Drive FBI
vinject fbi 0 dc 0 ac 1

* Set the first pole
gfirst 0 first fbi 0 {dc_gain * 1e-3}
rfirst first 0 1k
cfirst first 0 15.9155n

* Buffer and set the second pole
ebuffer buffered 0 first 0 1
rsecond buffered fbo 1k
csecond fbo 0 10.6103p

.include $ROOT/benches/measure/loop_gain.sp
.end
