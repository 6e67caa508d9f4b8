* buffer_loop: sca_buffer loop gain at unity gain through a Tian probe, write bus alone and with a tracking cell
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sca_buffer.spice
.include ../build/netlist/sca_bias.spice
.include $ROOT/spice/sca_array.spice

* The loop is broken between wbus and wfb by a Tian probe: a series source and a
* shunt current source, switched by sw between two AC runs. Copies 1 to 3 drive
* the bus alone (16 off cells) at 0.6, 1.1 and 1.6 V; copies 4 to 6 the same
* with cell 0 tracking.
.param sw=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* Each copy has its own sca_bias, powered from vdd with pd low, and takes its ib_buf output as
* in the channel. The bias's other two outputs go into pMOS diodes the size of the readout's and
* the phase generator's bias diodes; they only keep those sinks where the channel has them.
.subckt bias_for_buffer ib vdd vss
Xb vss ib ib_ro ib_skew vdd vss sca_bias
Xlr ib_ro ib_ro vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
Xls ib_skew ib_skew vdd vdd sg13_hv_pmos w=8u l=1u ng=2
.ends bias_for_buffer
Xbias1 ib1 vdd vss bias_for_buffer
Xbias2 ib2 vdd vss bias_for_buffer
Xbias3 ib3 vdd vss bias_for_buffer
Xbias4 ib4 vdd vss bias_for_buffer
Xbias5 ib5 vdd vss bias_for_buffer
Xbias6 ib6 vdd vss bias_for_buffer

* shaper source, 1 kohm
Vs1 s1 0 0.6
Vs2 s2 0 1.1
Vs3 s3 0 1.6
Vs4 s4 0 0.6
Vs5 s5 0 1.1
Vs6 s6 0 1.6
Rs1 s1 in1 1k
Rs2 s2 in2 1k
Rs3 s3 in3 1k
Rs4 s4 in4 1k
Rs5 s5 in5 1k
Rs6 s6 in6 1k

X1 in1 bus1 fb1 ib1 vss vdd vss sca_buffer
X2 in2 bus2 fb2 ib2 vss vdd vss sca_buffer
X3 in3 bus3 fb3 ib3 vss vdd vss sca_buffer
X4 in4 bus4 fb4 ib4 vss vdd vss sca_buffer
X5 in5 bus5 fb5 ib5 vss vdd vss sca_buffer
X6 in6 bus6 fb6 ib6 vss vdd vss sca_buffer

* Tian probes, bus side to feedback side
Vp1 fb1 bus1 dc 0 ac {1-sw}
Vp2 fb2 bus2 dc 0 ac {1-sw}
Vp3 fb3 bus3 dc 0 ac {1-sw}
Vp4 fb4 bus4 dc 0 ac {1-sw}
Vp5 fb5 bus5 dc 0 ac {1-sw}
Vp6 fb6 bus6 dc 0 ac {1-sw}
Ip1 0 fb1 dc 0 ac {sw}
Ip2 0 fb2 dc 0 ac {sw}
Ip3 0 fb3 dc 0 ac {sw}
Ip4 0 fb4 dc 0 ac {sw}
Ip5 0 fb5 dc 0 ac {sw}
Ip6 0 fb6 dc 0 ac {sw}

* vref, 50 ohm bench source with the macro's 10 pF; one per copy, so that no
* copy's cell current reaches another
Vref vref0 0 1.1
Rref1 vref0 vref1 50
Rref2 vref0 vref2 50
Rref3 vref0 vref3 50
Rref4 vref0 vref4 50
Rref5 vref0 vref5 50
Rref6 vref0 vref6 50
Cref1 vref1 vss 10p
Cref2 vref2 vss 10p
Cref3 vref3 vss 10p
Cref4 vref4 vss 10p
Cref5 vref5 vss 10p
Cref6 vref6 vss 10p

* read side of the array, idle
Vread rd_idle 0 1.1

* the array on each bus; cell 0's write gates are on in copies 4 to 6
* gate order per cell: wb wt wtb rd rdb
.subckt bus_off wbus vref rd_idle vdd vss
Xa wbus vref rd_idle rd_idle vdd vss
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ sca_array
.ends bus_off
.subckt bus_track wbus vref rd_idle vdd vss
Xa wbus vref rd_idle rd_idle vdd vss
+ vdd vdd vss vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ sca_array
.ends bus_track
Xb1 bus1 vref1 rd_idle vdd vss bus_off
Xb2 bus2 vref2 rd_idle vdd vss bus_off
Xb3 bus3 vref3 rd_idle vdd vss bus_off
Xb4 bus4 vref4 rd_idle vdd vss bus_track
Xb5 bus5 vref5 rd_idle vdd vss bus_track
Xb6 bus6 vref6 rd_idle vdd vss bus_track

* The held plates of the off cells float at DC, and the operating point then
* fails to converge; 10 Gohm from every node to ground settles them (16 Hz
* on 1 pF, far under the 1 kHz start of the sweep)
.options rshunt=1e10

.control
set num_threads=1
op

* every copy must follow its input before its loop gain means anything
set failed = 0
let follow_error = abs(v(bus1) - 0.6) + abs(v(bus2) - 1.1) + abs(v(bus3) - 1.6)
let follow_error = follow_error + abs(v(bus4) - 0.6) + abs(v(bus5) - 1.1) + abs(v(bus6) - 1.6)
if follow_error > 10m
  set failed = 1
end
echo "operating point: wbus $&v(bus1) $&v(bus2) $&v(bus3) $&v(bus4) $&v(bus5) $&v(bus6) V"

ac dec 40 1k 10G
alterparam sw=1
reset
ac dec 40 1k 10G

* Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2), with
* Tv = -v(bus)/v(fb) from the voltage run and Ti = i/(1 - i) from the current
* run, i being the probe current into the bus side. A measure that fails keeps
* its sentinel, and the deck then prints no figure.
let worst_pm = 1000
let worst_gbw = 0
let worst_a0 = 0
foreach k 1 2 3 4 5 6
  let tv = -ac1.v(bus$k)/ac1.v(fb$k)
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
  echo "buffer_loop: a check failed, no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
