* islcountclock rail driver loop stability testbench

.param d=0.4

.include circuits/countclock.spice

vdd VDD 0 {vdd}
vmid VMIDS 0 {vmid}
vctrl VCTRLS 0 {vmid + d/2}

* ring stand-in
* A diode-connected NMOS across the rails draws nothing below d = 0.3 V and
* about 200 uA at d = 0.68 V, tt, much like the ring's average current.
.subckt ringsink RTOP RBOT VSS
vsense RTOP DRAIN 0
xm DRAIN DRAIN RBOT VSS sg13_lv_nmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
.ends ringsink

* top loop open at SNSTOP
ren1 VDD EN1 1k
rvmid1 VMIDS VMID1 1k
rvctrl1 VCTRLS VCTRL1 1k
xrails1 VDD 0 EN1 VMID1 VCTRL1 RTOP1 RBOT1 SNSTOP1 DIV1 DIV1 countclock_rails
xsink1 RTOP1 RBOT1 0 ringsink
lbreak1 RTOP1 SNSTOP1 1e9
cbreak1 SNSTOP1 INJ1 1
vinj1 INJ1 0 dc 0 ac 1

* bottom loop open at SNSBOT
ren2 VDD EN2 1k
rvmid2 VMIDS VMID2 1k
rvctrl2 VCTRLS VCTRL2 1k
xrails2 VDD 0 EN2 VMID2 VCTRL2 RTOP2 RBOT2 RTOP2 DIV2 SNSBOT2 countclock_rails
xsink2 RTOP2 RBOT2 0 ringsink
lbreak2 DIV2 SNSBOT2 1e9
cbreak2 SNSBOT2 INJ2 1
vinj2 INJ2 0 dc 0 ac 1

.control
set num_threads=1
let top_worst = 360
let bottom_worst = 360
let step = 0
while step < 9
  let dval = 0.1*step
  alterparam d = $&dval
  reset
  op
  let isink_ua = 1e6*i(v.xsink1.vsense)
  let dtop = v(rtop1) - v(rbot1)
  let dbot = v(rtop2) - v(rbot2)
  echo "isink_d0p$&step = $&isink_ua"
  echo "d_top_loop_d0p$&step = $&dtop"
  echo "d_bottom_loop_d0p$&step = $&dbot"
  ac dec 40 10k 2G

  let looptop = -v(rtop1)/v(snstop1)
  let magtop = db(looptop)
  let phtop = 180 + cph(looptop)*180/pi
  let fu_top = -1
  meas ac fu_top when magtop=0 fall=1
  let pm_top = -1
  meas ac pm_top find phtop at=$&fu_top
  let dc_top = magtop[0]

  let loopbot = -v(div2)/v(snsbot2)
  let magbot = db(loopbot)
  let phbot = 180 + cph(loopbot)*180/pi
  let fu_bot = -1
  meas ac fu_bot when magbot=0 fall=1
  let pm_bot = -1
  meas ac pm_bot find phbot at=$&fu_bot
  let dc_bot = magbot[0]

  let fu_top_mhz = fu_top/1e6
  let fu_bot_mhz = fu_bot/1e6
  echo "top_pm_d0p$&step = $&pm_top"
  echo "top_fu_mhz_d0p$&step = $&fu_top_mhz"
  echo "top_dcgain_db_d0p$&step = $&dc_top"
  echo "bottom_pm_d0p$&step = $&pm_bot"
  echo "bottom_fu_mhz_d0p$&step = $&fu_bot_mhz"
  echo "bottom_dcgain_db_d0p$&step = $&dc_bot"
  if pm_top < top_worst
    let top_worst = pm_top
  end
  if pm_bot < bottom_worst
    let bottom_worst = pm_bot
  end
  let step = step + 1
end
echo "top_pm_deg = $&top_worst"
echo "bottom_pm_deg = $&bottom_worst"
rusage time
.endc
.end
