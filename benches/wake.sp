* wake: divided-clock frequency after enable, from power-up and after a 100 ns disable, against a settled run
.include circuits/countclock.spice
.include benches/macro.spice

.param d = 0.7

.control
set num_threads=1

* from power-up: EN low from the start and up at 1 ns
alterparam enstart = 0
reset
tran 20p 370n
write wake_first.raw v(tout)

* after a disable: running from the operating point, EN low from 10 ns to 110 ns
alterparam enstart = vdd
alterparam toff = 10n
reset
tran 20p 480n
write wake_second.raw v(tout)

* settled reference: EN high throughout
alterparam toff = 2
reset
tran 20p 360n
write wake_settled.raw v(tout)
rusage totcputime
.endc
.end
