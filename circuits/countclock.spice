* islcountclock top level

* Rail supply: bias, both drivers, decoupling and the enable short.
* The sense pins are the drivers' OTA inputs, tied to their sources one
* level up, so that the stability bench can break each loop there.
.subckt countclock_rails VDD VSS EN VMID VCTRL RTOP RBOT SNSTOP DIVBOT SNSBOT

* bias, with the enable inverter and the bleeders into both rails
xbias VDD VSS EN ENB NB PB RTOP RBOT bias

* drivers
xtop VDD VSS EN ENB VCTRL RTOP SNSTOP NB railtop
xbot VDD VSS EN ENB VMID RTOP RBOT DIVBOT SNSBOT PB railbottom

* decoupling, 2 pF from each rail to VSS and 0.5 pF across
xcdtop RTOP VSS cap_cmim w=36.5u l=36.5u
xcdbot RBOT VSS cap_cmim w=36.5u l=36.5u
xcdx RTOP RBOT cap_cmim w=18.3u l=18.3u

* rail short and VMID hold
* The short stops the ring at once when EN falls, and the hold starts the
* drivers from d = 0 rather than from discharged rails. Both are CMOS
* switches because at 0.54 V an NMOS alone has only 0.07 V of gate drive at
* ss_cold, and the rails sagged to 0.50 V under the dividers' current.
xshortn RTOP ENB RBOT VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xshortp RTOP EN RBOT VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
xholdn RTOP ENB VMID VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xholdp RTOP EN VMID VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

* wire loads
xwtop RTOP VSS cparasitic c=20f
xwbot RBOT VSS cparasitic c=20f
xwenb ENB VSS cparasitic c=5f
.ends countclock_rails

.subckt countclock VDD VSS EN TEST VMID VCTRL CLK TOUT CLK8

* The rails come first: the duty, supply and power benches preset them from a run of the
* rails alone, which draws the same mismatch only while they lead the netlist.
xrails VDD VSS ENR VMID VCTRL RTOP RBOT RTOP DIVBOT DIVBOT countclock_rails

* enable, filtered at the pin; ENF for the clock gates, the later ENR for all else
xen VDD VSS EN ENF ENR ENRB enable

* ring and restorer
xring RTOP RBOT VMID VSS P1 P2 P3 P4 P5 P6 P7 ring
xrest VDD VSS ENF P1 P2 P3 P4 P5 P6 P7 CLK CKDIV restorer

* divide by eight
xdiv1 VDD VSS ENR CKDIV CLK2 tspc_div2
xdiv2 VDD VSS ENR CLK2 CLK4 tspc_div2
xdiv3 VDD VSS ENR CLK4 CLK8 tspc_div2

* test output
xtest VDD VSS TEST CLK8 TOUT testgate

* wire loads
xwckdiv CKDIV VSS cparasitic c=5f
xwclk8 CLK8 VSS cparasitic c=10f
.ends countclock
