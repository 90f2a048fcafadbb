* duty: start-up, frequency and counter-clock duty from enable, at the top and the low control setting
.include circuits/countclock.spice
.include benches/macro.spice

* The low setting sits far enough under the 0.5 GHz step that the spread of d
* (sigma near 2 mV from the driver offsets) keeps every sample under it.
.param dlow = 0.62
.param enstart = 0
.param testlevel = 0

.control
set num_threads=1

* from EN low, top of the control range
tran 20p 300n
write duty_top.raw v(clk)

* low setting, EN high from the start, swept over the supply range
alterparam enstart = vdd
alterparam d = dlow
reset
tran 20p 80n
write duty_low_1p08.raw v(clk)
alterparam vdd = 1.2
reset
tran 20p 80n
write duty_low_1p20.raw v(clk)
alterparam vdd = 1.32
reset
tran 20p 80n
write duty_low_1p32.raw v(clk)
rusage totcputime
.endc
.end
