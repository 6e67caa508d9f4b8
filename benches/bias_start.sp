* bias_start: sca_bias start-up with its real loads (sca_buffer, sca_readout, sca_skew), from a supply ramp and from power-down
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_buffer.spice
.include ../build/netlist/sca_readout.spice
.include ../build/netlist/sca_skew.spice

* The blocks are wired as in turnstile_core: the bias feeds the buffer (ib_buf), the readout
* (ib_ro) and the phase generator (ib_skew), and the phase generator makes pdh, the vdd-level
* power-down of all four, from the logic's pd. vddl is up from the start; vdd ramps from 0 in
* 200 ns with pd low (RUN), so the beta multiplier must start while its supply rises and its
* loads take their charge. SLEEP from 0.9 us, pd released at 1.4 us: the second start.
Vdd vdd 0 PWL(0 0 200n {vdd})
Vddl vddl 0 {vddl}

* logic bits reach the analog through kit inverters at vddl, as in the channel; the sources
* drive their inverted levels through 50 ohm with 0.3 ns edges
Vpd pd_src 0 PWL(0 {vddl} 0.9u {vddl} 0.9003u 0 1.4u 0 1.4003u {vddl})
Rpd pd_src pd_in 50
Xi_pd pd pd_in vddl 0 sg13g2_inv_1
* the readout sits in reset (ro_rst high), as the logic keeps it between reads and in SLEEP
Vrst rst_src 0 0
Rrst rst_src rst_in 50
Xi_rst ro_rst rst_in vddl 0 sg13g2_inv_1
* 40 MHz clock through a kit buffer; the phase generator stops it in SLEEP
Vclk clk_src 0 PULSE(0 {vddl} 4.85n 0.3n 0.3n 12.2n 25n)
Rclk clk_src clk_in 50
Xb_clk clk clk_in vddl 0 sg13g2_buf_1

* the bias, its ground through an ammeter: what it sinks from its loads and its own supply
Xbias pdh ib_buf ib_ro ib_skew vdd bss sca_bias
Vbss bss 0 0
* ammeters on the three bias lines, load side first
Vm_buf ib_buf_l ib_buf 0
Vm_ro ib_ro_l ib_ro 0
Vm_skew ib_skew_l ib_skew 0

* the buffer from the shaper's 1 kohm at mid-range, the write bus and its sixteen off cells
* (about 0.6 pF of MIM); the bus feeds back to wfb as in the channel
Vs s 0 1.1
Rs s vin 1k
Xbuf vin wbus wbus ib_buf_l pdh vdd 0 sca_buffer
Xcbus wbus 0 cap_cmim w=20u l=20u

* the readout in reset: rfb closed at vout, the 2 pF ADC input, rinv wiring (estimate), vrefr
* from a 50 ohm bench source with its decoupling
Vr vr_src 0 1.1
Rr vr_src vrefr 50
Cr vrefr 0 10p
Xro rinv vout vout vrefr phx phxb ib_ro_l pdh vdd 0 sca_readout
Cadc vout 0 2p
Cp rinv 0 0.3p

* the phase generator with the channel's phase-line estimates (wire and sixteen cell controls)
Xskew clk ro_rst pd ib_skew_l pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl 0 sca_skew
Cpb pb 0 150f
Cpbb pbb 0 60f
Cpt pt 0 150f
Cptb ptb 0 60f
Cg g 0 60f
Cphr phr 0 150f
Cphrb phrb 0 150f
Cphx phx 0 20f
Cphxb phxb 0 20f

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save i(vm_buf) i(vm_ro) i(vm_skew) i(vbss) i(vdd) v(pdh) v(vdd)
tran 0.5n 2.1u

let ib = i(vm_buf)
let ir = i(vm_ro)
let is = i(vm_skew)
let vfull = v(vdd)[length(v(vdd)) - 1]
let vhalf = vfull / 2

