* span: counter-clock frequency from the top of the control range down in 0.05 V steps
.include circuits/countclock.spice
.include benches/macro.spice

* Each step restarts from an operating point at its own d and is measured
* from 40 ns on, once the rails have taken up the ring's current. The descent stops
* after the first step whose five periods take longer than 0.5 GHz allows;
* those measures fail by design on a slow or stopped clock.
.control
set num_threads=1
let step = 0
let dstep = 0.8
while step < 11
  alterparam d = $&dstep
  reset
  tran 20p 60n
  set index = "$&step"
  write span_{$index}.raw v(clk)
  let half = v(vdd)[0]/2
  let tfirst = 0
  let tsixth = 1
  meas tran tfirst when v(clk)=$&half rise=1 from=40n
  meas tran tsixth when v(clk)=$&half rise=6 from=40n
  if tsixth - tfirst > 10n
    break
  end
  let dstep = dstep - 0.05
  let step = step + 1
end

* The top is read again once the rails have settled. The short runs read the clock
* up to 9 % high at 40 ns, which only makes the bottom step look faster than it is.
* The post reads the last 20 ns and refuses it if it still moves 0.1 % from the
* 20 ns before, which ss_cold passes from about 230 ns.
alterparam d = 0.8
reset
tran 20p 240n
write span_top_settled.raw v(clk)
rusage totcputime
.endc
.end
