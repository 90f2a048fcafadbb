* islcountclock level restorer and counter-clock drivers

.subckt restorer VDD VSS ENF ENR ENRB P1 P2 P3 P4 P5 P6 P7 CLK CKDIV

* input devices
* Every device ahead of the clock drivers is 1.5 times its first size, so that the latch and
* its followers outrun their own wiring. At the first size CLK lost full swing at ss_hot,
* d = 0.8 V, where the drawn ring runs near 1.8 GHz; the larger taps also slow the ring there.
* The side B halves are 0.87u rather than 0.6u. Two half devices with staggered gates pull down
* later than one device at their average time, so they are widened until both sides fall together.
xmna outa P1 foota VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnb7 outb P7 footb VSS sg13_lv_nmos w=0.87u l=0.13u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u
xmnb2 outb P2 footb VSS sg13_lv_nmos w=0.87u l=0.13u ng=1 as=0.2958p ad=0.2958p ps=2.42u pd=2.42u

* footers, off while ENR is low
* The held rails leave every tap near VMID, where the input NMOS conduct and fight the loads.
* Each side has its own footer at twice its input width, because a shared one leans the duty.
xfoota foota ENR VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xfootb footb ENR VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 as=1.1832p ad=1.1832p ps=7.64u pd=7.64u

* parking while ENR is low: outa high, outb low, so CLK's gate latch is open and both clocks low
* Each side carries the other side's parking device as an off dummy, so both see the same drain.
xparka outa ENR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xparkb outb ENRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xparkda outa VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xparkdb outb VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross-coupled loads
* Each load is fed through a limiter gated by the input of its own side. The taps only reach
* RTOP (about 0.87 V), so at VDD 1.32 V bare loads outdrive the inputs and the latch never flips.
* With its tap high a limiter only gets VDD - RTOP of gate drive (0.45 to 0.55 V at VDD 1.32 V).
* The side B limiter halves are half width because the earlier of P7 and P2 already opens the path.
* Limiters and loads are wide for slow PMOS. At fs, 85 C, 1.08 V and d = 0.8 V outb may only rise
* between outa falling and P7 rising, about a seventh of a period, and at 0.75u loads it reached
* 0.7 V there, so CLK's gate latch never opened. The wide limiters load the taps and slow the
* ring by about 7 %.
xlima lima P1 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xlimb7 limb P7 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xlimb2 limb P2 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmpa outa outb lima VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpb outb outa limb VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* tap dummies
* Every tap carries 1.2u of NMOS gate and 3.5u of PMOS gate, so all seven ring nodes see the
* same load.
xdum7 VSS P7 VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xdum2 VSS P2 VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xdum3 VSS P3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum4 VSS P4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum5 VSS P5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdum6 VSS P6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdump7 VDD P7 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdump2 VDD P2 VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xdump3 VDD P3 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xdump4 VDD P4 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xdump5 VDD P5 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xdump6 VDD P6 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* complements
* Each latch side rises late, through the other side and its load PMOS. We average every side
* with the inverted other side, which cancels that skew so both drivers get edges a half period
* apart. The interpolator PMOS are wide so that the fighting pairs settle near their midpoint.
* The complements are small, which centres the duty: 0.68u/0.45u read about 0.9 point low at
* ss_cold near 1.0 GHz (core_ring, extracted).
xinvap compa outa VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xinvan compa outa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvbp compb outb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xinvbn compb outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* interpolators
xmixa1p mixa outa VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixa1n mixa outa VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixa2p mixa compb VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixa2n mixa compb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixb1p mixb outb VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixb1n mixb outb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmixb2p mixb compa VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmixb2n mixb compa VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* clock gates
* Each latch is open while its own mixer is low. CKDIV's latch takes ENF and CLK's latch takes
* CKDIV's enable, which moves only while CLK is high, so no CLK high phase is cut. Both reset
* while ENR is low, and the parked restorer then starts CKDIV on its second edge and CLK on its
* third. The mixers are near triangles at the top of the range at ss_cold, so three inverters
* square them for the pass gates and the clocked keepers, and the last two are sized for their
* wiring. On the raw mixer the pass gate and keeper fought at mid-level there, and the latch
* never took ENF. An always-on weak keeper instead left holdb near mid-rail for 0.6 ns after an
* ENF edge 23 ps before mixb rose (tt), and CLK gave a runt.
xclkbn mixbn mixb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ sized as a load on the mixer, which centres the duty
xclkbp mixbn mixb VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xsqb1n mixbp mixbn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsqb1p mixbp mixbn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsqb2n mixbq mixbp VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsqb2p mixbq mixbp VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtgbn holdb mixbq ENF VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtgbp holdb mixbp ENF VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatbn holdbn holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatbp holdbn holdb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkeepbn keepbn holdbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkcbn holdb mixbp keepbn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper on only while the latch is shut
xkeepbp keepbp holdbn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkcbp holdb mixbq keepbp VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xresetb holdb ENRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ wins over the keeper's stacked PMOS
xenbn enb holdbn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenbp enb holdbn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

xclkan mixan mixa VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ sized as a load on the mixer, which centres the duty
xclkap mixan mixa VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xsqa1n mixap mixan VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsqa1p mixap mixan VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsqa2n mixaq mixap VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsqa2p mixaq mixap VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtgan holda mixaq enb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtgap holda mixap enb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlatan holdan holda VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatap holdan holda VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkeepan keepan holdan VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkcan holda mixap keepan VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper on only while the latch is shut
xkeepap keepap holdan VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkcap holda mixaq keepap VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xreseta holda ENRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ wins over the keeper's stacked PMOS
xenan ena holdan VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenap ena holdan VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* clock driver
* The NAND gates hold CLK and CKDIV low while their enables are low. Their NMOS are wide to match the
* series pull-down to the single PMOS pull-up, which keeps the duty cycle.
xgateap1 gatea mixa VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgateap2 gatea ena VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatean1 gatea mixa gateas VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgatean2 gateas ena VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xdrvp CLK gatea VDD VDD sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
xdrvn CLK gatea VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* divider driver
xgatebp1 gateb mixb VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatebp2 gateb enb VDD VDD sg13_lv_pmos w=1.95u l=0.13u ng=1 as=0.663p ad=0.663p ps=4.58u pd=4.58u
xgatebn1 gateb mixb gatebs VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xgatebn2 gatebs enb VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xdrvbp CKDIV gateb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xdrvbn CKDIV gateb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

.ends restorer
