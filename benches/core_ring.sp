* core_ring: drawn ring and level restorer on bench-driven rails at d = 0.8 V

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
xrest vdd 0 en en 0 p1 p2 p3 p4 p5 p6 p7 clk ckdiv restorer
cclk clk 0 50f
xdiv vdd 0 en ckdiv q tspc_div2

* One odd node kicks the ring out of its symmetric state.
.ic v(p1)={vmid + d/2} v(p2)={vmid - d/2} v(p3)={vmid + d/2} v(p4)={vmid - d/2}

.control
set num_threads=1
save v(clk) v(vdd)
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
.endc

.end
