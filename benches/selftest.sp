* selftest: self-test counter on the transistor divided clock over its 1 us window
.include circuits/countclock.spice
.include benches/macro.spice

.param d = 0.62
.param testlevel = 0

* bench clock and self-test pins, 100 ohm and 100 ps edges
* START rises halfway between two REFCLK edges, ahead of the one at 70 ns. The rails are
* still settling then, which does not matter because COUNT and the reference frequency are
* both taken over the same window.
vrefclk refclkpin 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rrefclk refclkpin refclk 100
vrstn rstnpin 0 pwl(0 0 30n 0 30.1n {vdd})
rrstn rstnpin rstn 100
vstart startpin 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
rstart startpin start 100

* counter input on CLK/8
ccounter clk8 0 2f

* self-test counter in Icarus
aclock [refclk rstn start clk8] [drefclk drstn dstart dclk8] threshold
.model threshold adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
acounter [drefclk drstn dstart dclk8] [dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dpass dpassall] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/selftest_cosim.vvp"]
aoutputs [dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dpass dpassall]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass passall] levels
.model levels dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
set num_threads=1
tran 20p 1180n
write selftest.raw v(refclk) v(clk8) v(start) v(done) v(pass) v(passall) v(count8) v(count7) v(count6) v(count5)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
rusage totcputime
.endc
.end
