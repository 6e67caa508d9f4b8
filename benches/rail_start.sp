* rail_start: one read slot with vout starting at vdd, at vss and at the reset level; the read must not depend on it
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_skew.spice
.include ../build/netlist/sca_cellctl.spice
.include ../build/netlist/sca_readout.spice
.include $ROOT/spice/sca_array.spice

* The slot starts at a rising clock edge at 5 ns, as the logic runs it: ro_rst on at
* half a cycle, rsel up at the next rising edge, ro_rst off at one and a half cycles
* (the phase generator then opens phx and closes phr), and the ADC samples at the
* rising edge four cycles after the slot start. Before ro_rst comes on, vout is where
* a fault left it: .ic sets vout, with rinv on the side that holds the amplifier there.
* start: 0 the reset level, 1 vdd, 2 vss; vcell: the held sample, written against 1.1 V
.param start=0 vcell=1.6
.param vout0={ternary_fcn(start > 1.5, 0, ternary_fcn(start > 0.5, vdd, 1.1))}
.param rinv0={ternary_fcn(start > 1.5, 1.4, ternary_fcn(start > 0.5, 0.8, 1.1))}
.ic v(vout)={vout0} v(rinv)={rinv0} v(ct)={vcell} v(cb)=1.1

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* 40 MHz clock, 0.3 ns edges, rising at 5 ns + n 25 ns
Vclk clk_src 0 PULSE(0 {vddl} 4.85n 0.3n 0.3n 12.2n 25n)
Rclk clk_src clk_in 50
Xb_clk clk clk_in vddl 0 sg13g2_buf_1

* logic bits reach the analog through kit inverters at vddl, as in the channel;
* the sources drive their inverted levels. ro_rst on 17.5-42.5 ns
Vrst rst_src 0 PWL(0 {vddl} 17.35n {vddl} 17.65n 0 42.35n 0 42.65n {vddl})
Rrst rst_src rst_in 50
Xi_rst ro_rst rst_in vddl 0 sg13g2_inv_1
* rsel up at the rising edge of cycle 1 (30 ns)
Vrsel rsel_src 0 PWL(0 {vddl} 29.85n {vddl} 30.15n 0)
Rrsel rsel_src rsel_in 50
Xi_rsel rsel rsel_in vddl 0 sg13g2_inv_1
* RUN, no write select
Vlow hi_src 0 {vddl}
Rlow hi_src hi_in 50
Xi_pd pd hi_in vddl 0 sg13g2_inv_1
Xi_wsel wsel hi_in vddl 0 sg13g2_inv_1

Xbias pdh ib_buf ib_ro ib_skew vdd 0 sca_bias
* the buffer's diode-connected input on the bias
Xload_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=8u l=1u ng=1

Xskew clk ro_rst pd ib_skew pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl 0 sca_skew
Xctl wsel rsel pb pbb pt ptb g phr phrb wb wt wtb rd rdb vdd vddl 0 sca_cellctl

* phase lines along the 16 cell controls (estimate, as in the channel)
Cpb pb 0 60f
Cpbb pbb 0 60f
Cpt pt 0 60f
Cptb ptb 0 60f
Cg g 0 60f
Cphr phr 0 60f
Cphrb phrb 0 60f
* the other fifteen cell controls on the phase lines: 15 x 6 fF
Cpbx pb 0 90f
Cptx pt 0 90f
Cphrx phr 0 90f
Cphrbx phrb 0 90f

* references, 50 ohm bench sources with their decoupling; the write bus idles at 1.1 V
Vr vr_src 0 1.1
Rr vr_src vrefr 50
Cr vrefr 0 10p
Vref vref_src 0 1.1
Rref vref_src vref 50
Cref vref 0 10p
Vw wbus_src 0 1.1
Rw wbus_src wbus 50

* the read cell, its gates from its cell control
Xcell ct cb wbus vref vout rinv vdd 0 wb wt wtb rd rdb sca_cell
* rinv wiring and the other cells' read switches (estimate); 2 pF ADC input
Cp rinv 0 0.3p
Cadc vout 0 2p

Xro rinv vout vout vrefr phx phxb ib_ro pdh vdd 0 sca_readout

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout) v(rinv) v(phx) v(phr) v(rd) v(clk)
let reads = vector(6)
let good = vector(6)
let k = 0
foreach cell 1.6 0.6
  foreach st 0 1 2
    alterparam vcell = $cell
    alterparam start = $st
    reset
    tran 0.1n 106n
    let vs = -1
    let vinit = -1
    meas tran vs find v(vout) at=105n > /dev/null
    meas tran vinit find v(vout) at=1n > /dev/null
    let reads[k] = vs
    let good[k] = (vs gt 0) & (vinit gt -0.5)
    echo "vcell $cell start $st: vout at 1 ns $&vinit V, sample $&vs V"
    let k = k + 1
  end
end

* the starts must have been where they were set
let ok = vecmin(good) gt 0
if ok
  let hi16 = (reads[1] - reads[0]) * 1e3
  let lo16 = (reads[2] - reads[0]) * 1e3
  let hi06 = (reads[4] - reads[3]) * 1e3
  let lo06 = (reads[5] - reads[3]) * 1e3
  let two = vector(2)
  let two[0] = abs(hi16)
  let two[1] = abs(hi06)
  let err_hi_mv = vecmax(two)
  let two[0] = abs(lo16)
  let two[1] = abs(lo06)
  let err_lo_mv = vecmax(two)
  let two[0] = err_hi_mv
  let two[1] = err_lo_mv
  let err_mv = vecmax(two)
  let mid16 = reads[0]
  let mid06 = reads[3]
  echo "reads from the reset level: $&mid16 and $&mid06 V"
  echo "err_hi_mv = $&err_hi_mv"
  echo "err_lo_mv = $&err_lo_mv"
  echo "err_mv = $&err_mv"
else
  echo "rail_start: a read failed; no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
