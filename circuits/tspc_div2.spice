* tspc_div2: TSPC divide-by-two, Q toggles on every rising CK edge

.subckt tspc_div2 VDD VSS EN CK Q

* input latch, transparent while CK is low
xmp1 a qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 x CK a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1 x qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* precharge stage, evaluates while CK is high
xmp3 y CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 y x b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3 b CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output latch, holds qb while CK is low
xmp4 qb y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn4 qb CK c VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn5 c y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset while EN is low
* qb is dynamic while CK is held low and drifted to mid-rail, where the output driver and the
* input latch drew 10 uA a stage at ff_hot. Held high, it leaves every node driven: Q low, x low,
* y precharged.
xmp7 qb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small on qb, wins over a stage still clocked by the one before

* output driver, keeps the next stage off the dynamic node
xmp6 Q qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends tspc_div2
