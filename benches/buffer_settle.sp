* buffer_settle: the write path settling a 1.0 V change of a cell, 20 ns after its top switch closes
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_buffer.spice
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_cellctl.spice
.include $ROOT/spice/sca_array.spice

* Four copies of the write path: sca_bias, sca_buffer from the shaper's 1 kohm, the write
* bus with sixteen cells, and cell 0's control. Cell 0 samples at 45 ns, holds, and tracks
* again from 74 ns. In copy 1 the shaper steps from 0.6 to 1.6 V at 55 ns, in copy 3 from
* 1.6 to 0.6 V, so cell 0 meets a 1.0 V change when its top switch closes; copies 2 and 4
* stay at 1.6 and 0.6 V, and cell 0 meets no change there. The difference of the held
* voltages 20 ns after the top switch closes is the settling error: pedestal and
* injection are the same in both and cancel.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0
Vpd pd 0 0

* phases, PWL stand-ins for sca_skew as in the cell bench: 25 ns cycle, 0.3 ns edges; SLEEP
* (pb = pt = 0, g = 1) from 1 to 23 ns, then pb falls at 20 + 25k ns, pt 0.8 ns later,
* both rise 3.0 ns after their fall, and g is high between pt's fall and pb's rise
Vpb pb 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 23n 0 23.3n {vdd} 45n {vdd} 45.3n 0 48n 0 48.3n {vdd}
+ 70n {vdd} 70.3n 0 73n 0 73.3n {vdd} 95n {vdd} 95.3n 0 98n 0 98.3n {vdd})
Vpbb pbb 0 pwl(0 0 1n 0 1.3n {vdd} 23n {vdd} 23.3n 0 45n 0 45.3n {vdd} 48n {vdd} 48.3n 0
+ 70n 0 70.3n {vdd} 73n {vdd} 73.3n 0 95n 0 95.3n {vdd} 98n {vdd} 98.3n 0)
Vpt pt 0 pwl(0 {vdd} 1.8n {vdd} 2.1n 0 23.8n 0 24.1n {vdd} 45.8n {vdd} 46.1n 0 48.8n 0
+ 49.1n {vdd} 70.8n {vdd} 71.1n 0 73.8n 0 74.1n {vdd} 95.8n {vdd} 96.1n 0 98.8n 0 99.1n {vdd})
Vptb ptb 0 pwl(0 0 1.8n 0 2.1n {vdd} 23.8n {vdd} 24.1n 0 45.8n 0 46.1n {vdd} 48.8n {vdd}
+ 49.1n 0 70.8n 0 71.1n {vdd} 73.8n {vdd} 74.1n 0 95.8n 0 96.1n {vdd} 98.8n {vdd} 99.1n 0)
Vg g 0 pwl(0 {vdd} 22.7n {vdd} 23n 0 46.1n 0 46.4n {vdd} 47.7n {vdd} 48n 0 71.1n 0
+ 71.4n {vdd} 72.7n {vdd} 73n 0 96.1n 0 96.4n {vdd} 97.7n {vdd} 98n 0)
Vphr phr 0 0
Vphrb phrb 0 {vdd}

* wsel from a kit buffer at vddl, one per copy as in the channel (the select level shifter
* sinks its latch current into wsel): cell 0 is latched for the cycles at 20 ns and 70 ns
Vwsel_in wsel_in 0 pwl(0 {vddl} 2.5n {vddl} 2.8n 0 5n 0 5.3n {vddl} 11n {vddl} 11.3n 0 16n 0
+ 16.3n {vddl} 32.5n {vddl} 32.8n 0 57.5n 0 57.8n {vddl} 82.5n {vddl} 82.8n 0)
Xbw1 wsel1 wsel_in vddl vss sg13g2_buf_1
Xbw2 wsel2 wsel_in vddl vss sg13g2_buf_1
Xbw3 wsel3 wsel_in vddl vss sg13g2_buf_1
Xbw4 wsel4 wsel_in vddl vss sg13g2_buf_1
Vrsel rsel 0 0

* the other cells are written with the bus until 1.8 ns, so that no plate floats in the op
Vwoff woff 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
Vwtboff wtboff 0 pwl(0 0 1.8n 0 2.1n {vdd})
Vwtoff wtoff 0 pwl(0 {vdd} 1.8n {vdd} 2.1n 0)

* shaper: 0.3 ns edges through its 1 kohm
Vs1 s1 0 pwl(0 0.6 55n 0.6 55.3n 1.6)
Vs2 s2 0 1.6
Vs3 s3 0 pwl(0 1.6 55n 1.6 55.3n 0.6)
Vs4 s4 0 0.6

