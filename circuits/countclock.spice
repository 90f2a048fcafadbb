* islcountclock top level

* Rail supply: bias, both drivers, decoupling and the enable short.
* The sense pins are the drivers' OTA inputs, tied to their sources one
* level up, so that the stability bench can break each loop there.
.subckt countclock_rails VDD VSS EN VMID VCTRL RTOP RBOT SNSTOP DIVBOT SNSBOT

* bias, with the enable inverter and the bleeders into both rails
xbias VDD VSS EN ENB NB PB RTOP RBOT bias

* drivers
xtop VDD VSS EN VCTRL RTOP SNSTOP NB railtop
xbot VDD VSS ENB VMID RTOP RBOT DIVBOT SNSBOT PB railbottom

* decoupling, 2 pF from each rail to VSS and 0.5 pF across
xcdtop RTOP VSS cap_cmim w=36.5u l=36.5u
xcdbot RBOT VSS cap_cmim w=36.5u l=36.5u
xcdx RTOP RBOT cap_cmim w=18.3u l=18.3u

* The rail short stops the ring at once when EN falls. Without it the
* decoupling keeps d charged and the ring runs down with runt edges.
xshort RTOP ENB RBOT VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Both rails rest on VMID while EN is low, so that the drivers start from d = 0
* rather than from discharged rails.
xhold RTOP ENB VMID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwtop RTOP VSS cparasitic c=20f
xwbot RBOT VSS cparasitic c=20f
xwenb ENB VSS cparasitic c=5f
.ends countclock_rails

.subckt countclock VDD VSS EN TEST VMID VCTRL CLK TOUT CLK8

xrails VDD VSS EN VMID VCTRL RTOP RBOT RTOP DIVBOT DIVBOT countclock_rails

* ring and restorer
xring RTOP RBOT VMID VSS P1 P2 P3 P4 P5 P6 P7 ring
xrest VDD VSS EN P1 P2 P3 P4 P5 P6 P7 CLK CKDIV restorer

* divide by eight
xdiv1 VDD VSS CKDIV CLK2 tspc_div2
xdiv2 VDD VSS CLK2 CLK4 tspc_div2
xdiv3 VDD VSS CLK4 CLK8 tspc_div2

* test output
xtest VDD VSS TEST CLK8 TOUT testgate

* wire loads
xwckdiv CKDIV VSS cparasitic c=5f
xwclk8 CLK8 VSS cparasitic c=10f
.ends countclock
