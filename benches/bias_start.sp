* bias_start: sca_bias start-up from a supply ramp and from pd release
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/netlist/sca_bias.spice

* supply ramps 0 -> vdd in 200 ns with pdh low; SLEEP from 1.5 us; pdh released at 3.0 us
Vdd vdd 0 PWL(0 0 200n {vdd})
Vpd pd_src 0 PWL(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
Rpd pd_src pdh 1k

Xbias pdh ib_buf ib_ro ib_skew vdd 0 sca_bias

* loads: the diode-connected pMOS inputs of the buffer, the readout and the phase generator
Vmeas vdd buf_src 0
Xload_buf ib_buf ib_buf buf_src vdd sg13_hv_pmos w=8u l=1u ng=1
Xload_ro ib_ro ib_ro vdd vdd sg13_hv_pmos w=8u l=1u ng=1
Xload_skew ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=1
* gate load of sca_skew's mirrors on its ib node (about 80 um of l = 1 um gates)
Xgate_skew vdd ib_skew vdd vdd sg13_hv_pmos w=80u l=1u ng=8

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeas) i(vdd) v(pdh) v(vdd)
tran 0.5n 4.5u

let ib = i(vmeas)
let vfull = v(vdd)[length(v(vdd)) - 1]
let vhalf = vfull / 2

* settled values, the SLEEP current and the instant pdh falls; sentinels catch a failed measure
let ib_ramp = -1
let ib_pd = -1
let ib_off = -1
let isleep = 1
let t_release = -1
meas tran ib_ramp avg ib from=1.40u to=1.45u > /dev/null
meas tran ib_pd avg ib from=4.40u to=4.45u > /dev/null
meas tran ib_off avg ib from=2.90u to=2.95u > /dev/null
meas tran isleep avg i(vdd) from=2.5u to=2.95u > /dev/null
meas tran t_release when v(pdh)=$&vhalf fall=1 from=2.9u > /dev/null

* the zero-current state must be left in both cases, and SLEEP must reach it
let ok = (ib_ramp gt 2u) & (ib_pd gt 2u) & (t_release gt 2.9u) & (abs(ib_off) lt 0.01*ib_pd)

* last instant outside the 2 % band after each start
let out_ramp = (time lt 1.45u) * (abs(ib - ib_ramp) gt 0.02*ib_ramp)
let out_pd = (time gt 2.9u) * (abs(ib - ib_pd) gt 0.02*ib_pd)
let t_ramp = vecmax(time*out_ramp) - 200n
let t_pd = vecmax(time*out_pd) - t_release
let t_worst = t_ramp
if t_pd gt t_ramp
  let t_worst = t_pd
end
if t_worst lt 0
  let t_worst = 0
end

if ok
  let t_us = t_worst * 1e6
  let ib_ua = ib_ramp * 1e6
  let sleep_ua = -isleep * 1e6
  let t_ramp_us = t_ramp * 1e6
  let t_pd_us = t_pd * 1e6
  echo "t_us = $&t_us"
  echo "ib_ua = $&ib_ua"
  echo "sleep_ua = $&sleep_ua"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_pd_us = $&t_pd_us"
else
  echo "bias_start: a measure failed or the zero-current state survived; no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
