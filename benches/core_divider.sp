* core_divider: drawn first divider stage at a 3.2 GHz input, loaded by the next stage

.param fin = 3.2g
.param tck = {1/fin}

.option method=gear reltol=1e-4

* supply through its source impedance
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 10
csupply vdd 0 2p

* input clock with 30 ps edges through 100 ohm
vck cksource 0 pulse(0 {vdd} {tck/4} 30p 30p {tck/2-30p} {tck})
rck cksource ck 100

* stage under test and the stage after it
xdiv vdd 0 vdd ck q tspc_div2
xnext vdd 0 vdd q q2 tspc_div2

.control
set num_threads=1
save v(ck) v(q) v(vdd)
tran 1p 12n
meas tran vsup avg v(vdd) from=4n to=12n
let vhalf = vsup/2

* whole periods after start-up
meas tran ck_first when v(ck)=vhalf rise=1 td=4n
meas tran ck_last when v(ck)=vhalf rise=17 td=4n
meas tran q_first when v(q)=vhalf rise=1 td=4n
meas tran q_last when v(q)=vhalf rise=9 td=4n

let fin_ghz = 16/(ck_last - ck_first)/1e9
let fout_ghz = 8/(q_last - q_first)/1e9
let ratio = fin_ghz/fout_ghz
echo "fin_ghz = $&fin_ghz"
echo "fout_ghz = $&fout_ghz"
echo "ratio = $&ratio"
write core_divider.raw v(q) v(vdd)
.endc

.end
