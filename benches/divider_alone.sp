* divider_alone: three tspc_div2 and the test gate, ratio, supply current and quiet output
.param fin = 3.2g

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd = 1.32

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/tspc_div2.spice
.include ../circuits/testgate.spice

.option method=gear reltol=1e-4
.option seed=1

* timing in input periods
.param tck = {1/fin}
.param ttest = {64*tck}
.param tmeas = {96*tck}
.param tstop = {168*tck}
.param tstep = {tck/100}
.csparam tck = {tck}
.csparam ttest = {ttest}
.csparam tmeas = {tmeas}
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam vdd = {vdd}

* supplies, chain and gate apart
vdiv vddiv 0 {vdd}
vgate vddgate 0 {vdd}

* input clock
vck cksource 0 pulse(0 {vdd} {tck/4} 30p 30p {tck/2-30p} {tck})
rck cksource ck 100
xwck ck 0 cparasitic c=5f

* test mode, off for the first 64 input periods
vtest testsource 0 pulse(0 {vdd} {ttest} 30p 30p 1 2)
rtest testsource test 1k

* device under test
xdiv1 vddiv 0 vddiv ck d2 tspc_div2
xdiv2 vddiv 0 vddiv d2 d4 tspc_div2
xdiv3 vddiv 0 vddiv d4 d8 tspc_div2
xgate vddgate 0 test d8 tout testgate
cload tout 0 50f

.control
set num_threads=1
tran $&tstep $&tstop
rusage time

let vhalf = vdd/2

* frequencies over whole output periods
meas tran ck_first when v(ck)=vhalf rise=1 td=$&tmeas
meas tran ck_last when v(ck)=vhalf rise=33 td=$&tmeas
meas tran tout_first when v(tout)=vhalf rise=1 td=$&tmeas
meas tran tout_last when v(tout)=vhalf rise=5 td=$&tmeas
let fin_ghz = 32/(ck_last - ck_first)/1e9
let fout_ghz = 4/(tout_last - tout_first)/1e9
let ratio = fin_ghz/fout_ghz
print fin_ghz fout_ghz ratio

* supply current, eight output periods with the test output running
let tend = tmeas + 64*tck
meas tran idiv_avg avg i(vdiv) from=$&tmeas to=$&tend
meas tran igate_avg avg i(vgate) from=$&tmeas to=$&tend
let idiv_ua = -idiv_avg*1e6
let igate_ua = -igate_avg*1e6
let pdiv_uw = idiv_ua*vdd
print idiv_ua igate_ua pdiv_uw

* chain current with the test output off
let tquiet = ttest - 32*tck
meas tran idivoff_avg avg i(vdiv) from=$&tquiet to=$&ttest
let idiv_off_ua = -idivoff_avg*1e6
print idiv_off_ua

* rising output edges while the test input is low
let high = v(tout) gt vhalf
let points = length(high)
let rising = high[1,points-1] * (1 - high[0,points-2])
let quiet = time[1,points-1] lt ttest
let tout_edges_off = mean(rising*quiet)*(points-1)
print tout_edges_off

* the chain must already be dividing in that window, or the count above proves nothing
let d8high = v(d8) gt vhalf
let d8rising = d8high[1,points-1] * (1 - d8high[0,points-2])
let d8_edges_off = mean(d8rising*quiet)*(points-1)
print d8_edges_off

* output edge on the 50 fF load
meas tran tout_rise trig v(tout) val=0.1*vdd rise=1 td=$&tmeas targ v(tout) val=0.9*vdd rise=1 td=$&tmeas
meas tran tout_fall trig v(tout) val=0.9*vdd fall=1 td=$&tmeas targ v(tout) val=0.1*vdd fall=1 td=$&tmeas
let tout_rise_ps = tout_rise*1e12
let tout_fall_ps = tout_fall*1e12
print tout_rise_ps tout_fall_ps
.endc

.end
