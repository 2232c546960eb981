one-pole loop probed at its break
* ---------------------------------------------------------------------------
* ac_ideal.sp  one-pole loop with a known return ratio
* ---------------------------------------------------------------------------

* T = 1000 RL / (RL + Ro) / (1 + s CL (RL || Ro))
.param sv=1 si=0
e1 o1 0 g 0 -1000
ro o1 go 100k
vloop g go dc 0 ac {sv}
iloop 0 g dc 0 ac {si}
rl g 0 1meg
cl g 0 10p
.control
set num_threads=1
ac dec 5 1 1e9
wrdata ac_ideal_voltage.txt v(go) v(g) i(vloop)
alterparam sv=0
alterparam si=1
reset
ac dec 5 1 1e9
wrdata ac_ideal_current.txt v(go) v(g) i(vloop)
.endc
.end
