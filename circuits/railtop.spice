* islcountclock top-rail driver

.subckt railtop VDD VSS EN ENB VCTRL RTOP SNS NB

* input pair
* A low W/L raises the gate-source drop and lowers the common source, so
* both drains stay near saturation with VCTRL at 0.94 V and VDD at 1.08 V.
xmin1 FOLD SNS TAIL VSS sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ 100 um2, sigma(Vos) 0.55 mV
xmin2 GATE VCTRL TAIL VSS sg13_lv_nmos w=10u l=10u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* mirror load
* W/L 48 keeps FOLD high for the pair. The gate area sets the mirror pole,
* which cost 15 degrees at light load with 96u/2u and 7 at ff_hot with 68u/1.4u.
xmld1 FOLD FOLD VDD VDD sg13_lv_pmos w=48u l=1u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u  $ W/L 48 at a quarter of the 96u/2u gate area
xmld2 GATE FOLD VDD VDD sg13_lv_pmos w=48u l=1u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u

* tail, eight mirror units (40 uA)
xmtail1 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail2 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail3 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail4 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail5 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail6 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail7 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail8 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pass device
xmpass RTOP GATE VDD VDD sg13_lv_pmos w=900u l=0.3u ng=180 as=154.7p ad=153p ps=971.9u pd=961.2u  $ moderate inversion at full load

* Miller capacitor with nulling resistor
xrz GATE MILLER VSS rhigh w=1u l=5u b=0  $ 8 kohm, zero near 20 MHz
xcc MILLER RTOP cap_cmim w=24u l=24u  $ 0.85 pF, 8 to 11 MHz at ss_cold

* gate pre-bias while disabled
* While enabled, xcpre charges to VDD. When EN falls it is dumped onto GATE,
* which lifts the gate past its pre-bias in a few ns and turns the pass device
* off before the rail short can pull its current into VMID. The half-size
* diode and the small feed then settle GATE one threshold below VDD.
xmrep PRE PRE VDD VDD sg13_lv_pmos w=450u l=0.3u ng=90 as=78.2p ad=76.5p ps=491.3u pd=480.6u  $ pass / 2
xrrep PRE PREFEED VSS rhigh w=0.5u l=1000u b=0  $ 0.2 to 0.3 uA
xmrepen PREFEED ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmprechg PRE ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpre PRE VSS cap_cmim w=44.7u l=44.7u  $ 3 pF, near the gate's own
xmpre GATE EN PRE VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u  $ carries the dump

* wire loads
xwgate GATE VSS cparasitic c=5f
.ends railtop
