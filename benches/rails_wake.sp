* rails_wake: rail difference after enable, after a 20 ns disable and after EN falls, rails alone with the ring's average current drawn

* corner, with the ring's average current at d = 0.3 to 0.8 V (uA), the 0.75 GHz control and d ln f / dd there (per volt)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd = 1.08
.param dctrl = 0.74
.csparam slope = 8.5
.param i30 = 0.0078 i40 = 0.074 i50 = 2.02 i60 = 19.8 i65 = 44.2 i70 = 81.9 i75 = 134 i80 = 201
* ss_hot: mos_ss res_wcs cap_wcs, 85 C, 1.08 V, dctrl = 0.71, slope = 6.4
*   i30 = 0.168 i40 = 0.959 i50 = 8.86 i60 = 44.2 i65 = 77.4 i70 = 122 i75 = 180 i80 = 249
* tt: mos_tt res_typ cap_typ, 27 C, 1.2 V, dctrl = 0.62, slope = 9.0
*   i30 = 0.080 i40 = 1.45 i50 = 13.9 i60 = 63.0 i65 = 108 i70 = 166 i75 = 239 i80 = 328
* ff_hot: mos_ff res_bcs cap_bcs, 85 C, 1.32 V, dctrl = 0.55, slope = 8.1
*   i30 = 1.51 i40 = 12.5 i50 = 55.6 i60 = 150 i65 = 219 i70 = 303 i75 = 402 i80 = 516
.param vmid = 0.54

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/railtop.spice
.include ../circuits/railbottom.spice
.include ../circuits/countclock.spice

.option method=gear reltol=1e-4 rshunt=1e12 seed=1

* supplies and pins through real source impedances
vdd vdd 0 {vdd}
vvmid vmidpin 0 {vmid}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 {vmid + dctrl/2}
rvctrl vctrlpin vctrl 1k

* EN up at 10 ns, low from 600 to 620 ns, low again from 1200 ns
ven enpin 0 pwl(0 0 10n 0 10.2n {vdd} 600n {vdd} 600.2n 0 620n 0 620.2n {vdd} 1200n {vdd} 1200.2n 0)
ren enpin en 100

* circuit under test
xrails vdd 0 en vmid vctrl rtop rbot rtop div div countclock_rails

* ring stand-in, its average current against d
bring rtop rbot i = pwl(v(rtop) - v(rbot), -1, 0, 0.2, 0, 0.3, {i30*1u}, 0.4, {i40*1u}, 0.5, {i50*1u},
+ 0.6, {i60*1u}, 0.65, {i65*1u}, 0.7, {i70*1u}, 0.75, {i75*1u}, 0.8, {i80*1u}, 1, {2.5*i80*1u})

.control
set num_threads=1
save v(rtop) v(rbot) v(vmid) i(vdd) i(vvmid)
tran 0.1n 1600n 0 0.1n
let dd = v(rtop) - v(rbot)

* wake from power-up and after the 20 ns pulse, each against its own settled d
meas tran dfirst avg dd from=540n to=600n
meas tran dpulse avg dd from=1140n to=1200n
foreach tp 200 250 300 350 400
  let tk = $tp*1e-9 + 10.1e-9
  meas tran dat find dd at=$&tk
  let errmv = 1e3*(dat - dfirst)
  let errpct = 100*slope*(dat - dfirst)
  echo "first_err_en$tp = $&errmv mV, $&errpct % in f"
  let tk = $tp*1e-9 + 620.1e-9
  meas tran dat find dd at=$&tk
  let errmv = 1e3*(dat - dpulse)
  let errpct = 100*slope*(dat - dpulse)
  echo "pulse_err_en$tp = $&errmv mV, $&errpct % in f"
end

* EN falling: current pushed into the VMID pin and the VMID node
meas tran ipush max i(vvmid) from=1200n to=1600n
meas tran vmidmax max v(vmid) from=1200n to=1600n
let high = (v(vmid) gt 0.55)*(time gt 1200n)*(time - 1200.1n)
let vmid_high_ns = 1e9*vecmax(high)
let ipush_ua = 1e6*ipush
echo "vmid_pin_push_peak_ua = $&ipush_ua"
echo "vmid_node_max_v = $&vmidmax"
echo "vmid_above_0v55_ns = $&vmid_high_ns"

* currents, running and disabled
meas tran irun avg i(vdd) from=1140n to=1200n
meas tran imrun avg i(vvmid) from=1140n to=1200n
meas tran idis avg i(vdd) from=1500n to=1600n
meas tran imdis avg i(vvmid) from=1500n to=1600n
let irun_ua = -1e6*irun
let imrun_ua = -1e6*imrun
let idis_ua = -1e6*idis
let imdis_ua = -1e6*imdis
echo "supply_running_ua = $&irun_ua"
echo "vmid_drawn_running_ua = $&imrun_ua"
echo "supply_disabled_ua = $&idis_ua"
echo "vmid_drawn_disabled_ua = $&imdis_ua"
rusage time
.endc
.end
