* sca_array: sixteen 1 pF storage cells with their write and read switches
* Devices only: this is the schematic that the drawn array (layout/sca_array.tcl) is matched
* against, and the decks simulate the array's extraction, which carries its wiring and plate
* capacitances. Benches that use one sca_cell alone simulate it without wiring.

* one storage cell: t top plate, b bottom plate
* Junction areas are left to the kit: its sg13_hv_nmos and sg13_hv_pmos subcircuits
* compute as, ad, ps and pd from w and ng when as = 0. For even ng the drain is the
* inner strips, so every drain below faces the net that wants the least capacitance.
.subckt sca_cell t b wbus vref rout rinv vdd vss wb wt wtb rd rdb

* 25.77 um square: 1.5 fF/um2 plus 40 aF/um of edge is 1.00 pF
Xcs t b cap_cmim w=25.77u l=25.77u

* write bottom, B to vref
* 20u: R_bot 153 ohm at fs, so that R_top + R_bot stays under 300 ohm with the small top
* switch; each um more adds about 1.5 mV of (signal-independent) pedestal
XMwb b wb vref vss sg13_hv_nmos w=20u l=0.45u ng=2

* write top, T to wbus, pMOS well switched
* The pMOS well follows T while the gate is on (Mwk), so the pMOS has no body effect and
* takes over the top of the span where the nMOS fades; off, Mwv returns the well to vdd,
* above any T or wbus. A well fixed to T would be forward biased by a held T below wbus.
* R_top 68-131 ohm, flat within 20.1 ohm over 0.6-1.6 V at every corner (worst ss); each
* off switch puts about 23 fF on wbus (was 97 fF with the well at vdd): 0.67 pF in all
XMwtn wbus wt t vss sg13_hv_nmos w=16u l=0.45u ng=2
XMwtp wbus wtb t nw sg13_hv_pmos w=56u l=0.4u ng=4
* well switches: only the well's charge passes, so small; Mwv in a well of its own at vdd
XMwk nw wt t vss sg13_hv_nmos w=2u l=0.45u ng=1
XMwv nw wt vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* read top, T to rout
* read settling is static: 0.5-0.6 kohm at fs is enough
XMrtn rout rd t vss sg13_hv_nmos w=6u l=0.45u ng=1
XMrtp rout rdb t vdd sg13_hv_pmos w=12u l=0.4u ng=2

* read bottom, B to rinv
* small: light on rinv, and B keeps only two small drains
XMrb b rd rinv vss sg13_hv_nmos w=6u l=0.45u ng=2
.ends sca_cell

* sixteen explicit cells
.subckt sca_array wbus vref rout rinv vdd vss wb0 wt0 wtb0 rd0 rdb0 wb1 wt1 wtb1 rd1 rdb1 wb2
+ wt2 wtb2 rd2 rdb2 wb3 wt3 wtb3 rd3 rdb3 wb4 wt4 wtb4 rd4 rdb4 wb5 wt5 wtb5 rd5 rdb5 wb6 wt6
+ wtb6 rd6 rdb6 wb7 wt7 wtb7 rd7 rdb7 wb8 wt8 wtb8 rd8 rdb8 wb9 wt9 wtb9 rd9 rdb9 wb10 wt10
+ wtb10 rd10 rdb10 wb11 wt11 wtb11 rd11 rdb11 wb12 wt12 wtb12 rd12 rdb12 wb13 wt13 wtb13 rd13
+ rdb13 wb14 wt14 wtb14 rd14 rdb14 wb15 wt15 wtb15 rd15 rdb15

Xc0 t0 b0 wbus vref rout rinv vdd vss wb0 wt0 wtb0 rd0 rdb0 sca_cell
Xc1 t1 b1 wbus vref rout rinv vdd vss wb1 wt1 wtb1 rd1 rdb1 sca_cell
Xc2 t2 b2 wbus vref rout rinv vdd vss wb2 wt2 wtb2 rd2 rdb2 sca_cell
Xc3 t3 b3 wbus vref rout rinv vdd vss wb3 wt3 wtb3 rd3 rdb3 sca_cell
Xc4 t4 b4 wbus vref rout rinv vdd vss wb4 wt4 wtb4 rd4 rdb4 sca_cell
Xc5 t5 b5 wbus vref rout rinv vdd vss wb5 wt5 wtb5 rd5 rdb5 sca_cell
Xc6 t6 b6 wbus vref rout rinv vdd vss wb6 wt6 wtb6 rd6 rdb6 sca_cell
Xc7 t7 b7 wbus vref rout rinv vdd vss wb7 wt7 wtb7 rd7 rdb7 sca_cell
Xc8 t8 b8 wbus vref rout rinv vdd vss wb8 wt8 wtb8 rd8 rdb8 sca_cell
Xc9 t9 b9 wbus vref rout rinv vdd vss wb9 wt9 wtb9 rd9 rdb9 sca_cell
Xc10 t10 b10 wbus vref rout rinv vdd vss wb10 wt10 wtb10 rd10 rdb10 sca_cell
Xc11 t11 b11 wbus vref rout rinv vdd vss wb11 wt11 wtb11 rd11 rdb11 sca_cell
Xc12 t12 b12 wbus vref rout rinv vdd vss wb12 wt12 wtb12 rd12 rdb12 sca_cell
Xc13 t13 b13 wbus vref rout rinv vdd vss wb13 wt13 wtb13 rd13 rdb13 sca_cell
Xc14 t14 b14 wbus vref rout rinv vdd vss wb14 wt14 wtb14 rd14 rdb14 sca_cell
Xc15 t15 b15 wbus vref rout rinv vdd vss wb15 wt15 wtb15 rd15 rdb15 sca_cell
.ends sca_array
