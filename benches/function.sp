* function: divide ratio at the top of the control range, TOUT quiet with TEST low, CLK low with EN low, enable edges, low setting at 1.32 V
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

* enable edges, at the low test setting
* A 2 ns EN-low pulse at 60 ns, EN low from 260 to 370 ns, then the restart from that
* disabled state, which at ss_cold takes about 100 ns to its first ring cycle. The low setting
* has the longest clock phases and costs the least to simulate.
alterparam enstart = vdd
alterparam ten = 1n
alterparam d = 0.62
alterparam tglitch = 60n
alterparam toff = 260n
alterparam tgap = 110n
reset
tran 20p 510n
write function_enable.raw v(clk) v(en) i(vsupply) v(xdut.p1) v(xdut.rtop) v(xdut.rbot)
alterparam tglitch = 1
alterparam toff = 2
alterparam tgap = 100n

* the low test setting at the high supply, where the taps reach least of VDD
alterparam d = 0.62
alterparam vdd = 1.32
reset
tran 20p 80n
write function_high_supply.raw v(clk)
rusage totcputime
.endc
.end
