* stability: double-injection AC of both rail drivers over the control range, ring replaced by a matched sink

.param d = 0.4
.param sinkw = 1u
.param dring = 0.4
.csparam vmid = {vmid}

.include circuits/countclock.spice

vdd VDD 0 {vdd}
vmid VMIDS 0 {vmid}
vctrl VCTRLS 0 {vmid + d/2}

* ring stand-in
* A diode-connected NMOS across the rails, widened at each step until it draws the
* ring's own average current at that d, measured below on the same corner.
.subckt ringsink RTOP RBOT VSS
vsense RTOP DRAIN 0
xm DRAIN DRAIN RBOT VSS sg13_lv_nmos w={sinkw} l=0.13u ng={ceil(sinkw/4u)}
+ as={0.34u*sinkw} ad={0.34u*sinkw} ps={2*sinkw + 0.68u*ceil(sinkw/4u)} pd={2*sinkw + 0.68u*ceil(sinkw/4u)}
.ends ringsink

* ring current at d
* The ring and its restorer on stiff rails at the loop's own d, beside a 1 um unit of the sink.
vtopc TOPC 0 {vmid + dring/2}
vbotc BOTC 0 {vmid - dring/2}
rtopc TOPC RTOPC 10
rbotc BOTC RBOTC 10
ctopc RTOPC 0 2p
cbotc RBOTC 0 2p
cxc RTOPC RBOTC 0.5p
xringc RTOPC RBOTC VMIDS 0 PC1 PC2 PC3 PC4 PC5 PC6 PC7 ring
xrestc VDD 0 VDD PC1 PC2 PC3 PC4 PC5 PC6 PC7 CLKC CKDIVC restorer
cclkc CLKC 0 50f
cdivc CKDIVC 0 5f
vunit TOPC UNITD 0
xunit UNITD UNITD BOTC 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ic v(pc1)={vmid - dring/2} v(pc2)={vmid + dring/2} v(pc3)={vmid - dring/2} v(pc4)={vmid + dring/2}

* both loops closed, one probe at each OTA input
* We read each loop by Middlebrook's double injection, a 0 V source in series
* and a 0 A source into the driving side, excited one at a time. A plain break
* at the pair gate drops the gate's load from the driving side, which on DIV is
* most of the node's capacitance, so the bottom margin read 6 degrees high.
* No node here may be called VMID, because its voltage would shadow the vmid
* parameter that the ring measures use.
ren VDD ENR 1k
rvmid VMIDS VMIDR 1k
rvctrl VCTRLS VCTRLR 1k
xrails VDD 0 ENR VMIDR VCTRLR RTOP RBOT SNSTOP DIV SNSBOT countclock_rails
xsink RTOP RBOT 0 ringsink
vprobetop SNSTOP RTOP dc 0 ac 0
iprobetop 0 RTOP dc 0 ac 0
vprobebot SNSBOT DIV dc 0 ac 0
iprobebot 0 DIV dc 0 ac 0

.control
set num_threads=1
let top_worst = 360
let bottom_worst = 360
let sink_worst = 0
let step = 0
while step < 9
  let dval = 0.1*step
  alterparam d = $&dval
  alterparam dring = $&dval
  alterparam sinkw = 0.15u
  reset

  * ring current over two whole periods where the ring runs, else over the last 8 ns
  * Below 0.5 V it draws under 1 uA against the 40 uA bleeders, so the sink stays at its narrowest.
  * The ring is run at the d that the loops settle to, which carries the drivers' offsets.
  set iring_text = "0"
  set ring_runs = 0
  if dval > 0.45
    op
    let dloop = v(rtop) - v(rbot)
    alterparam dring = $&dloop
    reset
    * Trapezoidal steps ring on the stiff bench rails and shrink the time step to 0.5 ps.
    option method=gear
    tran 20p 12n
    let iring_wave = -i(vtopc) - i(vunit)
    meas tran iunit avg i(vunit) from=6n to=12n
    meas tran iwindow avg iring_wave from=4n to=12n
    let iring = iwindow
    let tring1 = 0
    let tring3 = 0
    meas tran tring1 when v(pc1)=$&vmid rise=1 td=3n
    meas tran tring3 when v(pc1)=$&vmid rise=3 td=3n
    if tring3 > tring1
      meas tran iperiods avg iring_wave from=$&tring1 to=$&tring3
      let iring = iperiods
      set ring_runs = 1
    end
    let iring_ua = 1e6*iring
    set iring_text = "$&iring_ua"
    let wsink = 1e-6*iring/iunit
    alterparam sinkw = $&wsink
    reset
  end
  op
  let isink_ua = 1e6*i(v.xsink.vsense)
  let dloop = v(rtop) - v(rbot)
  if $ring_runs = 1
    let sink_error = 100*abs(isink_ua/$iring_text - 1)
    echo "iring_ua_d0p$&step = $iring_text"
    echo "sink_error_pct_d0p$&step = $&sink_error"
    if sink_error > sink_worst
      let sink_worst = sink_error
    end
  end
  echo "isink_ua_d0p$&step = $&isink_ua"
  echo "d_loop_d0p$&step = $&dloop"

  * voltage then current injection at each probe
  alter @vprobetop[acmag] = 1
  ac dec 40 10k 2G
  set topv = $curplot
  alter @vprobetop[acmag] = 0
  alter @iprobetop[acmag] = 1
  ac dec 40 10k 2G
  set topi = $curplot
  alter @iprobetop[acmag] = 0
  alter @vprobebot[acmag] = 1
  ac dec 40 10k 2G
  set botv = $curplot
  alter @vprobebot[acmag] = 0
  alter @iprobebot[acmag] = 1
  ac dec 40 10k 2G
  set boti = $curplot
  alter @iprobebot[acmag] = 0

  * loop gains, (Tv Ti - 1)/(Tv + Ti + 2)
  * Each probe source carries its current from the gate side into the driving side.
  let tvtop = -{$topv}.v(rtop)/{$topv}.v(snstop)
  let titop = -(1 + {$topi}.i(vprobetop))/{$topi}.i(vprobetop)
  let looptop = (tvtop*titop - 1)/(tvtop + titop + 2)
  let magtop = db(looptop)
  let phtop = 180 + cph(looptop)*180/pi
  let fu_top = -1
  meas ac fu_top when magtop=0 fall=1
  let pm_top = -1
  meas ac pm_top find phtop at=$&fu_top
  let dc_top = magtop[0]

  let tvbot = -{$botv}.v(div)/{$botv}.v(snsbot)
  let tibot = -(1 + {$boti}.i(vprobebot))/{$boti}.i(vprobebot)
  let loopbot = (tvbot*tibot - 1)/(tvbot + tibot + 2)
  let magbot = db(loopbot)
  let phbot = 180 + cph(loopbot)*180/pi
  let fu_bot = -1
  meas ac fu_bot when magbot=0 fall=1
  let pm_bot = -1
  meas ac pm_bot find phbot at=$&fu_bot
  let dc_bot = magbot[0]

  * loop gain and phase of both drivers, for the datasheet's curves
  set index = "$&step"
  write stability_{$index}.raw magtop phtop magbot phbot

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
echo "sink_error_pct = $&sink_worst"
rusage time
.endc
.end
