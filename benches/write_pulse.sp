* write_pulse: the write path sampling a 1.0 V shaper pulse at its peak, error after the fitted aperture lag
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

* The write path of buffer_settle (sca_bias, sca_buffer from the shaper's 1 kohm, the write
* bus with sixteen cells, cell 0 under its sca_cellctl), with cell 0 selected in every cycle:
* it samples when its bottom switch opens, at 20 + 25k ns, and holds until 23 ns. The shaper
* ramps up at 2 mV/ns and down at 4 mV/ns, as in the channel, for the lag d and the pedestal;
* then a 1.0 V pulse peaks 2 ns after a sampling instant, where the channel puts its peak
* sample (3 ns after the clock's edge, the bottom switch opening about 1 ns after it). Each
* sample's error is the held V(t0) - V(b0) less vin(t_b - d) - 1.1 V less the pedestal.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0
Vpd pd 0 0

* phases, periodic stand-ins for sca_skew: 25 ns cycle, 0.3 ns edges; pb falls at
* 20 + 25k ns, pt 0.8 ns later, both rise 3.0 ns after their fall; g is high between pt's
* fall and pb's rise, and from the start until 22.7 ns, so that the select latch loads
Vpb pb 0 pulse({vdd} 0 20n 0.3n 0.3n 2.7n 25n)
Vpbb pbb 0 pulse(0 {vdd} 20n 0.3n 0.3n 2.7n 25n)
Vpt pt 0 pulse({vdd} 0 20.8n 0.3n 0.3n 2.7n 25n)
Vptb ptb 0 pulse(0 {vdd} 20.8n 0.3n 0.3n 2.7n 25n)
Vg g 0 pulse({vdd} 0 22.7n 0.3n 0.3n 23.1n 25n)
Vphr phr 0 0
Vphrb phrb 0 {vdd}

* wsel from a kit buffer at vddl, high throughout: cell 0 is written in every cycle
Vwsel_in wsel_in 0 {vddl}
Xbw wsel wsel_in vddl vss sg13g2_buf_1
Vrsel rsel 0 0

* the other cells are written with the bus until 1.8 ns, so that no plate floats in the op
Vwoff woff 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
Vwtboff wtboff 0 pwl(0 0 1.8n 0 2.1n {vdd})
Vwtoff wtoff 0 pwl(0 {vdd} 1.8n {vdd} 2.1n 0)

* shaper: ramp 0.6 to 0.8 V over 50-150 ns, back to 0.6 V by 200 ns; then the unit CR-RC
* pulse of measure/stimulus.py (shaper_shape: 25 ns peaking, a 40 ns negative lobe of
* weight 0.36173 for 7 % undershoot, 0.68048 its raw peak at 21.25 ns), 1.0 V, starting at
* 250.90 ns so that it peaks at 272.15 ns, 2 ns after the bottom switch opens at 270.15 ns
.param amp=1.0 tp0=250.9n
Vramp s1 0 pwl(0 0.6 50n 0.6 150n 0.8 200n 0.6)
Bpulse s s1 v = 'amp*u(time-tp0)*((time-tp0)/25n*exp(1-(time-tp0)/25n)
+ - 0.36173*(time-tp0)/40n*exp(1-(time-tp0)/40n))/0.68048'
Rs s vin 1k

* the buffer's supply through its own 0 V source, for its current
Vib vdd vddb 0
Xbias pd ib ib_ro ib_skew vdd vss sca_bias
Xbuf vin wbus wbus ib pd vddb vss sca_buffer
* the readout's and the phase generator's bias outputs, each into a diode as in the bias bench
Xlr ib_ro ib_ro vdd vdd sg13_hv_pmos w=8u l=1u ng=1
Xls ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=1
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

* The project's reltol of 2e-3 leaves about 1 mV of step-control error on a held sample of a
* fast pulse (with a 0.84 mA buffer the peak sample read -3.5 mV there, -2.6 mV at 1e-4 with
* trap or gear alike)
.options reltol=1e-4
.control
set num_threads=1
save v(s) v(wb0) v(xarr.t0) v(xarr.b0) v(vdd) i(vib)
tran 20p 350n 0 0.2n

let vh = v(vdd)[0]/2
let vtb = v(xarr.t0) - v(xarr.b0)
let vsrc = v(s)
let failed = 0

* the instant the bottom switch opens in cycles 4 to 13, then the held value 2.5 ns
* later and the shaper at that instant and 1 ns before it (its slope). A measure that
* fails keeps its sentinel, and the deck then prints no figure.
let tb = vector(14)
let hold = vector(14)
let vs = vector(14)
let slope = vector(14)
foreach k 4 5 6 7 8 9 10 11 12 13
  let tf = -1
  meas tran tf when v(wb0)=$&vh fall=$k > /dev/null
  if (tf lt 20n*$k) | (tf gt 25n*$k)
    let failed = 1
  else
    let th = tf + 2.5n
    let tm = tf - 1n
    let h = -100
    let a = -100
    let b = -100
    meas tran h find vtb at=$&th > /dev/null
    meas tran a find vsrc at=$&tf > /dev/null
    meas tran b find vsrc at=$&tm > /dev/null
    if (h lt -99) | (a lt -99) | (b lt -99)
      let failed = 1
    end
    let tb[$k] = tf
    let hold[$k] = h
    let vs[$k] = a
    let slope[$k] = (a - b)/1n
  end
end

if failed = 0
  * r = held - vin(t_b) + 1.1 = ped - slope*d on the ramps: samples 5 and 6 rise at 2 mV/ns,
  * 7 and 8 fall at 4 mV/ns
  let r = hold - vs + 1.1
  let r_up = (r[5] + r[6])/2
  let r_dn = (r[7] + r[8])/2
  let s_up = (slope[5] + slope[6])/2
  let s_dn = (slope[7] + slope[8])/2
  let d = (r_dn - r_up)/(s_up - s_dn)
  let ped = r_up + s_up*d
  * each pulse sample against the shaper d earlier
  let worst = 0
  let peak = 0
  foreach k 11 12 13
    let td = tb[$k] - d
    let v0 = -100
    meas tran v0 find vsrc at=$&td > /dev/null
    if v0 lt -99
      let failed = 1
    end
    let e = 1000*(hold[$k] + 1.1 - v0 - ped)
    let tk = 1e9*tb[$k]
    echo "sample $k at $&tk ns: shaper $&v0 V, error $&e mV"
    if $k = 11
      let peak = e
    end
    if abs(e) gt abs(worst)
      let worst = e
    end
  end
  if failed = 0
    let d_ns = 1e9*d
    let ped_mv = 1000*ped
    echo "lag_ns = $&d_ns"
    echo "pedestal_mv = $&ped_mv"
    echo "peak_err_mv = $&peak"
    echo "pulse_err_mv = $&worst"
  end
end
if failed = 1
  echo "write_pulse: a check failed, no figures"
end

* the buffer's supply current while the input sits at the baseline
let ia = 0
meas tran ia avg i(vib) from=20n to=45n > /dev/null
if ia gt 0
  let ibuf_ma = 1000*ia
  echo "ibuf_ma = $&ibuf_ma"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
