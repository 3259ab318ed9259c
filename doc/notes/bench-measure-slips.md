# Bench measurement slips

Several benches first printed no figure. The sign-off tool reported a void run in each case, so none of them passed silently.

| Bench | Symptom | Cause | Fix |
|---|---|---|---|
| psrr | `argument out of range for db` | `reset` after `alterparam` cleared the ac magnitude set on VDD | set the ac magnitude after each reset |
| wake | PB not found | PB is the core's net, so its name is `xcore.pb`, not `xcore.xbias.pb` | probe `xdut.xanalog.xcore.pb` |
| wake | `out of interval` | `find ... at=` on the last time point | measure 10 ns before the end |
| chain | no such variable | `echo` cannot index a vector | one scalar for each check point |
| ripple | indexing a scalar | an ac result with one point is already a scalar | use it directly |
