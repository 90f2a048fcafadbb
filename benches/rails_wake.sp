* rails_wake: rail difference against time after enable, rails alone with the ring's average current drawn

* corner, with the ring's average current at d = 0.3 to 0.8 V (uA) and the 0.75 GHz control
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd = 1.08
.param dctrl = 0.74
.param i30 = 0.0078 i40 = 0.074 i50 = 2.02 i60 = 19.8 i65 = 44.2 i70 = 81.9 i75 = 134 i80 = 201
* ss_hot: mos_ss res_wcs cap_wcs, 85 C, 1.08 V, dctrl = 0.71
*   i30 = 0.168 i40 = 0.959 i50 = 8.86 i60 = 44.2 i65 = 77.4 i70 = 122 i75 = 180 i80 = 249
* tt: mos_tt res_typ cap_typ, 27 C, 1.2 V, dctrl = 0.62
*   i30 = 0.080 i40 = 1.45 i50 = 13.9 i60 = 63.0 i65 = 108 i70 = 166 i75 = 239 i80 = 328
* ff_hot: mos_ff res_bcs cap_bcs, 85 C, 1.32 V, dctrl = 0.55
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
ven enpin 0 pwl(0 0 10n 0 10.2n {vdd})
ren enpin en 100

* circuit under test
xrails vdd 0 en vmid vctrl rtop rbot rtop div div countclock_rails

* ring stand-in, its average current against d
bring rtop rbot i = pwl(v(rtop) - v(rbot), -1, 0, 0.2, 0, 0.3, {i30*1u}, 0.4, {i40*1u}, 0.5, {i50*1u},
+ 0.6, {i60*1u}, 0.65, {i65*1u}, 0.7, {i70*1u}, 0.75, {i75*1u}, 0.8, {i80*1u}, 1, {2.5*i80*1u})

.control
set num_threads=1
save v(rtop) v(rbot) v(en) i(vdd) i(vvmid)
tran 0.1n 810n 0 0.1n
let dd = v(rtop) - v(rbot)
meas tran dfinal avg dd from=700n to=810n
meas tran dmin min dd from=10n to=810n
meas tran dmax max dd from=10n to=810n
meas tran idis avg i(vdd) from=2n to=9n
meas tran ivmid avg i(vvmid) from=700n to=810n
let tol = 0.0005*dfinal
let err = abs(dd - dfinal)
let late = (err gt tol)*(time - 10.1n)
let tsettle_ns = 1e9*vecmax(late)
echo "d_final_v = $&dfinal"
echo "d_min_v = $&dmin"
echo "d_max_v = $&dmax"
echo "settle_0p05pct_ns = $&tsettle_ns"
foreach tp 50 100 150 200 250 300
  let tk = $tp*1e-9 + 10.1e-9
  meas tran dat find dd at=$&tk
  let errmv = 1e3*(dat - dfinal)
  let errpct = 100*(dat - dfinal)/dfinal
  echo "d_err_mv_en$tp = $&errmv ($&errpct %)"
end
let idis_ua = -1e6*idis
let ivmid_ua = -1e6*ivmid
echo "supply_disabled_ua = $&idis_ua"
echo "vmid_drawn_ua = $&ivmid_ua"
rusage time
.endc
.end
