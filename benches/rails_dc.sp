* rails_dc: rail difference against control at 1.08, 1.20 and 1.32 V, ring's average current drawn

* corner, with the ring's average current at d = 0.3 to 0.8 V (uA) and the 0.75 GHz control
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param dctrl = 0.74
.csparam dctrl = {dctrl}
.param i30 = 0.0078 i40 = 0.074 i50 = 2.02 i60 = 19.8 i65 = 44.2 i70 = 81.9 i75 = 134 i80 = 201
* ss_hot: mos_ss res_wcs cap_wcs, 85 C, dctrl = 0.71
*   i30 = 0.168 i40 = 0.959 i50 = 8.86 i60 = 44.2 i65 = 77.4 i70 = 122 i75 = 180 i80 = 249
* tt: mos_tt res_typ cap_typ, 27 C, dctrl = 0.62
*   i30 = 0.080 i40 = 1.45 i50 = 13.9 i60 = 63.0 i65 = 107 i70 = 166 i75 = 240 i80 = 328
* ff_hot: mos_ff res_bcs cap_bcs, 85 C, dctrl = 0.55
*   i30 = 1.51 i40 = 12.5 i50 = 55.6 i60 = 150 i65 = 219 i70 = 303 i75 = 402 i80 = 516
.param vmid = 0.54

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/railtop.spice
.include ../circuits/railbottom.spice
.include ../circuits/countclock.spice

.option reltol=1e-5 rshunt=1e12 seed=1

* supplies and pins through real source impedances
vdd vdd 0 1.2
vvmid vmidpin 0 {vmid}
rvmid vmidpin vmid 1k
vvctrl vctrlpin 0 {vmid}
rvctrl vctrlpin vctrl 1k

* circuit under test, enabled
xrails vdd 0 vdd vmid vctrl rtop rbot rtop div div countclock_rails

* ring stand-in, its average current against d
bring rtop rbot i = pwl(v(rtop) - v(rbot), -1, 0, 0.2, 0, 0.3, {i30*1u}, 0.4, {i40*1u}, 0.5, {i50*1u},
+ 0.6, {i60*1u}, 0.65, {i65*1u}, 0.7, {i70*1u}, 0.75, {i75*1u}, 0.8, {i80*1u}, 1, {2.5*i80*1u})

.control
set num_threads=1
let dset = vector(4)
let dset[1] = 0.4
let dset[2] = $&dctrl
let dset[3] = 0.8
let dlow = vector(4)
let vlist = vector(3)
let vlist[0] = 1.08
let vlist[1] = 1.2
let vlist[2] = 1.32
let j = 0
while j < 3
  let vnow = vlist[j]
  alter vdd dc = $&vnow
  let k = 0
  while k < 4
    let dk = dset[k]
    let vc = 0.54 + dk/2
    alter vvctrl dc = $&vc
    op
    let dd = v(rtop) - v(rbot)
    let errmv = 1e3*(dd - 2*(v(vctrlpin) - v(vmidpin)))
    let ivmid_ua = -1e6*i(vvmid)
    if j = 0
      let dlow[k] = dd
    end
    let shiftmv = 1e3*(dd - dlow[k])
    echo "vdd=$&vnow d_set=$&dk d=$&dd error_mv=$&errmv shift_from_1v08_mv=$&shiftmv vmid_drawn_ua=$&ivmid_ua"
    let k = k + 1
  end
  let j = j + 1
end
rusage time
.endc
.end
