* islcountclock bottom-rail driver

.subckt railbottom VDD VSS EN ENB VMID RTOP RBOT DIV SNS PB

* sense divider, DIV = (RTOP + RBOT)/4
* Every resistor is the same 35 kohm rppd unit, so DIV to VSS is two series
* pairs in parallel. The low value puts both divider time constants near
* 70 ns, so the pair's enable kick is gone by the time the clock is used;
* 140 kohm units left a 280 ns tail. rppd matches three times better than
* rhigh per area, and the 2u/260u unit keeps the area of the old one.
xrt1 RTOP TOPMID VSS rppd w=2u l=260u b=0  $ sigma 0.07 %
xrt2 TOPMID DIV VSS rppd w=2u l=260u b=0
xrb1 RBOT BOTMID VSS rppd w=2u l=260u b=0
xrb2 BOTMID DIV VSS rppd w=2u l=260u b=0
xrd1 DIV DIVMID1 VSS rppd w=2u l=260u b=0
xrd2 DIVMID1 VSS VSS rppd w=2u l=260u b=0
xrd3 DIV DIVMID2 VSS rppd w=2u l=260u b=0
xrd4 DIVMID2 VSS VSS rppd w=2u l=260u b=0

* reference divider, VMID/2
* A copy of the sense divider with both inputs on VMID, so that DIV and REF
* have the same source impedance and capacitance and the pair's enable kick
* lands on both alike. It draws about 7.7 uA from VMID.
xrm1 VMID REFMID1 VSS rppd w=2u l=260u b=0
xrm2 REFMID1 REF VSS rppd w=2u l=260u b=0
xrm3 VMID REFMID2 VSS rppd w=2u l=260u b=0
xrm4 REFMID2 REF VSS rppd w=2u l=260u b=0
xrm5 REF REFMID3 VSS rppd w=2u l=260u b=0
xrm6 REFMID3 VSS VSS rppd w=2u l=260u b=0
xrm7 REF REFMID4 VSS rppd w=2u l=260u b=0
xrm8 REFMID4 VSS VSS rppd w=2u l=260u b=0

* divider capacitors
* The pair's gate completes the 2:1:1 ratio on DIV and on REF, so each gets
* that much less MIM to VSS.
xct RTOP DIV cap_cmim w=25.8u l=25.8u  $ 1 pF
xcb RBOT DIV cap_cmim w=25.8u l=25.8u  $ 1 pF
xcd DIV VSS cap_cmim w=31.3u l=31.3u  $ 2 pF less the pair gate
xcm1 VMID REF cap_cmim w=25.8u l=25.8u
xcm2 VMID REF cap_cmim w=25.8u l=25.8u
xcr REF VSS cap_cmim w=31.3u l=31.3u

* input pair, wells tied to the tail
xmin1 FOLD SNS TAIL TAIL sg13_lv_pmos w=80u l=3u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u  $ 240 um2, sigma(Vos) 0.2 mV
xmin2 GATE REF TAIL TAIL sg13_lv_pmos w=80u l=3u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u

* mirror load
xmld1 FOLD FOLD VSS VSS sg13_lv_nmos w=48u l=8u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u  $ W/L 6 for pair headroom, 384 um2 for matching
xmld2 GATE FOLD VSS VSS sg13_lv_nmos w=48u l=8u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u

* tail, eight bias units (40 uA)
xmtail1 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail2 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail3 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail4 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail5 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail6 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail7 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail8 TAIL PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail pre-bias while disabled
* A trickle keeps the pair barely on, so TAIL starts a little below its
* operating voltage. From a dead tail the enable step kicked REF by 40 mV,
* which then decayed with the divider time constant, not the loop's.
xmtpre TAIL EN VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ under 1 uA at ff_hot

* pass device
xmpass RBOT GATE VSS VSS sg13_lv_nmos w=90u l=0.3u ng=18 as=17p ad=15.3p ps=106.8u pd=96.12u  $ saturated at 300 uA, ff_hot

* Miller capacitor with nulling resistor
xrz GATE MILLER VSS rhigh w=1u l=7.5u b=0  $ 11 kohm, zero near 24 MHz
xcc MILLER RBOT cap_cmim w=20u l=20u  $ 0.6 pF, 7 to 10 MHz at the slow corners

* disable
xmoff GATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds a static gate

* wire loads
xwgate GATE VSS cparasitic c=5f
.ends railbottom
