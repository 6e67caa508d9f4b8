* skew_timing: sca_skew with sca_bias, driving 3 sca_cellctl, the gates of 13 more, and the array
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_skew.spice
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_cellctl.spice
.include ../spice/sca_array.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* 40 MHz clock, 0.5 ns edges, rising at 5 ns + n 25 ns
Vclk clk_src 0 PULSE(0 {vddl} 5n 0.5n 0.5n 12n 25n)
Rclk clk_src clk_in 50
Xb_clk clk clk_in vddl 0 sg13g2_buf_1

* ro_rst: high 60-100.5 ns and 140-180.5 ns
Vrst rst_src 0 PULSE(0 {vddl} 60n 0.5n 0.5n 40n 80n)
Rrst rst_src rst_in 50
Xb_rst ro_rst rst_in vddl 0 sg13g2_buf_1

* SLEEP until 20 ns, and again from 190 ns; ro_rst stays low in SLEEP here, so pd alone
* must hold the read phase off
Vpd pd_src 0 PWL(0 {vddl} 20n {vddl} 20.5n 0 190n 0 190.5n {vddl})
Rpd pd_src pd_in 50
Xb_pd pd pd_in vddl 0 sg13g2_buf_1

* the bias, powered down with the phase generator; the amplifiers' bias outputs into 100 kohm
Xbias pdh ib_buf ib_ro ib vdd 0 sca_bias
Rib_buf vdd ib_buf 100k
Rib_ro vdd ib_ro 100k

Xskew clk ro_rst pd ib pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl 0 sca_skew

* phase lines along the 16 cell controls, about 400 um each (estimate, as in the channel)
Cpb pb 0 60f
Cpbb pbb 0 60f
Cpt pt 0 60f
Cptb ptb 0 60f
Cg g 0 60f
Cphr phr 0 60f
Cphrb phrb 0 60f
* the readout's reset switch and its dummy, with wire
Cphx phx 0 20f
Cphxb phxb 0 20f
* sca_bias's power-down gates and wire
Cpdh pdh 0 10f

* one cell is written every cycle (cell 0, and cell 2 in one cycle) and cell 1 is read-selected,
* so that every phase line carries its heaviest gate load; the selects come through 50 ohm from
* vddl-level sources
Vsel1 sel_on 0 {vddl}
Rsel1 sel_on sel_hi 50
Rsel0 0 sel_lo 50
* for the cycle sampled at 155 ns cell 2 takes cell 0's place on wsel, changed at the falling
* clock edges as the logic does
Vwsel0 wsel0_src 0 PWL(0 {vddl} 117.5n {vddl} 117.8n 0 142.5n 0 142.8n {vddl})
Rwsel0 wsel0_src wsel0 50
Vwsel2 wsel2_src 0 PWL(0 0 117.5n 0 117.8n {vddl} 142.5n {vddl} 142.8n 0)
Rwsel2 wsel2_src wsel2 50
Xc0 wsel0 sel_lo pb pbb pt ptb g phr phrb wb0 wt0 wtb0 rd0 rdb0 vdd vddl 0 sca_cellctl
Xc1 sel_lo sel_hi pb pbb pt ptb g phr phrb wb1 wt1 wtb1 rd1 rdb1 vdd vddl 0 sca_cellctl
Xc2 wsel2 sel_lo pb pbb pt ptb g phr phrb wb2 wt2 wtb2 rd2 rdb2 vdd vddl 0 sca_cellctl
* cells 3 to 15 are deselected throughout: in place of their controls, the gates those
* controls hang on the phase lines, 13 times each, as in cells_bench.inc. Terminals as in
* build/netlist/sca_cellctl.spice with wsel and rsel low (sel, f, rs, y, wb at 0; selb, enb, rdb,
* wbm, ym at vdd): pbb drives XMBP1 6/0.4 p (wbm) and XMBN1 2/0.45 n (wb), ptb XMYP1 6/0.4 p (ym)
* and XMYN1 1/0.45 n (y), g XMG 8/0.45 n ng=2 (f), phr XMDP1 2/0.4 p (rdb) and XMDN1 2/0.45 n
* (drain rdb; its source rdm floats behind the off XMDN2 and is tied to vdd here); pb, pt and
* phrb drive no gate in the control
xlpbbp vdd pbb vdd vdd sg13_hv_pmos w=78u l=0.4u ng=13
xlpbbn 0 pbb 0 0 sg13_hv_nmos w=26u l=0.45u ng=13
xlptbp vdd ptb vdd vdd sg13_hv_pmos w=78u l=0.4u ng=13
xlptbn 0 ptb 0 0 sg13_hv_nmos w=13u l=0.45u ng=13
xlg 0 g 0 0 sg13_hv_nmos w=104u l=0.45u ng=26
xlphrp vdd phr vdd vdd sg13_hv_pmos w=26u l=0.4u ng=13
xlphrn vdd phr vdd 0 sg13_hv_nmos w=26u l=0.45u ng=13

