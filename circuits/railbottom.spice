* islcountclock bottom-rail driver

.subckt railbottom VDD VSS ENB VMID RTOP RBOT DIV SNS PB

* sense divider, DIV = (RTOP + RBOT)/4
* Every resistor is the same 136 kohm unit (about 2 uA from the rails), so
* DIV to VSS is two series pairs in parallel.
xrt1 RTOP TOPMID VSS rhigh w=1u l=100u b=0
xrt2 TOPMID DIV VSS rhigh w=1u l=100u b=0
xrb1 RBOT BOTMID VSS rhigh w=1u l=100u b=0
xrb2 BOTMID DIV VSS rhigh w=1u l=100u b=0
xrd1 DIV DIVMID1 VSS rhigh w=1u l=100u b=0
xrd2 DIVMID1 VSS VSS rhigh w=1u l=100u b=0
xrd3 DIV DIVMID2 VSS rhigh w=1u l=100u b=0
xrd4 DIVMID2 VSS VSS rhigh w=1u l=100u b=0

* reference divider, VMID/2
* A copy of the sense divider with both inputs on VMID, so that DIV and REF
* have the same source impedance and capacitance. The tail's jump at enable
* then couples into both pair gates alike. With a lighter REF network it
* pushed REF up by 0.15 V and the rails took 500 ns to settle.
xrm1 VMID REFMID1 VSS rhigh w=1u l=100u b=0
xrm2 REFMID1 REF VSS rhigh w=1u l=100u b=0
xrm3 VMID REFMID2 VSS rhigh w=1u l=100u b=0
xrm4 REFMID2 REF VSS rhigh w=1u l=100u b=0
xrm5 REF REFMID3 VSS rhigh w=1u l=100u b=0
xrm6 REFMID3 VSS VSS rhigh w=1u l=100u b=0
xrm7 REF REFMID4 VSS rhigh w=1u l=100u b=0
xrm8 REFMID4 VSS VSS rhigh w=1u l=100u b=0

* divider capacitors
* The pair's gate (about 0.39 pF at tt) completes the 2:1:1 ratio on DIV and
* on REF, so each gets that much less MIM to VSS.
xct RTOP DIV cap_cmim w=25.8u l=25.8u  $ 1 pF
xcb RBOT DIV cap_cmim w=25.8u l=25.8u  $ 1 pF, matches xct
xcd DIV VSS cap_cmim w=32.8u l=32.8u  $ 2 pF less the 0.39 pF pair gate
xcm1 VMID REF cap_cmim w=25.8u l=25.8u  $ matches xct
xcm2 VMID REF cap_cmim w=25.8u l=25.8u  $ matches xcb
xcr REF VSS cap_cmim w=32.8u l=32.8u  $ matches xcd

* input pair, wells tied to the tail
xmin1 FOLD SNS TAIL TAIL sg13_lv_pmos w=60u l=2u ng=12 as=11.9p ad=10.2p ps=74.76u pd=64.08u  $ 120 um2, moderate inversion for speed
xmin2 GATE REF TAIL TAIL sg13_lv_pmos w=60u l=2u ng=12 as=11.9p ad=10.2p ps=74.76u pd=64.08u  $ matches xmin1

* mirror load
xmld1 FOLD FOLD VSS VSS sg13_lv_nmos w=40u l=5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u  $ W/L 8 lets GATE fall to 0.1 V at ff_hot
xmld2 GATE FOLD VSS VSS sg13_lv_nmos w=40u l=5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u  $ matches xmld1

* tail, four bias units
* The divider scales this loop gain by 1/4, so the pair gets twice the top
* tail current.
xmtail1 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias unit
xmtail2 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias unit
xmtail3 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias unit
xmtail4 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bias unit

* pass device
* L = 0.3u carries three times the current of minimum L at the same gate
* drive (halo implant).
xmpass RBOT GATE VSS VSS sg13_lv_nmos w=45u l=0.3u ng=9 as=8.5p ad=8.5p ps=53.4u pd=53.4u  $ 300 uA at 0.14 V, ss_cold; wider lets ff_hot leak past the bleeder at d = 0

* Miller capacitor
xcc GATE RBOT cap_cmim w=24.5u l=24.5u  $ 0.9 pF, 55 deg at ff_hot

* disable
xmoff GATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds a static gate

* wire loads
xwgate GATE VSS cparasitic c=5f
.ends railbottom
