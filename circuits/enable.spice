* islcountclock enable filter at the EN pin
* The deck that uses it must include sg13g2_stdcell.spice once, at the top level.

.subckt enable VDD VSS EN ENF ENR ENRB

* first delay, EN falling to D1 falling in about 4 ns
* An EN-low pulse shorter than this never reaches ENF or ENR, so a glitch on the pin leaves
* the rails and the clock running. Rising edges pass the OR gates at once.
xin ENX EN VDD VSS sg13g2_inv_1
xr1 ENX N1 VSS rhigh w=0.5u l=22u b=0  $ 60 kohm; 3.6 ns at the fastest crossing, sf 1.32 V 85 C
xc1 N1 VSS cap_cmim w=8u l=8u  $ 0.1 pF
xd1 D1 N1 VDD VSS sg13g2_inv_1

* second delay, D1 falling to D2 falling in about 4 ns more
* The clock gates take ENF and close on the clock's next low phase. The rails, bias and parking
* follow ENR only after that, so the ring never stops under a high clock phase.
xr2 D1 N2 VSS rhigh w=0.5u l=22u b=0  $ 60 kohm
xc2 N2 VSS cap_cmim w=8u l=8u  $ 0.1 pF
xd2 N2X N2 VDD VSS sg13g2_inv_1
xd2b D2 N2X VDD VSS sg13g2_inv_1

* line reset
* Each rising EN empties both delays at once. Through the RCs alone, a 2 ns low that came
* soon after another EN edge found the line part way down and reached ENR.
xsnap1 N1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.1 pF in about 0.1 ns
xsnap2 N2 ENX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.1 pF in about 0.1 ns

* outputs
xorf ENF EN D1 VDD VSS sg13g2_or2_1
xorr ENRI EN D2 VDD VSS sg13g2_or2_1
xbufr ENR ENRI VDD VSS sg13g2_buf_4  $ 40 um of switch and pass-gate PMOS gates
xinvr ENRB ENR VDD VSS sg13g2_inv_1

* wire loads
xwenf ENF VSS cparasitic c=5f
xwenr ENR VSS cparasitic c=20f
xwenrb ENRB VSS cparasitic c=5f
.ends enable