* the array: write bus at 1.1 V through 100 ohm, reference through 50 ohm, read nets held at
* the reference through 10 kohm; cells 3 to 15 off (wb wt wtb rd rdb at 0 0 vdd 0 vdd)
Vwbus wbus_src 0 1.1
Rwbus wbus_src wbus 100
Vref vref_src 0 1.1
Rref vref_src vref 50
Vrefr vrefr 0 1.1
Rrout vrefr rout 10k
Rrinv vrefr rinv 10k
Xarr wbus vref rout rinv vdd 0 wb0 wt0 wtb0 rd0 rdb0 wb1 wt1 wtb1 rd1 rdb1 wb2 wt2 wtb2 rd2 rdb2
+ 0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd
+ 0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd
+ 0 0 vdd 0 vdd  0 0 vdd 0 vdd  0 0 vdd 0 vdd
+ sca_array
* in SLEEP every cell's plates float: the operating point starts them at the reference
.ic v(xarr.t0)=1.1 v(xarr.b0)=1.1 v(xarr.t1)=1.1 v(xarr.b1)=1.1 v(xarr.t2)=1.1 v(xarr.b2)=1.1
+ v(xarr.t3)=1.1 v(xarr.b3)=1.1 v(xarr.t4)=1.1 v(xarr.b4)=1.1 v(xarr.t5)=1.1 v(xarr.b5)=1.1
+ v(xarr.t6)=1.1 v(xarr.b6)=1.1 v(xarr.t7)=1.1 v(xarr.b7)=1.1 v(xarr.t8)=1.1 v(xarr.b8)=1.1
+ v(xarr.t9)=1.1 v(xarr.b9)=1.1 v(xarr.t10)=1.1 v(xarr.b10)=1.1 v(xarr.t11)=1.1 v(xarr.b11)=1.1
+ v(xarr.t12)=1.1 v(xarr.b12)=1.1 v(xarr.t13)=1.1 v(xarr.b13)=1.1 v(xarr.t14)=1.1
+ v(xarr.b14)=1.1 v(xarr.t15)=1.1 v(xarr.b15)=1.1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(ro_rst) v(pd) v(pb) v(pbb) v(pt) v(ptb) v(g) v(phx) v(phr) v(pdh) v(vdd) v(vddl)
+ v(wb0) v(wt0) v(wtb0) v(wt2) v(xskew.clk_h) v(xskew.clk_hb) v(xskew.pdh_b)
tran 20p 200n

let vh = vecmax(v(vdd)) / 2
let vlo = vecmax(v(vdd)) / 10
let vin = vecmax(v(vddl)) / 2

* sentinels: a failed measure leaves its old value
let clk5 = -1
let clk7 = -1
let pbf5 = -1
let pbf7 = -1
let ptf5 = -1
let ptf7 = -1
let pbr5 = -1
let pbr7 = -1
let ptr5 = -1
let ptr7 = -1
let gr5 = -1
let gf5 = -1
let wbf5 = -1
let wtf5 = -1
let wtr5 = -1

* phases after the 5th and 7th clock edges (105 ns and 155 ns). The top switch opens as ptb
* rises (the cell control passes ptb to wtb, and wt follows wtb), so ptb is its phase
meas tran clk5 when v(clk)=$&vin rise=5 > /dev/null
meas tran clk7 when v(clk)=$&vin rise=7 > /dev/null
meas tran pbf5 when v(pb)=$&vh fall=1 from=104n > /dev/null
meas tran pbf7 when v(pb)=$&vh fall=1 from=154n > /dev/null
meas tran ptf5 when v(ptb)=$&vh rise=1 from=104n > /dev/null
meas tran ptf7 when v(ptb)=$&vh rise=1 from=154n > /dev/null
meas tran pbr5 when v(pb)=$&vh rise=1 from=pbf5 > /dev/null
meas tran pbr7 when v(pb)=$&vh rise=1 from=pbf7 > /dev/null
meas tran ptr5 when v(ptb)=$&vh fall=1 from=ptf5 > /dev/null
meas tran ptr7 when v(ptb)=$&vh fall=1 from=ptf7 > /dev/null
meas tran gr5 when v(g)=$&vh rise=1 from=104n > /dev/null
meas tran gf5 when v(g)=$&vh fall=1 from=gr5 > /dev/null
* the written cell's own gates: bottom switch off, top switch off, and on again
meas tran wbf5 when v(wb0)=$&vh fall=1 from=104n > /dev/null
meas tran wtf5 when v(wt0)=$&vh fall=1 from=104n > /dev/null
meas tran wtr5 when v(wt0)=$&vh rise=1 from=wtf5 > /dev/null

