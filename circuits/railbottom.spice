* islcountclock bottom-rail driver

.subckt railbottom VDD VSS EN ENB VMID RTOP RBOT DIV SNS PB

* sense divider, DIV = (RTOP + RBOT)/4
* Every resistor is the same 35 kohm rppd unit, so DIV to VSS is two series
* pairs in parallel. The pair's enable kick on DIV and REF decays with the
* divider time constant, 17.5 kohm times the node's whole capacitance, which
* is now about 18 ns. With the 80u/3u pair and 2 pF of MIM it was 70 ns and
* left the clock over 1 % at 300 ns; 140 kohm units left a 280 ns tail.
* rppd matches three times better than rhigh per area, and the 2u/260u unit
* keeps the area of the old one.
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
* that much less MIM to VSS. The gate loads DIV with nearly its whole 0.4 pF,
* not the half that a bootstrapped tail would suggest: with 0.1 pF here the
* divider's AC ratio stays within 0.92 to 1.06 of its DC value up to 100 MHz
* at every corner (closed loop), while 0.37 pF dipped to 0.74 at ff_hot and
* took 4 degrees off the bottom loop.
xct RTOP DIV cap_cmim w=12.9u l=12.9u  $ 0.25 pF
xcb RBOT DIV cap_cmim w=12.9u l=12.9u  $ 0.25 pF
xcd DIV VSS cap_cmim w=8u l=8u  $ 0.1 pF, 0.5 pF with the pair gate
xcm1 VMID REF cap_cmim w=12.9u l=12.9u
xcm2 VMID REF cap_cmim w=12.9u l=12.9u
xcr REF VSS cap_cmim w=8u l=8u

* input pair, wells tied to the tail
* The 80u/3u pair's W/L at a quarter of its area, so gm and headroom stay and
* the gate capacitance that sets the divider time constant falls fourfold.
* The price is twice the pair offset, though sigma(d) only moves from 2.99 to
* 3.05 mV at d = 0.4 V, because the top mirror dominates it.
xmin1 FOLD SNS TAIL TAIL sg13_lv_pmos w=40u l=1.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u  $ 60 um2, sigma(Vos) 0.4 mV
xmin2 GATE REF TAIL TAIL sg13_lv_pmos w=40u l=1.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u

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
