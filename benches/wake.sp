* wake: divided-clock frequency after enable from power-up and after a 100 ns disable
.include circuits/countclock.spice
.include benches/macro.spice

* EN low from the start, up at 1 ns, down at 420 ns and up again at 520 ns
.param d = 0.7
.param enstart = 0
.param toff = 420n

.control
set num_threads=1
tran 20p 940n
write wake.raw v(tout)
rusage totcputime
.endc
.end
