* skew_timing: sca_skew phases from kit standard-cell drivers at vddl
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_skew.spice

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

* SLEEP until 40 ns, and again from 190 ns
Vpd pd_src 0 PWL(0 {vddl} 40n {vddl} 40.5n 0 190n 0 190.5n {vddl})
Rpd pd_src pd_in 50
Xb_pd pd pd_in vddl 0 sg13g2_buf_1

* stand-in for sca_bias: its 10 uA sink on the ib diode
Iib ib 0 10u

Xskew clk ro_rst pd ib pb pbb pt ptb g gb phx phxb phr phrb pdh vdd vddl 0 sca_skew

* loads (estimates): 16 cell-control blocks, 16 x 6 fF of gates plus 60 fF of wire
Cpb pb 0 0.2p
Cpbb pbb 0 0.2p
Cpt pt 0 0.2p
Cptb ptb 0 0.2p
Cg g 0 0.2p
Cgb gb 0 0.2p
Cphr phr 0 0.2p
Cphrb phrb 0 0.2p
* the readout's reset switch
Cphx phx 0 20f
Cphxb phxb 0 20f
* sca_bias's power-down gates and wire
Cpdh pdh 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(ro_rst) v(pd) v(pb) v(pt) v(g) v(phx) v(phr) v(pdh) v(vdd) v(vddl)
+ v(xskew.clk_h) v(xskew.clk_hb) v(xskew.rst_h) v(xskew.rst_hb) v(xskew.pdh_b)
tran 20p 200n

let vh = vecmax(v(vdd)) / 2
let vlo = vecmax(v(vdd)) / 10
let vin = vecmax(v(vddl)) / 2

* sentinels: a failed measure leaves its old value
let clk4 = -1
let clk6 = -1
let pbf4 = -1
let pbf6 = -1
let ptf4 = -1
let ptf6 = -1
let pbr4 = -1
let pbr6 = -1
let ptr4 = -1
let ptr6 = -1
let gr4 = -1
let gf4 = -1

* phases after the 4th and 6th clock edges (80 ns and 130 ns)
meas tran clk4 when v(clk)=$&vin rise=4 > /dev/null
meas tran clk6 when v(clk)=$&vin rise=6 > /dev/null
meas tran pbf4 when v(pb)=$&vh fall=1 from=79n > /dev/null
meas tran pbf6 when v(pb)=$&vh fall=1 from=129n > /dev/null
meas tran ptf4 when v(pt)=$&vh fall=1 from=79n > /dev/null
meas tran ptf6 when v(pt)=$&vh fall=1 from=129n > /dev/null
meas tran pbr4 when v(pb)=$&vh rise=1 from=pbf4 > /dev/null
meas tran pbr6 when v(pb)=$&vh rise=1 from=pbf6 > /dev/null
meas tran ptr4 when v(pt)=$&vh rise=1 from=ptf4 > /dev/null
meas tran ptr6 when v(pt)=$&vh rise=1 from=ptf6 > /dev/null
meas tran gr4 when v(g)=$&vh rise=1 from=79n > /dev/null
meas tran gf4 when v(g)=$&vh fall=1 from=gr4 > /dev/null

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

* level shifters: input at vddl/2 to both shifted nodes at vdd/2, both edges
let l1 = -1
let l2 = -1
let l3 = -1
let l4 = -1
let l5 = -1
let l6 = -1
let l7 = -1
let l8 = -1
let l9 = -1
let l10 = -1
let l11 = -1
let l12 = -1
let l13 = -1
let l14 = -1
let l15 = -1
let l16 = -1
let l17 = -1
let l18 = -1
meas tran l1 when v(clk)=$&vin rise=4 > /dev/null
meas tran l2 when v(xskew.clk_h)=$&vh rise=1 from=l1 > /dev/null
meas tran l3 when v(xskew.clk_hb)=$&vh fall=1 from=l1 > /dev/null
meas tran l4 when v(clk)=$&vin fall=4 > /dev/null
meas tran l5 when v(xskew.clk_h)=$&vh fall=1 from=l4 > /dev/null
meas tran l6 when v(xskew.clk_hb)=$&vh rise=1 from=l4 > /dev/null
meas tran l7 when v(ro_rst)=$&vin rise=2 > /dev/null
meas tran l8 when v(xskew.rst_h)=$&vh rise=1 from=l7 > /dev/null
meas tran l9 when v(xskew.rst_hb)=$&vh fall=1 from=l7 > /dev/null
meas tran l10 when v(ro_rst)=$&vin fall=2 > /dev/null
meas tran l11 when v(xskew.rst_h)=$&vh fall=1 from=l10 > /dev/null
meas tran l12 when v(xskew.rst_hb)=$&vh rise=1 from=l10 > /dev/null
meas tran l13 when v(pd)=$&vin fall=1 > /dev/null
meas tran l14 when v(pdh)=$&vh fall=1 from=l13 > /dev/null
meas tran l15 when v(xskew.pdh_b)=$&vh rise=1 from=l13 > /dev/null
meas tran l16 when v(pd)=$&vin rise=1 from=100n > /dev/null
meas tran l17 when v(pdh)=$&vh rise=1 from=l16 > /dev/null
meas tran l18 when v(xskew.pdh_b)=$&vh fall=1 from=l16 > /dev/null

