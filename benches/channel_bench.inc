* the channel on its bench: supplies, references, shaper, clock, pattern and the ADC's load.
* A deck includes this after its stimulus (build/stim/BENCH.inc) and its logic model.

* KLU solves the matrix in about a fifth less CPU than Sparse, on the same time points
.options klu

* supplies and references (1.10 V through 50 ohm each)
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_s 0 1.1
rref vref_s vref 50
vrefrsrc vrefr_s 0 1.1
rrefr vrefr_s vrefr 50

* shaper through its 1 kohm; clock and pattern through 50 ohm, 0.5 ns edges
rshaper shaper vin 1k
vclk clk_s 0 pulse(0 {vddl} 12.5n 0.5n 0.5n 12n 25n)
rclk clk_s clk 50
rrst rst_n_src rst_n 50
rrun run_src run 50
rtrig trig_src trig 50
rrden rd_en_src rd_en 50
rlat0 lat0_src lat0 50
rlat1 lat1_src lat1 50
rlat2 lat2_src lat2 50
rlat3 lat3_src lat3 50

* the ADC's sampling capacitor
cadc vout 0 2p

xchan vin vref vrefr vout clk rst_n run trig lat0 lat1 lat2 lat3 rd_en
+ rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 busy ready trig_lost vdd vddl 0 turnstile

* In SLEEP every cell's plates float on leakage alone, which leaves the operating point
* undefined (it fails at -30 C): start them at the reference, as a power-up would leave them
.ic v(xchan.xcore.xarr.t0)=1.1 v(xchan.xcore.xarr.b0)=1.1
.ic v(xchan.xcore.xarr.t1)=1.1 v(xchan.xcore.xarr.b1)=1.1
.ic v(xchan.xcore.xarr.t2)=1.1 v(xchan.xcore.xarr.b2)=1.1
.ic v(xchan.xcore.xarr.t3)=1.1 v(xchan.xcore.xarr.b3)=1.1
.ic v(xchan.xcore.xarr.t4)=1.1 v(xchan.xcore.xarr.b4)=1.1
.ic v(xchan.xcore.xarr.t5)=1.1 v(xchan.xcore.xarr.b5)=1.1
.ic v(xchan.xcore.xarr.t6)=1.1 v(xchan.xcore.xarr.b6)=1.1
.ic v(xchan.xcore.xarr.t7)=1.1 v(xchan.xcore.xarr.b7)=1.1
.ic v(xchan.xcore.xarr.t8)=1.1 v(xchan.xcore.xarr.b8)=1.1
.ic v(xchan.xcore.xarr.t9)=1.1 v(xchan.xcore.xarr.b9)=1.1
.ic v(xchan.xcore.xarr.t10)=1.1 v(xchan.xcore.xarr.b10)=1.1
.ic v(xchan.xcore.xarr.t11)=1.1 v(xchan.xcore.xarr.b11)=1.1
.ic v(xchan.xcore.xarr.t12)=1.1 v(xchan.xcore.xarr.b12)=1.1
.ic v(xchan.xcore.xarr.t13)=1.1 v(xchan.xcore.xarr.b13)=1.1
.ic v(xchan.xcore.xarr.t14)=1.1 v(xchan.xcore.xarr.b14)=1.1
.ic v(xchan.xcore.xarr.t15)=1.1 v(xchan.xcore.xarr.b15)=1.1