* break-before-make, both low below 10 % of vdd, at the four changes of ro_rst
let rx1 = -1
let rx2 = -1
let rx3 = -1
let rx4 = -1
let rx5 = -1
let rx6 = -1
let rx7 = -1
let rx8 = -1
meas tran rx1 when v(phr)=$&vlo fall=1 from=55n > /dev/null
meas tran rx2 when v(phx)=$&vlo rise=1 from=55n > /dev/null
meas tran rx3 when v(phx)=$&vlo fall=1 from=95n > /dev/null
meas tran rx4 when v(phr)=$&vlo rise=1 from=95n > /dev/null
meas tran rx5 when v(phr)=$&vlo fall=1 from=135n > /dev/null
meas tran rx6 when v(phx)=$&vlo rise=1 from=135n > /dev/null
meas tran rx7 when v(phx)=$&vlo fall=1 from=175n > /dev/null
meas tran rx8 when v(phr)=$&vlo rise=1 from=175n > /dev/null

* level shifters of clk and pd: input at vddl/2 to both shifted nodes at vdd/2, both edges.
* The reset shifter is slow on purpose (its rising side is the break-before-make delay)
let l1 = -1
let l2 = -1
let l3 = -1
let l4 = -1
let l5 = -1
let l6 = -1
let l13 = -1
let l14 = -1
let l15 = -1
let l16 = -1
let l17 = -1
let l18 = -1
meas tran l1 when v(clk)=$&vin rise=5 > /dev/null
meas tran l2 when v(xskew.clk_h)=$&vh rise=1 from=l1 > /dev/null
meas tran l3 when v(xskew.clk_hb)=$&vh fall=1 from=l1 > /dev/null
meas tran l4 when v(clk)=$&vin fall=5 > /dev/null
meas tran l5 when v(xskew.clk_h)=$&vh fall=1 from=l4 > /dev/null
meas tran l6 when v(xskew.clk_hb)=$&vh rise=1 from=l4 > /dev/null
meas tran l13 when v(pd)=$&vin fall=1 > /dev/null
meas tran l14 when v(pdh)=$&vh fall=1 from=l13 > /dev/null
meas tran l15 when v(xskew.pdh_b)=$&vh rise=1 from=l13 > /dev/null
meas tran l16 when v(pd)=$&vin rise=1 from=100n > /dev/null
meas tran l17 when v(pdh)=$&vh rise=1 from=l16 > /dev/null
meas tran l18 when v(xskew.pdh_b)=$&vh fall=1 from=l16 > /dev/null

* SLEEP state, before release and after re-entry: pb, pt and phr low, g high, and the written
* cell's switches open
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = -1
let s5 = 1
let s6 = -1
let s7 = 1
let s8 = 1
let s9 = -1
meas tran s1 max v(pb) from=10n to=20n > /dev/null
meas tran s2 max v(pt) from=10n to=20n > /dev/null
meas tran s3 max v(phr) from=10n to=20n > /dev/null
meas tran s4 min v(g) from=10n to=20n > /dev/null
meas tran s5 max v(phr) from=196n to=200n > /dev/null
meas tran s6 min v(g) from=196n to=200n > /dev/null
meas tran s7 max v(wb0) from=196n to=200n > /dev/null
meas tran s8 max v(wt0) from=196n to=200n > /dev/null
meas tran s9 min v(wtb0) from=196n to=200n > /dev/null
* cell 2 open before its cycle, tracking in it, open after it; cell 0 open in that cycle
let w1 = 1
let w2 = -1
let w3 = 1
let w4 = 1
meas tran w1 max v(wt2) from=110n to=128n > /dev/null
meas tran w2 min v(wt2) from=137n to=153n > /dev/null
meas tran w3 max v(wt2) from=161n to=180n > /dev/null
meas tran w4 max v(wt0) from=137n to=153n > /dev/null
let select_ok = (w1 lt vlo) & (w2 gt 2*vh - vlo) & (w3 lt vlo) & (w4 lt vlo)