* SLEEP state: pb, pt and phr low and g high, before release and after re-entry
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = -1
let s5 = 1
let s6 = -1
meas tran s1 max v(pb) from=20n to=40n > /dev/null
meas tran s2 max v(pt) from=20n to=40n > /dev/null
meas tran s3 max v(phr) from=20n to=40n > /dev/null
meas tran s4 min v(g) from=20n to=40n > /dev/null
meas tran s5 max v(phr) from=196n to=200n > /dev/null
meas tran s6 min v(g) from=196n to=200n > /dev/null
let sleep_ok = (s1 lt vlo) & (s2 lt vlo) & (s3 lt vlo) & (s4 gt 2*vh - vlo) & (s5 lt vlo) & (s6 gt 2*vh - vlo)

let ok_phase = (clk4 gt 79n) & (clk6 gt 129n) & (pbf4 gt clk4) & (pbf6 gt clk6) & (ptf4 gt pbf4) & (ptf6 gt pbf6)
let ok_phase = ok_phase & (pbr4 gt pbf4) & (pbr6 gt pbf6) & (ptr4 gt ptf4) & (ptr6 gt ptf6) & (gr4 gt 79n) & (gf4 gt gr4)
let ok_bbm = (rx1 gt 55n) & (rx2 gt rx1) & (rx3 gt 95n) & (rx4 gt rx3) & (rx5 gt 135n) & (rx6 gt rx5) & (rx7 gt 175n) & (rx8 gt rx7)
let ok_ls = (l1 gt 0) & (l4 gt 0) & (l7 gt 0) & (l10 gt 0) & (l13 gt 0) & (l16 gt 100n)
let ok_ls = ok_ls & (l2 gt l1) & (l3 gt l1) & (l5 gt l4) & (l6 gt l4) & (l8 gt l7) & (l9 gt l7)
let ok_ls = ok_ls & (l11 gt l10) & (l12 gt l10) & (l14 gt l13) & (l15 gt l13) & (l17 gt l16) & (l18 gt l16)

if ok_phase
  * t_d the later, t_skew and t_gap the farther from nominal (0.8 ns and 3.0 ns)
  let td_a = pbf4 - clk4
  let td_b = pbf6 - clk6
  let t_d_ns = td_a * 1e9
  if td_b gt td_a
    let t_d_ns = td_b * 1e9
  end
  let sk_a = (ptf4 - pbf4) * 1e9
  let sk_b = (ptf6 - pbf6) * 1e9
  let t_skew_ns = sk_a
  if abs(sk_b - 0.8) gt abs(sk_a - 0.8)
    let t_skew_ns = sk_b
  end
  let t_gap_ns = (pbr4 - pbf4) * 1e9
  let gap_b = (pbr6 - pbf6) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  let gap_b = (ptr4 - ptf4) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  let gap_b = (ptr6 - ptf6) * 1e9
  if abs(gap_b - 3) gt abs(t_gap_ns - 3)
    let t_gap_ns = gap_b
  end
  * g must rise after pt falls and fall before pb rises
  let g_margin_ns = (gr4 - ptf4) * 1e9
  if (pbr4 - gf4) lt (gr4 - ptf4)
    let g_margin_ns = (pbr4 - gf4) * 1e9
  end
  echo "t_d_ns = $&t_d_ns"
  echo "t_skew_ns = $&t_skew_ns"
  echo "t_gap_ns = $&t_gap_ns"
  echo "g_margin_ns = $&g_margin_ns"
else
  echo "skew_timing: a phase measure failed; no phase figures"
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
  let dl = vector(12)
  let dl[0] = l2 - l1
  let dl[1] = l3 - l1
  let dl[2] = l5 - l4
  let dl[3] = l6 - l4
  let dl[4] = l8 - l7
  let dl[5] = l9 - l7
  let dl[6] = l11 - l10
  let dl[7] = l12 - l10
  let dl[8] = l14 - l13
  let dl[9] = l15 - l13
  let dl[10] = l17 - l16
  let dl[11] = l18 - l16
  let ls_ns = vecmax(dl) * 1e9
  echo "ls_ns = $&ls_ns"
else
  echo "skew_timing: a level-shifter measure failed; no ls figure"
end

let sleep_ok = sleep_ok * 1
echo "sleep_ok = $&sleep_ok"
.endc
.end
