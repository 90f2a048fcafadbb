* islcountclock level restorer and counter-clock drivers

.subckt restorer VDD VSS EN P1 P2 P3 P4 P5 P6 P7 CLK CKDIV

* input devices
* Every device ahead of the clock drivers is 1.5 times its first size, so that the latch and
* its followers outrun their own wiring. At the first size CLK lost full swing at ss_hot,
* d = 0.8 V, where the drawn ring runs near 1.8 GHz; the larger taps also slow the ring there.
* The side B halves are 0.87u rather than 0.6u. Two half devices with staggered gates pull down
* later than one device at their average time, so they are widened until both sides fall together.
xmna outa P1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnb7 outb P7 VSS VSS sg13_lv_nmos w=0.87u l=0.13u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
xmnb2 outb P2 VSS VSS sg13_lv_nmos w=0.87u l=0.13u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u

* cross-coupled loads
* Each load is fed through a limiter gated by the input of its own side. The taps only reach
* RTOP (about 0.87 V), so at VDD 1.32 V bare loads outdrive the inputs and the latch never flips.
* With its tap high a limiter only gets VDD - RTOP of gate drive (0.45 to 0.55 V at VDD 1.32 V).
* The side B limiter halves are half width because the earlier of P7 and P2 already opens the path.
xlima lima P1 VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xlimb7 limb P7 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
xlimb2 limb P2 VDD VDD sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
xmpa outa outb lima VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmpb outb outa limb VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* tap dummies
* Every tap carries 1.2u of NMOS gate and 1.35u of PMOS gate, so all seven ring nodes see the
* same load.
xdum7 VSS P7 VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xdum2 VSS P2 VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xdum3 VSS P3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum4 VSS P4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum5 VSS P5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum6 VSS P6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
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