* The phase generator's delay line kicks every bias line at each clock edge (about 4 % peak to
* peak on all three, through the sinks' common gate), so each line is judged on its mean over
* each 25 ns clock cycle (cycles from 5 ns + k 25 ns, the clock's rising edges). Settled values
* are the means over the last four cycles of each RUN window; sentinels catch a failed measure.
let c0 = 5n
let tcyc = 25n
let ib_ramp = -1
let ir_ramp = -1
let is_ramp = -1
let ib_pd = -1
let ir_pd = -1
let is_pd = -1
let ib_off = -1
let ir_off = -1
let is_off = -1
let isleep = 1
let iall = 1
let t_release = -1
meas tran ib_ramp avg ib from=0.755u to=0.855u > /dev/null
meas tran ir_ramp avg ir from=0.755u to=0.855u > /dev/null
meas tran is_ramp avg is from=0.755u to=0.855u > /dev/null
meas tran ib_pd avg ib from=1.955u to=2.055u > /dev/null
meas tran ir_pd avg ir from=1.955u to=2.055u > /dev/null
meas tran is_pd avg is from=1.955u to=2.055u > /dev/null
meas tran ib_off avg ib from=1.30u to=1.35u > /dev/null
meas tran ir_off avg ir from=1.30u to=1.35u > /dev/null
meas tran is_off avg is from=1.30u to=1.35u > /dev/null
meas tran isleep avg i(vbss) from=1.0u to=1.35u > /dev/null
meas tran iall avg i(vdd) from=1.0u to=1.35u > /dev/null
meas tran t_release when v(pdh)=$&vhalf fall=1 from=1.3u > /dev/null

* the zero-current state must be left in both cases, and SLEEP must reach it on every output
let ok = (ib_ramp gt 2u) & (ir_ramp gt 2u) & (is_ramp gt 2u)
let ok = ok & (ib_pd gt 2u) & (ir_pd gt 2u) & (is_pd gt 2u) & (t_release gt 1.3u)
let ok = ok & (abs(ib_off) lt 0.01*ib_pd) & (abs(ir_off) lt 0.01*ir_pd) & (abs(is_off) lt 0.01*is_pd)

* the end of the last cycle whose mean is outside the 2 % band on any line, after each start:
* cycles 0 to 33 after the supply ramp, 56 to 81 after pd's release
let t_ramp_end = 0
let t_pd_end = 0
let k = 0
while k lt 82
  if k eq 34
    let k = 56
  end
  let ta = c0 + k*tcyc
  let tb = ta + tcyc
  let mb = -1
  let mr = -1
  let ms = -1
  meas tran mb avg ib from=$&ta to=$&tb > /dev/null
  meas tran mr avg ir from=$&ta to=$&tb > /dev/null
  meas tran ms avg is from=$&ta to=$&tb > /dev/null
  if (mb lt -0.5) | (mr lt -0.5) | (ms lt -0.5)
    let ok = 0
  end
  if k lt 34
    let out = (abs(mb - ib_ramp) gt 0.02*ib_ramp) | (abs(mr - ir_ramp) gt 0.02*ir_ramp) | (abs(ms - is_ramp) gt 0.02*is_ramp)
    if out
      let t_ramp_end = tb
    end
  else
    let out = (abs(mb - ib_pd) gt 0.02*ib_pd) | (abs(mr - ir_pd) gt 0.02*ir_pd) | (abs(ms - is_pd) gt 0.02*is_pd)
    if out
      let t_pd_end = tb
    end
  end
  let k = k + 1
end
* the band must be reached, and held, well before each window ends; a start inside the first
* cycle after pd's release counts as that cycle's end
if t_pd_end eq 0
  let t_pd_end = c0 + 57*tcyc
end
let ok = ok & (t_ramp_end gt 0) & (t_ramp_end lt 0.7u) & (t_pd_end lt 1.9u)
let t_ramp = t_ramp_end - 200n
let t_pd = t_pd_end - t_release
let t_worst = t_ramp
if t_pd gt t_ramp
  let t_worst = t_pd
end

if ok
  let t_us = t_worst * 1e6
  let ib_ua = ib_ramp * 1e6
  let ro_ua = ir_ramp * 1e6
  let skew_ua = is_ramp * 1e6
  let sleep_ua = isleep * 1e6
  let sleep_all_ua = -iall * 1e6
  let t_ramp_us = t_ramp * 1e6
  let t_pd_us = t_pd * 1e6
  echo "t_us = $&t_us"
  echo "ib_ua = $&ib_ua"
  echo "ro_ua = $&ro_ua"
  echo "skew_ua = $&skew_ua"
  echo "sleep_ua = $&sleep_ua"
  echo "sleep_all_ua = $&sleep_all_ua"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_pd_us = $&t_pd_us"
else
  echo "RUN: buffer $&ib_ramp $&ib_pd, readout $&ir_ramp $&ir_pd, skew $&is_ramp $&is_pd A; SLEEP: $&ib_off $&ir_off $&is_off A"
  echo "pdh falls at $&t_release s; last cycle out of band ends $&t_ramp_end s and $&t_pd_end s"
  echo "bias_start: a measure failed or the zero-current state survived; no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
