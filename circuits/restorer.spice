* islcountclock level restorer and counter-clock drivers

.subckt restorer VDD VSS EN P1 P2 P3 P4 P5 P6 P7 CLK CKDIV

* input devices
* The side B halves are 0.58u rather than 0.4u. Two half devices with staggered gates pull down
* later than one device at their average time, so they are widened until both sides fall together.
xmna outa P1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnb7 outb P7 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u
xmnb2 outb P2 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 as=0.1972p ad=0.1972p ps=1.84u pd=1.84u

* cross-coupled loads
* Each load is fed through a limiter gated by the input of its own side. The taps only reach
* RTOP (about 0.87 V), so at VDD 1.32 V bare loads outdrive the inputs and the latch never flips.
* With its tap high a limiter only gets VDD - RTOP of gate drive (0.45 to 0.55 V at VDD 1.32 V).
* The side B limiter halves are half width because the earlier of P7 and P2 already opens the path.
* At 0.55u they centre the drawn restorer's duty at ss_cold, but CLK no longer swings full rail at
* ss_hot, d = 0.8 V, where the ring runs near 2 GHz.
xlima lima P1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xlimb7 limb P7 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlimb2 limb P2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpa outa outb lima VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb outb outa limb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap dummies
* Every tap carries 0.8u of NMOS gate and 0.9u of PMOS gate, so all seven ring nodes see the
* same load.
xdum7 VSS P7 VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xdum2 VSS P2 VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xdum3 VSS P3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdum4 VSS P4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdum5 VSS P5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdum6 VSS P6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xdump7 VDD P7 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xdump2 VDD P2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xdump3 VDD P3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xdump4 VDD P4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xdump5 VDD P5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xdump6 VDD P6 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* complements
* Each latch side rises late, through the other side and its load PMOS. We average every side
* with the inverted other side, which cancels that skew so both drivers get edges a half period
* apart. The interpolator PMOS are wide so that the fighting pairs settle near their midpoint.
xinvap compa outa VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xinvan compa outa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp compb outb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xinvbn compb outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* interpolators
xmixa1p mixa outa VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmixa1n mixa outa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmixa2p mixa compb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmixa2n mixa compb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmixb1p mixb outb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmixb1n mixb outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmixb2p mixb compa VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmixb2n mixb compa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clock driver
* The NAND gates hold CLK and CKDIV low while EN is low. Their NMOS are wide to match the
* series pull-down to the single PMOS pull-up, which keeps the duty cycle.
xgateap1 gatea mixa VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xgateap2 gatea EN VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xgatean1 gatea mixa gateas VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xgatean2 gateas EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvp CLK gatea VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xdrvn CLK gatea VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* divider driver
xgatebp1 gateb mixb VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xgatebp2 gateb EN VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xgatebn1 gateb mixb gatebs VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xgatebn2 gatebs EN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvbp CKDIV gateb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xdrvbn CKDIV gateb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

.ends restorer
