* buffer_sleep: sca_buffer in SLEEP (pd high) and its recovery after pd falls, with sca_bias on the same pd
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sca_buffer.spice
.include ../build/netlist/sca_bias.spice
.include $ROOT/spice/sca_array.spice

* RUN until 0.3 us, SLEEP from 0.3 to 1.8 us, RUN again after. pd is the vdd-level pdh of
* sca_skew, here through 1 kohm with 1 ns edges
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd_src 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.8u {vdd} 1.801u 0)
Rpd pd_src pd 1k

* the bias, its other two outputs into diodes as in the bias bench
Xbias pd ib ib_ro ib_skew vdd vss sca_bias
Xlr ib_ro ib_ro vdd vdd sg13_hv_pmos w=8u l=1u ng=1
Xls ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* the buffer from the shaper's 1 kohm, its supply through a 0 V source for its current
Vs s 0 1.1
Rs s vin 1k
Vib vdd vddb 0
Xbuf vin wbus wbus ib pd vddb vss sca_buffer

* the write bus: sixteen cells with their switches off, as in SLEEP
Vref vref_s 0 1.1
Rref vref_s vref 50
Cref vref vss 10p
Vread rd_idle 0 1.1
* gate order per cell: wb wt wtb rd rdb
Xarr wbus vref rd_idle rd_idle vdd vss
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ sca_array

* the held plates of the off cells float at DC; 10 Gohm from every node gives them an
* operating point
.options rshunt=1e10 method=gear reltol=1e-4

.control
set num_threads=1
save v(wbus) v(pd) v(vdd) i(vib) v(ib) v(xbuf.tail) v(xbuf.mirror) v(xbuf.stage1) v(xbuf.pgate)
+ v(xbuf.comp)
tran 1n 2.8u 0 1n

let ibuf = i(vib)
let vh = v(vdd)[0]/2

* running before and after SLEEP, and SLEEP from 1.0 to 1.5 us after pd rises; a measure
* that fails keeps its sentinel, and the deck then prints no figure
let irun = -1
let iend = -1
let wend = -1
let isleep = -1
let t_fall = -1
meas tran irun avg ibuf from=0.25u to=0.3u > /dev/null
meas tran iend avg ibuf from=2.75u to=2.8u > /dev/null
meas tran wend avg v(wbus) from=2.75u to=2.8u > /dev/null
meas tran isleep avg ibuf from=1.3u to=1.8u > /dev/null
meas tran t_fall when v(pd)=$&vh fall=1 > /dev/null

* node levels at the end of SLEEP
let lw = 0
let lib = 0
let lt = 0
let lm = 0
let ls = 0
let lp = 0
let lc = 0
meas tran lw find v(wbus) at=1.79u > /dev/null
meas tran lib find v(ib) at=1.79u > /dev/null
meas tran lt find v(xbuf.tail) at=1.79u > /dev/null
meas tran lm find v(xbuf.mirror) at=1.79u > /dev/null
meas tran ls find v(xbuf.stage1) at=1.79u > /dev/null
meas tran lp find v(xbuf.pgate) at=1.79u > /dev/null
meas tran lc find v(xbuf.comp) at=1.79u > /dev/null
echo "SLEEP levels: wbus $&lw, ib $&lib, tail $&lt, mirror $&lm, stage1 $&ls, pgate $&lp, comp $&lc V"

if (irun gt 0) & (iend gt 0) & (isleep gt -1) & (t_fall gt 1.7u) & (wend gt 0)
  * recovery: the last instant after pd falls when the bus is more than 1 mV from its
  * settled value, or the buffer's current more than 2 % from its settled value
  let out_w = (time gt t_fall) * (abs(v(wbus) - wend) gt 1m)
  let out_i = (time gt t_fall) * (abs(ibuf - iend) gt 0.02*iend)
  let t_w = vecmax(time*out_w) - t_fall
  let t_i = vecmax(time*out_i) - t_fall
  let t_wake = t_w
  if t_i gt t_w
    let t_wake = t_i
  end
  let irun_ma = 1000*irun
  let iend_ma = 1000*iend
  let isleep_na = 1e9*isleep
  let t_wbus_us = 1e6*t_w
  let t_idd_us = 1e6*t_i
  let t_wake_us = 1e6*t_wake
  echo "irun_ma = $&irun_ma"
  echo "iend_ma = $&iend_ma"
  echo "isleep_na = $&isleep_na"
  echo "t_wbus_us = $&t_wbus_us"
  echo "t_idd_us = $&t_idd_us"
  echo "t_wake_us = $&t_wake_us"
else
  echo "buffer_sleep: a check failed, no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
