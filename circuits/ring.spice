* islcountclock seven-stage multipath ring

.subckt ring RTOP RBOT VMID VSS P1 P2 P3 P4 P5 P6 P7

* Each node is driven from the node before it and, through an equal inverter, from three nodes
* back. Two inversions apart, that node moves the same way two stage delays earlier, so it starts
* every edge ahead of the main input. A plain seven-stage ring reached only 0.54 GHz at ss_cold
* with 0.8 V across it (bare-ring run of the plan review).
* The ring PMOS sit in their own n-well on VMID, which forward-biases them by d/2.

* sizes, every inverter
* l=0.13u   minimum length, for speed
* nmos 1.75u   1.36 GHz at ss_cold, d = 0.8 V, with the restorer's taps and the drawn wiring,
*              over the 1.1 GHz sizing gate (core_ring, extracted)
* pmos 2.6u    1.5 times the NMOS, so the node's edges match: 91 ps rising, 97 ps falling
*              (20 to 80 % of d, ss_cold, d = 0.8 V, extracted)

* stage 1
xmp1a P1 P7 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn1a P1 P7 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp1b P1 P5 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn1b P1 P5 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 2
xmp2a P2 P1 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn2a P2 P1 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp2b P2 P6 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn2b P2 P6 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 3
xmp3a P3 P2 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn3a P3 P2 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp3b P3 P7 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn3b P3 P7 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 4
xmp4a P4 P3 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn4a P4 P3 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp4b P4 P1 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn4b P4 P1 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 5
xmp5a P5 P4 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn5a P5 P4 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp5b P5 P2 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn5b P5 P2 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 6
xmp6a P6 P5 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn6a P6 P5 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp6b P6 P3 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn6b P6 P3 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* stage 7
xmp7a P7 P6 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn7a P7 P6 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
xmp7b P7 P4 RTOP VMID sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmn7b P7 P4 RBOT VSS sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

.ends ring
