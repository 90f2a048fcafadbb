* rails_mismatch: spread of the rail difference from driver and divider mismatch, 20 fixed seeds

.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd = 1.08
.param vmid = 0.54
.param i30 = 0.0078 i40 = 0.074 i50 = 2.02 i60 = 19.8 i65 = 44.2 i70 = 81.9 i75 = 134 i80 = 201

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/railtop.spice
.include ../circuits/railbottom.spice
.include ../circuits/countclock.spice

.option reltol=1e-5 rshunt=1e12

* supplies and pins through real source impedances
vdd vdd 0 {vdd}
vvmid vmidpin 0 {vmid}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 {vmid}
rvctrl vctrlpin vctrl 1k

* circuit under test, enabled
xrails vdd 0 vdd vmid vctrl rtop rbot rtop div div countclock_rails

* ring stand-in, its average current against d
bring rtop rbot i = pwl(v(rtop) - v(rbot), -1, 0, 0.2, 0, 0.3, {i30*1u}, 0.4, {i40*1u}, 0.5, {i50*1u},
+ 0.6, {i60*1u}, 0.65, {i65*1u}, 0.7, {i70*1u}, 0.75, {i75*1u}, 0.8, {i80*1u}, 1, {2.5*i80*1u})

* Each sample reloads the deck under its own seed, so every instance gets a fresh draw.
.control
set num_threads=1
let d1 = vector(20)
let d4 = vector(20)
let d8 = vector(20)
let n = 0
while n < 20
  let seed = n + 1
  setseed $&seed
  reset
  alter vvctrl dc = 0.59
  op
  let d1[n] = v(rtop) - v(rbot)
  alter vvctrl dc = 0.74
  op
  let d4[n] = v(rtop) - v(rbot)
  alter vvctrl dc = 0.94
  op
  let d8[n] = v(rtop) - v(rbot)
  let a1 = d1[n]
  let a4 = d4[n]
  let a8 = d8[n]
  echo "seed=$&seed d_0p1=$&a1 d_0p4=$&a4 d_0p8=$&a8"
  destroy all
  let n = n + 1
end
let m1 = mean(d1)
let m4 = mean(d4)
let m8 = mean(d8)
let s1 = 1e3*sqrt(mean((d1 - m1)^2)*20/19)
let s4 = 1e3*sqrt(mean((d4 - m4)^2)*20/19)
let s8 = 1e3*sqrt(mean((d8 - m8)^2)*20/19)
echo "sigma_d_mv_0p1 = $&s1 (mean $&m1)"
echo "sigma_d_mv_0p4 = $&s4 (mean $&m4)"
echo "sigma_d_mv_0p8 = $&s8 (mean $&m8)"
rusage time
.endc
.end
