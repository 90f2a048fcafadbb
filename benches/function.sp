* function: divide ratio at the top of the control range, TOUT quiet with TEST low, CLK low with EN low, low setting at 1.32 V
.include circuits/countclock.spice
.include benches/macro.spice

.control
set num_threads=1

* test mode on
tran 20p 80n
write function_test.raw v(clk) v(tout)

* test mode off
alterparam testlevel = 0
reset
tran 20p 60n
write function_quiet.raw v(clk) v(tout)

* EN held low for the whole run
alterparam enstart = 0
alterparam ten = 1
reset
tran 20p 5n
write function_hold.raw v(clk)

* the low test setting at the high supply, where the taps reach least of VDD
alterparam enstart = vdd
alterparam ten = 1n
alterparam d = 0.62
alterparam vdd = 1.32
reset
tran 20p 80n
write function_high_supply.raw v(clk)
rusage totcputime
.endc
.end
