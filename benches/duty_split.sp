* duty_split: counter-clock duty spread from restorer and ring mismatch

.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd = 1.08
.param d = 0.66
.param vmid = 0.54

.include ../circuits/ring.spice
.include ../circuits/restorer.spice

* mismatch-free copies, written into the run folder by benches/nominal_copies.py
.include nominal.spice

.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtop top 0 {vmid + d/2}
vbot bot 0 {vmid - d/2}
vmid mid 0 {vmid}

* rail filter of one copy
.subckt railfilter top bot mid rtop rbot vmidn
rtop top rtop 10
rbot bot rbot 10
rmid mid vmidn 10
ctop rtop 0 2p
cbot rbot 0 2p
crail rtop rbot 0.5p
.ends railfilter

* Three copies run side by side, each on its own rail filter, so one transient gives one
* sample of each. Every device draws its own mismatch, so the copies do not share draws.

* mismatch everywhere
xfilt1 top bot mid rtop1 rbot1 mid1 railfilter
xring1 rtop1 rbot1 mid1 0 a1 a2 a3 a4 a5 a6 a7 ring
xrest1 vdd 0 en a1 a2 a3 a4 a5 a6 a7 clk_both div1 restorer
cclk1 clk_both 0 50f
cdiv1 div1 0 5f

* restorer mismatch only
xfilt2 top bot mid rtop2 rbot2 mid2 railfilter
xring2 rtop2 rbot2 mid2 0 b1 b2 b3 b4 b5 b6 b7 ring_nominal
xrest2 vdd 0 en b1 b2 b3 b4 b5 b6 b7 clk_restorer div2 restorer
cclk2 clk_restorer 0 50f
cdiv2 div2 0 5f

* ring mismatch only
xfilt3 top bot mid rtop3 rbot3 mid3 railfilter
xring3 rtop3 rbot3 mid3 0 c1 c2 c3 c4 c5 c6 c7 ring
xrest3 vdd 0 en c1 c2 c3 c4 c5 c6 c7 clk_ring div3 restorer_nominal
cclk3 clk_ring 0 50f
cdiv3 div3 0 5f

* ring kick
.ic v(a1)={vmid + d/2} v(a2)={vmid - d/2} v(a3)={vmid + d/2} v(a4)={vmid - d/2}
.ic v(b1)={vmid + d/2} v(b2)={vmid - d/2} v(b3)={vmid + d/2} v(b4)={vmid - d/2}
.ic v(c1)={vmid + d/2} v(c2)={vmid - d/2} v(c3)={vmid + d/2} v(c4)={vmid - d/2}

.control
set num_threads=1
save clk_both clk_restorer clk_ring
let duty_both = vector(20)*0
let duty_restorer = vector(20)*0
let duty_ring = vector(20)*0
let index = 0

* The seed is set before each reset, which parses the netlist again and draws anew.
* The clock runs near 0.40 GHz, so four whole cycles after 10 ns fit in 24 ns.
* Edges are taken at 0.54 V, half of vdd, so change both together.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  reset
  tran 1p 24n uic
  foreach copy both restorer ring
    meas tran r1 when v(clk_$copy)=0.54 rise=1 td=10n
    meas tran r2 when v(clk_$copy)=0.54 rise=2 td=10n
    meas tran r3 when v(clk_$copy)=0.54 rise=3 td=10n
    meas tran r4 when v(clk_$copy)=0.54 rise=4 td=10n
    meas tran r5 when v(clk_$copy)=0.54 rise=5 td=10n
    meas tran f1 when v(clk_$copy)=0.54 fall=1 td=r1
    meas tran f2 when v(clk_$copy)=0.54 fall=1 td=r2
    meas tran f3 when v(clk_$copy)=0.54 fall=1 td=r3
    meas tran f4 when v(clk_$copy)=0.54 fall=1 td=r4
    let duty = 100*((f1 - r1) + (f2 - r2) + (f3 - r3) + (f4 - r4))/(r5 - r1)
    let const.duty_{$copy}[index] = duty
  end
  setplot const
  let this_both = duty_both[index]
  let this_restorer = duty_restorer[index]
  let this_ring = duty_ring[index]
  echo "seed $seed: both $&this_both restorer $&this_restorer ring $&this_ring"
  let index = index + 1
  destroy all
end

* spread of each
setplot const
foreach copy both restorer ring
  let worst_low = vecmin(duty_{$copy})
  let worst_high = vecmax(duty_{$copy})
  let spread_mean = mean(duty_{$copy})
  let spread_sigma = stddev(duty_{$copy})
  echo "$copy: mean $&spread_mean sigma $&spread_sigma min $&worst_low max $&worst_high"
end
rusage time
.endc


.end
