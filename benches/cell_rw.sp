* cell_rw: one sca_cellctl writing, holding and reading one storage cell on the array's buses
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_cellctl.spice
.include ../spice/sca_array.spice

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0

* phases, PWL stand-ins for sca_skew: 25 ns cycle, 0.3 ns edges. Cell 0 tracks wbus
* until 1 ns (defined start), then SLEEP (pb = pt = 0, g = 1) until 23 ns; from there each
* cycle pb falls at 20 + 25k ns, ptb rises 0.8 ns later and pt falls 0.2 ns after ptb, all
* return 3.0 ns after their fall, and g is high between pt's fall and pb's rise. Each phase
* comes through the output resistance of its sca_skew driver and carries the other 15 cell
* controls and its wire
Vpb pb_s 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 23n 0 23.3n {vdd} 45n {vdd} 45.3n 0 48n 0 48.3n {vdd}
+ 70n {vdd} 70.3n 0 73n 0 73.3n {vdd} 95n {vdd} 95.3n 0 98n 0 98.3n {vdd})
Vpbb pbb_s 0 pwl(0 0 1n 0 1.3n {vdd} 23n {vdd} 23.3n 0 45n 0 45.3n {vdd} 48n {vdd} 48.3n 0
+ 70n 0 70.3n {vdd} 73n {vdd} 73.3n 0 95n 0 95.3n {vdd} 98n {vdd} 98.3n 0)
Vptb ptb_s 0 pwl(0 0 1.8n 0 2.1n {vdd} 23.8n {vdd} 24.1n 0 45.8n 0 46.1n {vdd} 48.8n {vdd}
+ 49.1n 0 70.8n 0 71.1n {vdd} 73.8n {vdd} 74.1n 0 95.8n 0 96.1n {vdd} 98.8n {vdd} 99.1n 0)
Vpt pt_s 0 pwl(0 {vdd} 2n {vdd} 2.3n 0 24n 0 24.3n {vdd} 46n {vdd} 46.3n 0 49n 0
+ 49.3n {vdd} 71n {vdd} 71.3n 0 74n 0 74.3n {vdd} 96n {vdd} 96.3n 0 99n 0 99.3n {vdd})
Vg g_s 0 pwl(0 {vdd} 22.7n {vdd} 23n 0 46.3n 0 46.6n {vdd} 47.7n {vdd} 48n 0 71.3n 0
+ 71.6n {vdd} 72.7n {vdd} 73n 0 96.3n 0 96.6n {vdd} 97.7n {vdd} 98n 0)
Vphr phr_s 0 pwl(0 0 110n 0 110.3n {vdd} 116n {vdd} 116.3n 0)
Vphrb phrb_s 0 pwl(0 {vdd} 110n {vdd} 110.3n 0 116n 0 116.3n {vdd})
Rpb pb_s pb 400
Cpb pb 0 0.1p
Rpbb pbb_s pbb 300
Cpbb pbb 0 0.12p
Rptb ptb_s ptb 150
Cptb ptb 0 0.2p
Rpt pt_s pt 400
Cpt pt 0 0.15p
Rg g_s g 300
Cg g 0 0.3p
Rphr phr_s phr 400
Cphr phr 0 0.1p
Rphrb phrb_s phrb 800
Cphrb phrb 0 0.1p

* selects from kit buffers at vddl, as from the logic. wsel toggles while g is high in
* SLEEP (level shifter delays), then selects the cell for the cycles at 20 ns (tracks
* 0.6 V) and 70 ns (1.0 V step); rsel selects it for a read at 110 ns
Vwsel_in wsel_in 0 pwl(0 {vddl} 2.5n {vddl} 2.8n 0 5n 0 5.3n {vddl} 11n {vddl} 11.3n 0 16n 0
+ 16.3n {vddl} 32.5n {vddl} 32.8n 0 57.5n 0 57.8n {vddl} 82.5n {vddl} 82.8n 0)
Vrsel_in rsel_in 0 pwl(0 0 104n 0 104.3n {vddl} 112n {vddl} 112.3n 0)
Xbw wsel wsel_in vddl vss sg13g2_buf_1
Xbr rsel rsel_in vddl vss sg13g2_buf_1

* the cell's control
Xctl wsel rsel pb pbb pt ptb g phr phrb wb0 wt0 wtb0 rd0 rdb0 vdd vddl vss sca_cellctl

