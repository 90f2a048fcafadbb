* islcountclock level restorer and counter-clock drivers

.subckt restorer VDD VSS EN P1 P2 P3 P4 P5 P6 P7 CLK CKDIV

* input devices
* Side A's input is 1.5u. The side B halves are 1.09u, 0.73 of it rather than half: two half
* devices with staggered gates pull down later than one device at their average time, so they
* are widened until both sides fall together. At 1.2u and 0.87u, with the smaller limiters and
* loads below, the duty over mismatch at ss_cold had a sigma of 2.08 points at 1.0 GHz; at these
* sizes it is 1.29 (make duty-band: whole macro, 60 samples, extracted core).
xmna outa P1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnb7 outb P7 VSS VSS sg13_lv_nmos w=1.09u l=0.13u ng=1 as=0.3706p ad=0.3706p ps=2.86u pd=2.86u
xmnb2 outb P2 VSS VSS sg13_lv_nmos w=1.09u l=0.13u ng=1 as=0.3706p ad=0.3706p ps=2.86u pd=2.86u

* cross-coupled loads
* Each load is fed through a limiter gated by the input of its own side. The taps only reach
* RTOP (about 0.87 V), so at VDD 1.32 V bare loads outdrive the inputs and the latch never flips.
* With its tap high a limiter only gets VDD - RTOP of gate drive (0.45 to 0.55 V at VDD 1.32 V).
* The side B limiter halves are half width because the earlier of P7 and P2 already opens the path.
* Limiters of 2.7u and loads of 1.2u make the latch's slow rising edges come sooner. The mixers
* below average each rising edge with the other side's falling edge and fight until both have
* come, and their fight set most of the duty's spread (xmixa2n alone gave 1.62 points sigma at
* ss_cold with 1.35u limiters and 0.75u loads). The sooner rise also keeps CLK at 96.8 % of VDD
* or more at d = 0.8 V at every corner, where it fell to 88.0 % at ff_hot_low before.
xlima lima P1 VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xlimb7 limb P7 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xlimb2 limb P2 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmpa outa outb lima VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpb outb outa limb VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* tap dummies
* Every tap carries 1.5u of NMOS gate, as the inputs do. The PMOS dummies stay at 1.35u (0.67u
* beside the side B halves), so P1 carries 1.35u and P7 and P2 0.67u more PMOS gate than the other
* taps. The PMOS gate on a tap holds its channel at VDD, so it slows the ring more at a higher
* supply: dummies matched to the 2.7u limiters took the ring's frequency shift from 1.08 to 1.32 V
* from 0.63 to 0.88 % (ring and restorer on stiff rails, ss_hot, d = 0.655 V, extracted).
xdum7 VSS P7 VSS VSS sg13_lv_nmos w=0.41u l=0.13u ng=1 as=0.1394p ad=0.1394p ps=1.5u pd=1.5u
xdum2 VSS P2 VSS VSS sg13_lv_nmos w=0.41u l=0.13u ng=1 as=0.1394p ad=0.1394p ps=1.5u pd=1.5u
xdum3 VSS P3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdum4 VSS P4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdum5 VSS P5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdum6 VSS P6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdump7 VDD P7 VDD VDD sg13_lv_pmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
xdump2 VDD P2 VDD VDD sg13_lv_pmos w=0.67u l=0.13u ng=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
xdump3 VDD P3 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdump4 VDD P4 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdump5 VDD P5 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xdump6 VDD P6 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

* complements
* Each latch side rises late, through the other side and its load PMOS. We average every side
* with the inverted other side, which cancels that skew so both drivers get edges a half period
* apart. The interpolator PMOS are wide so that the fighting pairs settle near their midpoint.
xinvap compa outa VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
xinvan compa outa VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xinvbp compb outb VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
xinvbn compb outb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* interpolators
xmixa1p mixa outa VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixa1n mixa outa VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixa2p mixa compb VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixa2n mixa compb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixb1p mixb outb VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixb1n mixb outb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixb2p mixb compa VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixb2n mixb compa VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* clock driver
* The NAND gates hold CLK and CKDIV low while EN is low. Their NMOS are wide to match the
* series pull-down to the single PMOS pull-up, which keeps the duty cycle.
xgateap1 gatea mixa VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgateap2 gatea EN VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatean1 gatea mixa gateas VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgatean2 gateas EN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xdrvp CLK gatea VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xdrvn CLK gatea VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* divider driver
xgatebp1 gateb mixb VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatebp2 gateb EN VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatebn1 gateb mixb gatebs VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgatebn2 gatebs EN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xdrvbp CKDIV gateb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xdrvbn CKDIV gateb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

.ends restorer
