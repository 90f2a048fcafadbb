* islcountclock top-rail driver

.subckt railtop VDD VSS EN VCTRL RTOP SNS NB

* input pair
* A moderate-inversion pair keeps the unity gain in the MHz range. A longer
* pair in strong inversion gave a lower tail but only 1 MHz.
xmin1 FOLD SNS TAIL VSS sg13_lv_nmos w=20u l=4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u  $ 80 um2, sigma(Vos) near 0.8 mV
xmin2 GATE VCTRL TAIL VSS sg13_lv_nmos w=20u l=4u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u  $ matches xmin1

* mirror load
* A low source-gate drop keeps FOLD high. With W/L 8 the pair left saturation
* at ss_hot, d = 0.8 V, and the loop held a false state with RTOP near 1.0 V.
xmld1 FOLD FOLD VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.24p ad=10.88p ps=82.9u pd=73.7u  $ W/L 32, input range to 0.94 V at ss_hot
xmld2 GATE FOLD VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=12.24p ad=10.88p ps=82.9u pd=73.7u  $ matches xmld1

* tail, eight mirror units (40 uA)
* The tail sets the Miller slew, 16 V/us with 2.5 pF. At 10 uA the rails took
* about 500 ns to come up after enable, and the bleeders inverted them meanwhile.
xmtail1 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail2 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail3 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail4 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail5 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail6 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail7 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit
xmtail8 TAIL NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bias unit

* pass device
* At ss_cold, d = 0.8 V it must carry about 300 uA with 0.14 V across it and
* only 0.5 V of gate drive. L = 0.3u gives twice the current of minimum L
* here (halo implant), and 5 um fingers avoid the model's wide-device bin.
xmpass RTOP GATE VDD VDD sg13_lv_pmos w=900u l=0.3u ng=180 as=154.7p ad=153p ps=975.6u pd=964.8u  $ ss_cold, d = 0.8 V load

* Miller capacitor with nulling resistor
* The resistor moves the zero into the left half plane and buys back the margin
* that the larger tail current takes.
xrz GATE MILLER VSS rhigh w=1u l=2u b=0  $ 3.1 kohm at tt
xcc MILLER RTOP cap_cmim w=40.8u l=40.8u  $ 2.5 pF against the 2.2 pF pass gate

* disable
xmoff GATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds a static gate

* wire loads
xwgate GATE VSS cparasitic c=5f
.ends railtop
