* islcountclock bias start-up testbench



* driver tails and bleeder returns as in countclock_rails
.subckt biasload VDD VSS EN
xbias VDD VSS EN ENB NB PB ITOP IBOT bias
xtailtop TAILTOP NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtailbot1 TAILBOT PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailbot2 TAILBOT PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vtailtop TAILTOP VSS 0.4
vtailbot TAILBOT VSS 0.8
vitop ITOP VSS 0.7
vibot IBOT VSS 0.3
.ends biasload

* case 1: slow supply ramp with EN tied high
vdd1 VDD1 0 pwl(0 0 10u {vdd})
xcase1 VDD1 0 VDD1 biasload

* case 2: supply up, EN rises at 1 us
vdd2 VDD2 0 {vdd}
ven2 EN2R 0 pwl(0 0 1u 0 1.03u {vdd})
ren2 EN2R EN2 1k
xcase2 VDD2 0 EN2 biasload

.control
set num_threads=1
tran 1n 12u 0 5n
* bleeders run at eight units, the core at two
let iref1 = -i(v.xcase1.vitop)/4
let iref2 = -i(v.xcase2.vitop)/4
meas tran iref1_ua find iref1 at=12u
meas tran iref2_ua find iref2 at=12u
meas tran ibot2_ua find i(v.xcase2.vibot) at=12u
let ifinal = iref2_ua
meas tran t90 when iref2=0.9*ifinal rise=1
let iref_ua = 1e6*min(iref1_ua, iref2_ua)
let t_start_ns = 1e9*(t90 - 1.015u)
print iref_ua t_start_ns
let iref1_ua_p = 1e6*iref1_ua
let iref2_ua_p = 1e6*iref2_ua
let ibot_ua = 0.25e6*ibot2_ua
print iref1_ua_p iref2_ua_p ibot_ua
rusage time
.endc
.end
