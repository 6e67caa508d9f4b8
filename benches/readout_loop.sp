* readout_loop: sca_readout loop gain through a Tian probe, in flip-around read and in reset
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sca_readout.spice
.include ../build/netlist/sca_bias.spice
.include $ROOT/spice/sca_array.spice

* Flip-around (phx low), copies 1 to 3 at vout 0.6, 1.1 and 1.6 V: one storage
* cell with its read switches on joins vout and rinv. The probe sits between the
* amplifier's rout and vout, which carries the 2 pF ADC load, the cell and rfb.
* A 1 GH choke with an offset source closes the loop at DC only and sets vout.
* Reset (phx high), copy 4: the probe sits between rout (with the 2 pF) and rfb.
* Each probe is a series source and a shunt current source, switched by sw
* between two AC runs.
.param sw=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* Each copy has its own sca_bias, powered from vdd with pd low, and takes its ib_ro output as
* in the channel. The bias's other two outputs go into pMOS diodes the size of the buffer's and
* the phase generator's bias diodes; they only keep those sinks where the channel has them.
.subckt bias_for_readout ib vdd vss
Xb vss ib_buf ib ib_skew vdd vss sca_bias
Xlb ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
Xls ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=2
.ends bias_for_readout
Xbias1 ib1 vdd vss bias_for_readout
Xbias2 ib2 vdd vss bias_for_readout
Xbias3 ib3 vdd vss bias_for_readout
Xbias4 ib4 vdd vss bias_for_readout

* vrefr, 50 ohm bench source with its decoupling; one per copy
Vr vr0 0 1.1
Rr1 vr0 vrefr1 50
Rr2 vr0 vrefr2 50
Rr3 vr0 vrefr3 50
Rr4 vr0 vrefr4 50
Cr1 vrefr1 vss 10p
Cr2 vrefr2 vss 10p
Cr3 vrefr3 vss 10p
Cr4 vrefr4 vss 10p

* write side of the cells, idle
Vwrite wr_idle 0 1.1

* flip-around copies
X1 rinv1 rout1 vout1 vrefr1 vss vdd ib1 vss vdd vss sca_readout
X2 rinv2 rout2 vout2 vrefr2 vss vdd ib2 vss vdd vss sca_readout
X3 rinv3 rout3 vout3 vrefr3 vss vdd ib3 vss vdd vss sca_readout
Vp1 vout1 rout1 dc 0 ac {1-sw}
Vp2 vout2 rout2 dc 0 ac {1-sw}
Vp3 vout3 rout3 dc 0 ac {1-sw}
Ip1 0 vout1 dc 0 ac {sw}
Ip2 0 vout2 dc 0 ac {sw}
Ip3 0 vout3 dc 0 ac {sw}

* read cell: write gates off, read gates on (wb wt wtb rd rdb)
Xc1 t1 b1 wr_idle wr_idle vout1 rinv1 vdd vss vss vss vdd vdd vss sca_cell
Xc2 t2 b2 wr_idle wr_idle vout2 rinv2 vdd vss vss vss vdd vdd vss sca_cell
Xc3 t3 b3 wr_idle wr_idle vout3 rinv3 vdd vss vss vss vdd vdd vss sca_cell

* rinv wiring and the other cells' read switches (estimate)
Cp1 rinv1 vss 0.3p
Cp2 rinv2 vss 0.3p
Cp3 rinv3 vss 0.3p
* ADC input
Cl1 vout1 vss 2p
Cl2 vout2 vss 2p
Cl3 vout3 vss 2p
L1 vout1 d1 1G
L2 vout2 d2 1G
L3 vout3 d3 1G
Vo1 d1 rinv1 dc -0.5
Vo2 d2 rinv2 dc 0
Vo3 d3 rinv3 dc 0.5

* reset copy
X4 rinv4 rout4 rfb4 vrefr4 vdd vss ib4 vss vdd vss sca_readout
Vp4 rfb4 rout4 dc 0 ac {1-sw}
Ip4 0 rfb4 dc 0 ac {sw}
Cp4 rinv4 vss 0.3p
Cl4 rout4 vss 2p

* The window comparators' timer (rl) gives the flip-around copies a second DC state, with eq on,
* rout tied to vrefr and rinv outside the window; the channel never starts there (each read
* starts from reset, which clears rl). The operating point is started from the read state; the
* level check below fails the deck if it still lands in the other one.
.nodeset v(x1.rl)=0 v(x2.rl)=0 v(x3.rl)=0 v(vout1)=0.6 v(vout2)=1.1 v(vout3)=1.6

.control
set num_threads=1
op

* every copy must sit at its level before its loop gain means anything
set failed = 0
let level_error = abs(v(vout1) - 0.6) + abs(v(vout2) - 1.1) + abs(v(vout3) - 1.6)
let reset_error = abs(v(rout4) - v(vrefr4))
if level_error > 10m
  set failed = 1
end
if reset_error > 10m
  set failed = 1
end
echo "operating point: vout $&v(vout1) $&v(vout2) $&v(vout3) V, reset rout $&v(rout4) V"

ac dec 40 1k 10G
alterparam sw=1
reset
ac dec 40 1k 10G

* Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2), with
* Tv = -v(amplifier side)/v(load side) from the voltage run and Ti = i/(1 - i)
* from the current run, i being the probe current into the amplifier side.
* A measure that fails keeps its sentinel, and the deck then prints no figure.
let worst_pm = 1000
let worst_gbw = 0
let worst_a0 = 0
foreach k 1 2 3 4
  if $k = 4
    let tv = -ac1.v(rout4)/ac1.v(rfb4)
  else
    let tv = -ac1.v(rout$k)/ac1.v(vout$k)
  end
  let ip = ac2.i(vp$k)
  let ti = ip/(1 - ip)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(t)
  let phase = 180/pi*cph(t)
  let unity_hz = -1
  let gain_1k_db = -1000
  let phase_unity_deg = -1000
  meas ac unity_hz when mag=0
  meas ac gain_1k_db find mag at=1k
  meas ac phase_unity_deg find phase when mag=0
  if unity_hz < 0
    set failed = 1
  end
  if gain_1k_db < -999
    set failed = 1
  end
  if phase_unity_deg < -999
    set failed = 1
  end
  let pm = 180 + phase_unity_deg
  echo "copy $k: pm $&pm deg, unity gain at $&unity_hz Hz, $&gain_1k_db dB at 1 kHz"
  if pm < worst_pm
    let worst_pm = pm
    let worst_gbw = unity_hz/1e6
    let worst_a0 = gain_1k_db
  end
end
if $failed = 0
  echo "pm_deg = $&worst_pm"
  echo "gbw_mhz = $&worst_gbw"
  echo "a0_db = $&worst_a0"
else
  echo "readout_loop: a check failed, no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