* write bus: 1.0 V step through 100 ohm, standing in for sca_buffer
Vwbus wbus_src 0 pwl(0 0.6 55n 0.6 55.3n 1.6)
Rwbus wbus_src wbus 100
* reference through its 50 ohm source
Vref vref_src 0 1.1
Rref vref_src vref 50
* read nets biased at the reference through 10 kohm: no readout in this bench
Vrefr vrefr 0 1.1
Rrout vrefr rout 10k
Rrinv vrefr rinv 10k

* the written cell, driven by the cell control: one sca_cell whose plates are bench nodes (a
* probe inside the drawn array would reach only the nets that its extraction names)
Xcw tw bw wbus vref rout rinv vdd vss wb0 wt0 wtb0 rd0 rdb0 sca_cell
* the array on the same buses, all sixteen cells written with wbus until 1.8 ns, so that no
* plate floats in the op, then held
Vwoff woff 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
Vwtboff wtboff 0 pwl(0 0 1.8n 0 2.1n {vdd})
Vwtoff wtoff 0 pwl(0 {vdd} 1.8n {vdd} 2.1n 0)
Xarr wbus vref rout rinv vdd vss woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ sca_array

* write switches alone, on, for their resistances in the dc sweep: T = wbus + 1 mV,
* B = vref + 1 mV
Xron ton bon won vfix vfix vfix vdd vss vdd vdd vss vss vdd sca_cell
Vwon won 0 1.1
Vton ton won 1m
Vfix vfix 0 1.1
Vbon bon vfix 1m
* a held cell, switches off, T at 1.6 V and B at vref, for B's leakage
Xoff toff boff vfix vfix vfix vfix vdd vss vss vss vdd vss vdd sca_cell
Vtoff toff 0 1.6
Vboff boff 0 1.1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(wsel) v(rsel) v(xctl.sel) v(xctl.rs) v(wt0) v(tw) v(bw) v(wbus) v(vref)
+ v(vdd) v(vddl) i(vton) i(vbon) i(vboff)

* write top resistance over the span, and B's leakage
dc Vwon 0.6 1.6 0.01
let rtop = 1m/abs(i(vton))
let rtop_max = vecmax(rtop)
let rtop_min = vecmin(rtop)
let rflat = rtop_max - rtop_min
let r11 = -1
meas dc r11 find rtop at=1.1
let leak = abs(i(vboff)[0])*1e12
let rbot = 1m/abs(i(vbon)[0])
let rsum = rtop_max + rbot
if r11 > 0
  echo "rtop_ohm = $&r11"
  echo "rflat_ohm = $&rflat"
  echo "rtop_max_ohm = $&rtop_max"
  echo "rbot_ohm = $&rbot"
  echo "rsum_ohm = $&rsum"
  echo "leak_pa = $&leak"
end

* write 0.6 V, hold, write 1.6 V on a 1.0 V change, hold, read
tran 20p 120n
let vh = v(vdd)[0]/2
let vl = v(vddl)[0]/2
let dws_r = -1
let dws_f = -1
let drs_r = -1
let drs_f = -1
let tcl = -1
meas tran dws_r trig v(wsel) val=$&vl rise=1 targ v(xctl.sel) val=$&vh rise=1
meas tran dws_f trig v(wsel) val=$&vl fall=2 targ v(xctl.sel) val=$&vh fall=2
meas tran drs_r trig v(rsel) val=$&vl rise=1 targ v(xctl.rs) val=$&vh rise=1
meas tran drs_f trig v(rsel) val=$&vl fall=1 targ v(xctl.rs) val=$&vh fall=1
meas tran tcl when v(wt0)=$&vh rise=2
let vtb = v(tw) - v(bw)
let vin = v(wbus) - v(vref)
let tset = tcl + 20n
let verr = -100
let vin_set = -100
let vtrack = -100
let vheld = -100
meas tran verr find vtb at=$&tset
meas tran vin_set find vin at=$&tset
meas tran vtrack find vin at=94.9n
meas tran vheld find vtb at=105n

* a figure is printed only when every measure behind it succeeded
if (dws_r > 0) & (dws_f > 0) & (drs_r > 0) & (drs_f > 0)
  let ls = dws_r
  if dws_f > ls
    let ls = dws_f
  end
  if drs_r > ls
    let ls = drs_r
  end
  if drs_f > ls
    let ls = drs_f
  end
  let ls = 1e9*ls
  echo "ls_ns = $&ls"
end
if (tcl > 0) & (verr > -100) & (vin_set > -100)
  let settle = 1000*abs(verr - vin_set)
  echo "settle_mv = $&settle"
end
if (vheld > -100) & (vtrack > -100)
  let inj = 1000*(vheld - vtrack)
  echo "inj_mv = $&inj"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