let sleep_ok = (s1 lt vlo) & (s2 lt vlo) & (s3 lt vlo) & (s4 gt 2*vh - vlo) & (s5 lt vlo) & (s6 gt 2*vh - vlo)
let sleep_ok = sleep_ok & (s7 lt vlo) & (s8 lt vlo) & (s9 gt 2*vh - vlo)

let ok_phase = (clk5 gt 104n) & (clk7 gt 154n) & (pbf5 gt clk5) & (pbf7 gt clk7) & (ptf5 gt pbf5) & (ptf7 gt pbf7)
let ok_phase = ok_phase & (pbr5 gt pbf5) & (pbr7 gt pbf7) & (ptr5 gt ptf5) & (ptr7 gt ptf7) & (gr5 gt 104n) & (gf5 gt gr5)
let ok_cell = (wbf5 gt 104n) & (wtf5 gt wbf5) & (wtr5 gt wtf5)
let ok_bbm = (rx1 gt 55n) & (rx2 gt rx1) & (rx3 gt 95n) & (rx4 gt rx3) & (rx5 gt 135n) & (rx6 gt rx5) & (rx7 gt 175n) & (rx8 gt rx7)
let ok_ls = (l1 gt 0) & (l4 gt 0) & (l13 gt 0) & (l16 gt 100n)
let ok_ls = ok_ls & (l2 gt l1) & (l3 gt l1) & (l5 gt l4) & (l6 gt l4)
let ok_ls = ok_ls & (l14 gt l13) & (l15 gt l13) & (l17 gt l16) & (l18 gt l16)

if ok_phase
  * t_d the later, t_skew and t_gap the farther from nominal (0.8 ns and 3.0 ns)
  let td_a = pbf5 - clk5
  let td_b = pbf7 - clk7
  let t_d_ns = td_a * 1e9
  if td_b gt td_a
    let t_d_ns = td_b * 1e9
  end
  let sk_a = (ptf5 - pbf5) * 1e9
  let sk_b = (ptf7 - pbf7) * 1e9
  let t_skew_ns = sk_a
  if abs(sk_b - 0.8) gt abs(sk_a - 0.8)
    let t_skew_ns = sk_b
  end
  let t_gap_ns = (pbr5 - pbf5) * 1e9
  let gap_b = (pbr7 - pbf7) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  let gap_b = (ptr5 - ptf5) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  let gap_b = (ptr7 - ptf7) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  * g must rise after the top switch opens and fall before pb rises
  let g_margin_ns = (gr5 - ptf5) * 1e9
  if (pbr5 - gf5) lt (gr5 - ptf5)
    let g_margin_ns = (pbr5 - gf5) * 1e9
  end
  echo "t_d_ns = $&t_d_ns"
  echo "t_skew_ns = $&t_skew_ns"
  echo "t_gap_ns = $&t_gap_ns"
  echo "g_margin_ns = $&g_margin_ns"
else
  echo "skew_timing: a phase measure failed; no phase figures"
end

if ok_cell
  * at the written cell: its top switch opens after its bottom switch, and closes within 0.6 ns
  * of ptb falling
  let cell_skew_ns = (wtf5 - wbf5) * 1e9
  let wt_lag_ns = (wtr5 - ptr5) * 1e9
  echo "cell_skew_ns = $&cell_skew_ns"
  echo "wt_lag_ns = $&wt_lag_ns"
else
  echo "skew_timing: a cell gate measure failed; no cell figures"
end

if ok_bbm
  let bbm_ns = (rx2 - rx1) * 1e9
  let gaps = vector(4)
  let gaps[1] = (rx4 - rx3) * 1e9
  let gaps[2] = (rx6 - rx5) * 1e9
  let gaps[3] = (rx8 - rx7) * 1e9
  let gaps[0] = bbm_ns
  let bbm_ns = vecmin(gaps)
  echo "bbm_ns = $&bbm_ns"
else
  echo "skew_timing: a break-before-make measure failed; no bbm figure"
end

if ok_ls
  let dl = vector(8)
  let dl[0] = l2 - l1
  let dl[1] = l3 - l1
  let dl[2] = l5 - l4
  let dl[3] = l6 - l4
  let dl[4] = l14 - l13
  let dl[5] = l15 - l13
  let dl[6] = l17 - l16
  let dl[7] = l18 - l16
  let ls_ns = vecmax(dl) * 1e9
  echo "ls_ns = $&ls_ns"
else
  echo "skew_timing: a level-shifter measure failed; no ls figure"
end

let sleep_ok = sleep_ok * 1
echo "sleep_ok = $&sleep_ok"
let select_ok = select_ok * 1
echo "select_ok = $&select_ok"
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