.subckt wpath s wbus wt0 ib_ro ib_skew wsel rsel pb pbb pt ptb g phr phrb woff wtoff
+ wtboff pd vdd vddl vss
Rs s vin 1k
* the buffer's supply through its own 0 V source, for its current
Vib vdd vddb 0
Xbias pd ib ib_ro ib_skew vdd vss sca_bias
Xbuf vin wbus wbus ib pd vddb vss sca_buffer
* vref through the bench's 50 ohm, with the macro's 10 pF
Vref vref_s 0 1.1
Rref vref_s vref 50
Cref vref vss 10p
* read nets biased at the reference through 10 kohm: no readout here
Rrout vref rout 10k
Rrinv vref rinv 10k
Xctl wsel rsel pb pbb pt ptb g phr phrb wb0 wt0 wtb0 rd0 rdb0 vdd vddl vss sca_cellctl
Xarr wbus vref rout rinv vdd vss wb0 wt0 wtb0 rd0 rdb0
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd woff wtoff wtboff vss vdd
+ sca_array
.ends wpath

* the readout's and the phase generator's bias outputs, each into a diode as in the bias bench
.subckt ibload ib vdd
Xd ib ib vdd vdd sg13_hv_pmos w=8u l=1u ng=1
.ends ibload

Xp1 s1 wbus1 wt1 ir1 is1 wsel1 rsel pb pbb pt ptb g phr phrb woff wtoff wtboff pd
+ vdd vddl vss wpath
Xp2 s2 wbus2 wt2 ir2 is2 wsel2 rsel pb pbb pt ptb g phr phrb woff wtoff wtboff pd
+ vdd vddl vss wpath
Xp3 s3 wbus3 wt3 ir3 is3 wsel3 rsel pb pbb pt ptb g phr phrb woff wtoff wtboff pd
+ vdd vddl vss wpath
Xp4 s4 wbus4 wt4 ir4 is4 wsel4 rsel pb pbb pt ptb g phr phrb woff wtoff wtboff pd
+ vdd vddl vss wpath
Xlr1 ir1 vdd ibload
Xls1 is1 vdd ibload
Xlr2 ir2 vdd ibload
Xls2 is2 vdd ibload
Xlr3 ir3 vdd ibload
Xls3 is3 vdd ibload
Xlr4 ir4 vdd ibload
Xls4 is4 vdd ibload

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(wt1) v(wt2) v(wt3) v(wt4) v(xp1.xarr.t0) v(xp1.xarr.b0) v(xp2.xarr.t0) v(xp2.xarr.b0)
+ v(xp3.xarr.t0) v(xp3.xarr.b0) v(xp4.xarr.t0) v(xp4.xarr.b0)
+ v(wbus1) v(wbus3) v(vdd) i(v.xp2.vib) i(v.xp4.vib)
tran 20p 100n

* a figure is printed only when every measure behind it succeeded
let vh = v(vdd)[0]/2
let vtb1 = v(xp1.xarr.t0) - v(xp1.xarr.b0)
let vtb2 = v(xp2.xarr.t0) - v(xp2.xarr.b0)
let vtb3 = v(xp3.xarr.t0) - v(xp3.xarr.b0)
let vtb4 = v(xp4.xarr.t0) - v(xp4.xarr.b0)
let failed = 0
foreach k 1 2 3 4
  let tcl$k = -1
  meas tran tcl$k when v(wt$k)=$&vh rise=2 > /dev/null
  if tcl$k lt 60n
    let failed = 1
  end
end
if failed = 0
  let ts1 = tcl1 + 20n
  let ts2 = tcl2 + 20n
  let ts3 = tcl3 + 20n
  let ts4 = tcl4 + 20n
  let a1 = -100
  let a2 = -100
  let a3 = -100
  let a4 = -100
  meas tran a1 find vtb1 at=$&ts1 > /dev/null
  meas tran a2 find vtb2 at=$&ts2 > /dev/null
  meas tran a3 find vtb3 at=$&ts3 > /dev/null
  meas tran a4 find vtb4 at=$&ts4 > /dev/null
  if (a1 gt -100) & (a2 gt -100) & (a3 gt -100) & (a4 gt -100)
    let up = 1000*abs(a1 - a2)
    let down = 1000*abs(a3 - a4)
    let settle = up
    if down gt up
      let settle = down
    end
    echo "settle_up_mv = $&up"
    echo "settle_down_mv = $&down"
    echo "settle_mv = $&settle"
  end
end

* the buffer's supply current while the bus tracks a still input, copies 2 and 4
let ia = 0
let ib = 0
meas tran ia avg i(v.xp2.vib) from=30n to=44n > /dev/null
meas tran ib avg i(v.xp4.vib) from=30n to=44n > /dev/null
if (ia gt 0) & (ib gt 0)
  let ibuf = 1000*(ia + ib)/2
  echo "ibuf_ma = $&ibuf"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
