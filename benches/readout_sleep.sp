* readout_sleep: sca_readout with sca_bias into SLEEP and back; supply current in SLEEP, recovery after
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_readout.spice

* RUN until 0.2 us, SLEEP from 0.2 to 1.5 us, RUN again to 2.2 us. The readout sits
* in reset throughout, as the logic keeps ro_rst on in SLEEP and between reads.
Vdd vdd 0 {vdd}
* the readout's own supply, through an ammeter
Vdro vdd vdd_ro 0

* pdh, as sca_skew drives it to the bias and the readout: vdd level, 1 kohm, 0.3 ns edges
Vpd pd_src 0 PWL(0 0 200n 0 200.3n {vdd} 1.5u {vdd} 1.5003u 0)
Rpd pd_src pdh 1k
Cpd pdh 0 20f

* reset phases from the phase generator: phx high, phxb low
Vphx phx_src 0 {vdd}
Rphx phx_src phx 1k
Rphxb 0 phxb 1k

Xbias pdh ib_buf ib_ro ib_skew vdd 0 sca_bias
* the bias's other loads: the diode-connected pMOS inputs of the buffer and the phase generator
Xload_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=8u l=1u ng=1
Xload_skew ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* vrefr, 50 ohm bench source with its decoupling
Vr vr0 0 1.1
Rr vr0 vrefr 50
Cr vrefr 0 10p

* rfb closed at vout as in the channel; 2 pF ADC input; rinv wiring and the
* sixteen read-bottom switches (estimate)
Xro rinv vout vout vrefr phx phxb ib_ro pdh vdd_ro 0 sca_readout
Cadc vout 0 2p
Cp rinv 0 0.3p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(rinv) v(pdh) v(ib_ro) i(vdro) i(vdd)
+ v(xro.tail) v(xro.mirror) v(xro.stage1) v(xro.pgate) v(xro.comp) v(xro.pdb) v(xro.wx) v(xro.swb)
tran 0.2n 2.2u

let iro = i(vdro)
let itot = -i(vdd)
let vh = vecmax(v(pdh)) / 2

* sentinels: a failed measure leaves its old value
let irun = -1
let isleep = -1
let ibsleep = -1
let vfinal = -1
let vrun = -1
let t_fall = -1
meas tran irun avg iro from=150n to=195n > /dev/null
meas tran isleep avg iro from=1.25u to=1.5u > /dev/null
meas tran ibsleep avg itot from=1.25u to=1.5u > /dev/null
meas tran vrun avg v(vout) from=150n to=195n > /dev/null
meas tran vfinal avg v(vout) from=2.15u to=2.2u > /dev/null
meas tran t_fall when v(pdh)=$&vh fall=1 from=1.4u > /dev/null

* SLEEP levels, 1.2 us after pd rises
let n_vout = -1
let n_rinv = -1
let n_tail = -1
let n_mirror = -1
let n_stage1 = -1
let n_pgate = -1
let n_ib = -1
meas tran n_vout find v(vout) at=1.45u > /dev/null
meas tran n_rinv find v(rinv) at=1.45u > /dev/null
meas tran n_tail find v(xro.tail) at=1.45u > /dev/null
meas tran n_mirror find v(xro.mirror) at=1.45u > /dev/null
meas tran n_stage1 find v(xro.stage1) at=1.45u > /dev/null
meas tran n_pgate find v(xro.pgate) at=1.45u > /dev/null
meas tran n_ib find v(ib_ro) at=1.45u > /dev/null
echo "SLEEP levels: vout $&n_vout rinv $&n_rinv tail $&n_tail mirror $&n_mirror stage1 $&n_stage1 pgate $&n_pgate ib $&n_ib V"

* recovery: the last instant after pd falls at which vout is more than 1 mV from its final level
let out = (time gt t_fall) * (abs(v(vout) - vfinal) gt 1m)
let t_last = vecmax(time*out)

let ok = (irun gt 0) & (isleep gt -1) & (t_fall gt 1.4u) & (abs(vrun - 1.1) lt 10m) & (abs(vfinal - 1.1) lt 10m)
* the recovery must end before the deck does
let ok = ok & (t_last lt 2.1u)
if ok
  let wake_ns = (t_last - t_fall) * 1e9
  if wake_ns lt 0
    let wake_ns = 0
  end
  let sleep_na = isleep * 1e9
  let run_ua = irun * 1e6
  let sleep_all_na = ibsleep * 1e9
  echo "sleep_na = $&sleep_na"
  echo "run_ua = $&run_ua"
  echo "sleep_all_na = $&sleep_all_na"
  echo "wake_ns = $&wake_ns"
  * what SLEEP left behind: the reset level after it against the one before
  let shift_uv = abs(vfinal - vrun) * 1e6
  echo "shift_uv = $&shift_uv"
else
  echo "vout in RUN $&vrun V, at the end $&vfinal V, pd falls at $&t_fall s, last out of band $&t_last s"
  echo "readout_sleep: a measure failed or the readout did not recover; no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
