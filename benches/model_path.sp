* model_path: the channel's analog part, awake from the start, under the logic's select pattern
* The corner's models and the cells come from measure/model.py, which runs this deck, and the
* logic's select pattern from measure/stimulus.py; sources, references and loads are the channel
* bench's.
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/turnstile.spice
.include $ROOT/build/stim/model_path.inc

* supplies and references (1.10 V through 50 ohm each)
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_s 0 1.1
rref vref_s vref 50
vrefrsrc vrefr_s 0 1.1
rrefr vrefr_s vrefr 50

* shaper through its 1 kohm, clock through 50 ohm with 0.5 ns edges, the ADC's capacitor
rshaper shaper vin 1k
vclk clk_s 0 pulse(0 {vddl} 12.5n 0.5n 0.5n 12n 25n)
rclk clk_s clk 50
cadc vout 0 2p

xcore vin vref vrefr vout clk a_ro_rst a_pd
+ a_wsel0 a_wsel1 a_wsel2 a_wsel3 a_wsel4 a_wsel5 a_wsel6 a_wsel7
+ a_wsel8 a_wsel9 a_wsel10 a_wsel11 a_wsel12 a_wsel13 a_wsel14 a_wsel15
+ a_rsel0 a_rsel1 a_rsel2 a_rsel3 a_rsel4 a_rsel5 a_rsel6 a_rsel7
+ a_rsel8 a_rsel9 a_rsel10 a_rsel11 a_rsel12 a_rsel13 a_rsel14 a_rsel15
+ vdd vddl 0 turnstile_core

* every plate starts at the reference, as in the channel decks
.ic v(xcore.xarr.t0)=1.1 v(xcore.xarr.b0)=1.1 v(xcore.xarr.t1)=1.1 v(xcore.xarr.b1)=1.1
.ic v(xcore.xarr.t2)=1.1 v(xcore.xarr.b2)=1.1 v(xcore.xarr.t3)=1.1 v(xcore.xarr.b3)=1.1
.ic v(xcore.xarr.t4)=1.1 v(xcore.xarr.b4)=1.1 v(xcore.xarr.t5)=1.1 v(xcore.xarr.b5)=1.1
.ic v(xcore.xarr.t6)=1.1 v(xcore.xarr.b6)=1.1 v(xcore.xarr.t7)=1.1 v(xcore.xarr.b7)=1.1
.ic v(xcore.xarr.t8)=1.1 v(xcore.xarr.b8)=1.1 v(xcore.xarr.t9)=1.1 v(xcore.xarr.b9)=1.1
.ic v(xcore.xarr.t10)=1.1 v(xcore.xarr.b10)=1.1 v(xcore.xarr.t11)=1.1 v(xcore.xarr.b11)=1.1
.ic v(xcore.xarr.t12)=1.1 v(xcore.xarr.b12)=1.1 v(xcore.xarr.t13)=1.1 v(xcore.xarr.b13)=1.1
.ic v(xcore.xarr.t14)=1.1 v(xcore.xarr.b14)=1.1 v(xcore.xarr.t15)=1.1 v(xcore.xarr.b15)=1.1

.control
save time clk vout
+ xcore.xarr.t0 xcore.xarr.b0 xcore.xarr.t1 xcore.xarr.b1 xcore.xarr.t2 xcore.xarr.b2
+ xcore.xarr.t3 xcore.xarr.b3 xcore.xarr.t4 xcore.xarr.b4 xcore.xarr.t5 xcore.xarr.b5
+ xcore.xarr.t6 xcore.xarr.b6 xcore.xarr.t7 xcore.xarr.b7 xcore.xarr.t8 xcore.xarr.b8
+ xcore.xarr.t9 xcore.xarr.b9 xcore.xarr.t10 xcore.xarr.b10 xcore.xarr.t11 xcore.xarr.b11
+ xcore.xarr.t12 xcore.xarr.b12 xcore.xarr.t13 xcore.xarr.b13 xcore.xarr.t14 xcore.xarr.b14
+ xcore.xarr.t15 xcore.xarr.b15
run
rusage time
set filetype=binary
write model_path.raw
.endc
.end
