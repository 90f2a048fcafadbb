* duty: start-up from enable and frequency at the top of the control range, duty at the top and bottom of the span
.include circuits/countclock.spice
.include benches/macro.spice

.param testlevel = 0

.control
set num_threads=1

* from EN low, top of the control range
* The last 40 ns also give the frequency at the top, within about 2 % of settled and low.
alterparam enstart = 0
reset
tran 20p 250n
write duty_start.raw v(clk)
alterparam enstart = vdd

* top of the span
* The drawn ring gives about 1.0 GHz at d = 0.73 V at ss_cold. At d = 0.8 V it runs
* near 1.5 GHz, above the span, where the restorer's duty spreads far wider.
alterparam d = 0.73
reset
tran 20p 60n
write duty_span.raw v(clk)

* low setting
* d = 0.62 V sits far enough under the 0.5 GHz step that the spread of d from the
* driver offsets keeps every sample under it. The clock runs near 0.35 GHz here,
* so this run lasts 80 ns.
alterparam d = 0.62
reset
tran 20p 80n
write duty_low.raw v(clk)
rusage totcputime
.endc
.end
