* ring_alone: ring and level restorer on ideal rails

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd = 1.08

.param d = 0.8
.param vmid = 0.54

.include ../circuits/ring.spice
.include ../circuits/restorer.spice

.option method=gear reltol=1e-4 seed=1

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtop top 0 {vmid + d/2}
vbot bot 0 {vmid - d/2}
vmid mid 0 {vmid}
rtop top rtop 10
rbot bot rbot 10
rmid mid vmidn 10
ctop rtop 0 2p
cbot rbot 0 2p
crail rtop rbot 0.5p

* circuit under test
xring rtop rbot vmidn 0 p1 p2 p3 p4 p5 p6 p7 ring
xrest vdd 0 en p1 p2 p3 p4 p5 p6 p7 clk ckdiv restorer
cclk clk 0 50f
cdiv ckdiv 0 5f

* The ring is kicked out of its symmetric state by one odd node.
.ic v(p1)={vmid + d/2} v(p2)={vmid - d/2} v(p3)={vmid + d/2} v(p4)={vmid - d/2}

.control
set num_threads=1
tran 1p 24n uic
meas tran vsup avg v(vdd) from=8n to=24n
let vhalf = vsup/2

* ring and clock edges after start-up
* The window is 16 ns long so that two periods fit at the slowest corner
* (about 0.21 GHz at ss_cold, d = 0.62 V).
meas tran ring_r1 when v(p1)=0.54 rise=1 td=8n
meas tran ring_r3 when v(p1)=0.54 rise=3 td=8n
meas tran clk_r1 when v(clk)=vhalf rise=1 td=8n
meas tran clk_f1 when v(clk)=vhalf fall=1 td=clk_r1
meas tran clk_r2 when v(clk)=vhalf rise=2 td=8n
meas tran clk_f2 when v(clk)=vhalf fall=1 td=clk_r2
meas tran clk_r3 when v(clk)=vhalf rise=3 td=8n

* levels and currents
meas tran ring_hi max v(p1) from=8n to=24n
meas tran ring_lo min v(p1) from=8n to=24n
meas tran clk_hi max v(clk) from=8n to=24n
meas tran clk_lo min v(clk) from=8n to=24n
meas tran i_top avg i(vtop) from=ring_r1 to=ring_r3
meas tran i_vdd avg i(vdd) from=ring_r1 to=ring_r3

let f_ring_ghz = 2e-9/(ring_r3 - ring_r1)
let f_clk_ghz = 2e-9/(clk_r3 - clk_r1)
let duty_pct = 100*((clk_f1 - clk_r1) + (clk_f2 - clk_r2))/(clk_r3 - clk_r1)
let clk_swing_pct = 100*(clk_hi - clk_lo)/vsup
let ring_swing_v = ring_hi - ring_lo
let ring_ua = -1e6*i_top
let restorer_ua = -1e6*i_vdd
echo "f_ring_ghz = $&f_ring_ghz"
echo "f_clk_ghz = $&f_clk_ghz"
echo "duty_pct = $&duty_pct"
echo "clk_swing_pct = $&clk_swing_pct"
echo "ring_swing_v = $&ring_swing_v"
echo "ring_ua = $&ring_ua"
echo "restorer_ua = $&restorer_ua"
rusage time
.endc

.end
