* core_ring: drawn ring and level restorer on bench-driven rails at d = 0.8 V and at the d that gives 1.0 GHz

.param d = 0.8

.option method=gear reltol=1e-4

* supplies through their source impedance
vsupply vsupply 0 {vdd}
ven en 0 {vdd}
vtop top 0 {vmid + d/2}
vbot bot 0 {vmid - d/2}
vmid mid 0 {vmid}
rsupply vsupply vdd 10
rtop top rtop 10
rbot bot rbot 10
rmid mid vmidn 10
csupply vdd 0 2p
ctop rtop 0 2p
cbot rbot 0 2p
crail rtop rbot 0.5p

* blocks under test
xring rtop rbot vmidn 0 p1 p2 p3 p4 p5 p6 p7 ring
xrest vdd 0 en p1 p2 p3 p4 p5 p6 p7 clk ckdiv restorer
cclk clk 0 50f
xdiv vdd 0 en ckdiv q tspc_div2

* One odd node kicks the ring out of its symmetric state.
.ic v(p1)={vmid + d/2} v(p2)={vmid - d/2} v(p3)={vmid + d/2} v(p4)={vmid - d/2}

.control
set num_threads=1
save v(clk) v(vdd)

* top of the control range
tran 1p 10n uic
meas tran vsup avg v(vdd) from=4n to=10n
let vhalf = vsup/2

* clock edges after start-up
meas tran clk_r1 when v(clk)=vhalf rise=1 td=4n
meas tran clk_f1 when v(clk)=vhalf fall=1 td=clk_r1
meas tran clk_r2 when v(clk)=vhalf rise=2 td=4n
meas tran clk_f2 when v(clk)=vhalf fall=1 td=clk_r2
meas tran clk_r3 when v(clk)=vhalf rise=3 td=4n

let f_clk_ghz = 2e-9/(clk_r3 - clk_r1)
let duty_pct = 100*((clk_f1 - clk_r1) + (clk_f2 - clk_r2))/(clk_r3 - clk_r1)
echo "f_clk_ghz = $&f_clk_ghz"
echo "duty_pct = $&duty_pct"
write core_ring.raw v(clk) v(vdd)

* search for 1.0 GHz
* Regula falsi with the Illinois halving on ln f, from 0.55 V and 0.75 V, and from the top of
* the control range when 0.75 V is still slow. A run without a fourth CLK rise by 6 ns counts
* as under 1.0 GHz, which gives one by about 4.5 ns, and the next step bisects. Steps of 10 ps
* read up to 0.2 % off, so the search stops within 0.5 % and the measuring run is held to 1 %.
* The search_rise measures fail by design on a slow or stopped clock.

* search state
* It lives in the const plot, because every run makes a new current plot.
setplot const
let search_runs = 0
let search_limit = 8
let found = 0
let failed = 0
let refining = 0
let last_side = 0
let have_low = 0
let have_high = 0
let read_low = 0
let d_low = 0
let d_high = 0
let log_low = 0
let log_high = 0
let d_try = 0.55

while search_runs < search_limit
  alterparam d = $&d_try
  reset
  tran 10p 6n uic
  let search_runs = search_runs + 1

  * one reading
  meas tran search_supply avg v(vdd) from=1n to=6n
  let search_half = search_supply/2
  let search_rise2 = 0
  let search_rise4 = 0
  meas tran search_rise2 when v(clk)=search_half rise=2
  meas tran search_rise4 when v(clk)=search_half rise=4
  let read_try = 0
  let log_try = 0
  if search_rise4 > 0
    let read_try = 1
    let f_try = 2e-9/(search_rise4 - search_rise2)
    let log_try = ln(f_try)
    echo "search run $&search_runs at $&d_try V: $&f_try GHz"
    if abs(f_try - 1) <= 0.005
      let found = 1
      break
    end
  else
    echo "search run $&search_runs at $&d_try V: no fourth rise, under 1.0 GHz"
  end

  * keep the bracket
  if log_try > 0
    if last_side > 0
      let log_low = log_low/2
    end
    let have_high = 1
    let d_high = d_try
    let log_high = log_try
    if refining eq 1
      let last_side = 1
    end
  else
    if last_side < 0
      let log_high = log_high/2
    end
    let have_low = 1
    let d_low = d_try
    let log_low = log_try
    let read_low = read_try
    if refining eq 1
      let last_side = -1
    end
  end

  * next setting
  if have_low eq 0
    let failed = 1
    echo "error: core_ring search: CLK runs over 1.0 GHz at 0.55 V, so 1.0 GHz is not bracketed"
    break
  end
  if have_high eq 0
    if d_try > 0.79
      let failed = 1
      echo "error: core_ring search: CLK stays under 1.0 GHz or stops up to 0.8 V, so 1.0 GHz is not bracketed"
      break
    end
    if d_try < 0.75
      let d_try = 0.75
    else
      let d_try = 0.8
    end
  else
    let refining = 1
    if read_low eq 1
      let d_try = d_low - log_low*(d_high - d_low)/(log_high - log_low)
    else
      let d_try = (d_low + d_high)/2
    end
  end
end

if found eq 0
  if failed eq 0
    echo "error: core_ring search: no setting within 0.5 % of 1.0 GHz after $&search_runs runs"
  end
end

* measuring run at the found setting
* Steps of 5 ps read the period and duty here within 0.05 % of 1 ps steps, at a third of the cost.
if found eq 1
  alterparam d = $&d_try
  reset
  tran 5p 10n uic
  meas tran supply_1ghz avg v(vdd) from=4n to=10n
  let half_1ghz = supply_1ghz/2
  meas tran rise1_1ghz when v(clk)=half_1ghz rise=1 td=4n
  meas tran fall1_1ghz when v(clk)=half_1ghz fall=1 td=rise1_1ghz
  meas tran rise2_1ghz when v(clk)=half_1ghz rise=2 td=4n
  meas tran fall2_1ghz when v(clk)=half_1ghz fall=1 td=rise2_1ghz
  meas tran rise3_1ghz when v(clk)=half_1ghz rise=3 td=4n
  meas tran fall3_1ghz when v(clk)=half_1ghz fall=1 td=rise3_1ghz
  meas tran rise4_1ghz when v(clk)=half_1ghz rise=4 td=4n
  meas tran fall4_1ghz when v(clk)=half_1ghz fall=1 td=rise4_1ghz
  meas tran rise5_1ghz when v(clk)=half_1ghz rise=5 td=4n

  let d_1ghz_v = d_try
  let f_1ghz_ghz = 4e-9/(rise5_1ghz - rise1_1ghz)
  let high_1ghz = (fall1_1ghz - rise1_1ghz) + (fall2_1ghz - rise2_1ghz) + (fall3_1ghz - rise3_1ghz) + (fall4_1ghz - rise4_1ghz)
  let duty_1ghz_pct = 100*high_1ghz/(rise5_1ghz - rise1_1ghz)
  if abs(f_1ghz_ghz - 1) > 0.01
    echo "error: core_ring search: the measuring run at $&d_1ghz_v V reads $&f_1ghz_ghz GHz, off 1.0 GHz by over 1 %"
  else
    echo "d_1ghz_v = $&d_1ghz_v"
    echo "f_1ghz_ghz = $&f_1ghz_ghz"
    echo "duty_1ghz_pct = $&duty_1ghz_pct"
    write core_ring_1ghz.raw v(clk) v(vdd)
  end
end
.endc

.end
