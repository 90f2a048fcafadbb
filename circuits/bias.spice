* islcountclock bias: beta-multiplier reference, mirror gates and rail bleeders

* Mirror unit: NMOS w=2u l=1u on NB and PMOS w=4u l=1u on PB, 5 uA each.
* The core runs 10 uA in each branch (two units).
.subckt bias VDD VSS EN ENB NB PB ITOP IBOT

* core, NMOS side
xmn1a NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NMOS unit
xmn1b NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NMOS unit
xmn2 PB NB SRC VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  $ K = 4
xr SRC VSS VSS rhigh w=1u l=6.4u b=0  $ 10 uA at tt

* core, PMOS side
xmp1a NB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit
xmp1b NB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit
xmp2a PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit
xmp2b PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit

* start-up
* KICK idles high through a very weak PMOS and is pulled low once NB carries
* current. The pull-up must stay weaker than xmsdn at ss_cold, where NB sits
* only about 0.15 V above threshold.
xmsup KICK ENB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ under 1 uA at ff_hot
xmsdn KICK NB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers xmsup at ss_cold
xmsinj PB KICK NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ kicks PB low in a few ns

* enable, whose inverted copy ENB also serves the drivers and the rail short
xenb ENB EN VDD VSS sg13g2_inv_1
xmnoff NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static pull-down
xmpoff PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static pull-up
xmkoff KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static pull-down

* bleeders, eight units each
* 40 uA keeps both pass devices conducting at d = 0, where the ring draws
* nothing, with their poles clear of the faster loops. Their gates follow NB
* and PB through about 50 ns of RC, so they start after the pass devices
* conduct. Starting with the tails, they pulled the rails 0.3 V inverted.
xrnbl NB NBL VSS rhigh w=1u l=150u b=0  $ 200 kohm on 0.16 pF of gates
xrpbl PB PBL VSS rhigh w=1u l=75u b=0  $ 100 kohm on 0.3 pF of gates
xmbt1 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt2 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt3 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt4 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt5 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt6 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt7 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbt8 ITOP NBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbb1 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb2 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb3 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb4 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb5 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb6 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb7 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbb8 IBOT PBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xwnb NB VSS cparasitic c=5f
xwpb PB VSS cparasitic c=5f
.ends bias
