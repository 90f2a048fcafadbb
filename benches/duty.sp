* duty: start-up from enable, then frequency and counter-clock duty at the top and the low control setting
.include circuits/countclock.spice
.include benches/macro.spice

.param testlevel = 0

.control
set num_threads=1

* from EN low, top of the control range
alterparam enstart = 0
reset
tran 20p 250n
write duty_start.raw v(clk)

* top of the control range, EN high from the start
alterparam enstart = vdd
reset
tran 20p 60n
write duty_top.raw v(clk)

* low setting
* d = 0.66 V sits far enough under the 0.5 GHz step (near 0.69 V at ss_cold)
* that the spread of d from the driver offsets keeps every sample under it.
* The clock runs near 0.4 GHz here, so this run lasts 80 ns.
alterparam d = 0.66
reset
tran 20p 80n
write duty_low.raw v(clk)
rusage totcputime
.endc
.end
