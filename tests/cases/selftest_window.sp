* self-test pins from sources: CLK8 at 9.9 ns, so 101.01 counts expected and 101 CLK8 rises in the window
vrefclk refclk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n)
vstart start 0 pwl(0 0 60n 0 60.1n 1.2 100n 1.2 100.1n 0)
vclk8 clk8 0 pulse(0 1.2 3n 100p 100p 4.85n 9.9n)

* counter outputs through 0 to 1 V levels, COUNT = 101 from 1100 ns
vdone done 0 pwl(0 0 1100n 0 1100.1n 1)
vpass pass 0 pwl(0 0 1100n 0 1100.1n 1)
vcount8 count8 0 0
vcount7 count7 0 0
vcount6 count6 0 pwl(0 0 1100n 0 1100.1n 1)
vcount5 count5 0 pwl(0 0 1100n 0 1100.1n 1)
vcount4 count4 0 0
vcount3 count3 0 0
vcount2 count2 0 pwl(0 0 1100n 0 1100.1n 1)
vcount1 count1 0 0
vcount0 count0 0 pwl(0 0 1100n 0 1100.1n 1)

.tran 1n 1180n
.control
set num_threads=1
run
write selftest.raw v(refclk) v(clk8) v(start) v(done) v(pass) v(count8) v(count7) v(count6) v(count5)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
