* The channel's analog part (turnstile_core) on the channel's bench, its logic bits from the
* bench: the deck's stimulus (build/stim/BENCH.inc, from measure/stimulus.py) drives the kit
* inverters' inputs (a_*) with sca_ctrl's own outputs, replayed from the logic simulated alone,
* each LOGIC_DELAY after its clock edge as the channel decks' logic gives them. The deck starts in
* RUN from its operating point. A deck includes this after its stimulus.

* KLU solves the matrix in about a fifth less CPU than Sparse, on the same time points. trtol=1 is
* the step control of the decks that run the logic through d_cosim (ngspice sets it there): with
* the default of 7 the pedestal deck read cells up to 3 mV off and a sigma of 1.04 mV instead of
* 0.23 mV at tt without mismatch (docs/failures.md)
.options klu trtol=1

* supplies and references (1.10 V through 50 ohm each)
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_s 0 1.1
rref vref_s vref 50
vrefrsrc vrefr_s 0 1.1
rrefr vrefr_s vrefr 50

* shaper through its 1 kohm; clock through 50 ohm, 0.5 ns edges
rshaper shaper vin 1k
vclk clk_s 0 pulse(0 {vddl} 12.5n 0.5n 0.5n 12n 25n)
rclk clk_s clk 50

* the ADC's sampling capacitor
cadc vout 0 2p

xcore vin vref vrefr vout clk a_ro_rst a_pd
+ a_wsel0 a_wsel1 a_wsel2 a_wsel3 a_wsel4 a_wsel5 a_wsel6 a_wsel7
+ a_wsel8 a_wsel9 a_wsel10 a_wsel11 a_wsel12 a_wsel13 a_wsel14 a_wsel15
+ a_rsel0 a_rsel1 a_rsel2 a_rsel3 a_rsel4 a_rsel5 a_rsel6 a_rsel7
+ a_rsel8 a_rsel9 a_rsel10 a_rsel11 a_rsel12 a_rsel13 a_rsel14 a_rsel15
+ vdd vddl 0 turnstile_core

* The select latches start cleared (the phase gap that loads them comes after the first clock
* edge) and every plate at the reference, as a write of the 1.1 V level leaves it
.ic v(xcore.xcc0.sel)=0 v(xcore.xcc1.sel)=0 v(xcore.xcc2.sel)=0 v(xcore.xcc3.sel)=0
.ic v(xcore.xcc4.sel)=0 v(xcore.xcc5.sel)=0 v(xcore.xcc6.sel)=0 v(xcore.xcc7.sel)=0
.ic v(xcore.xcc8.sel)=0 v(xcore.xcc9.sel)=0 v(xcore.xcc10.sel)=0 v(xcore.xcc11.sel)=0
.ic v(xcore.xcc12.sel)=0 v(xcore.xcc13.sel)=0 v(xcore.xcc14.sel)=0 v(xcore.xcc15.sel)=0
.ic v(xcore.xarr.t0)=1.1 v(xcore.xarr.b0)=1.1 v(xcore.xarr.t1)=1.1 v(xcore.xarr.b1)=1.1
.ic v(xcore.xarr.t2)=1.1 v(xcore.xarr.b2)=1.1 v(xcore.xarr.t3)=1.1 v(xcore.xarr.b3)=1.1
.ic v(xcore.xarr.t4)=1.1 v(xcore.xarr.b4)=1.1 v(xcore.xarr.t5)=1.1 v(xcore.xarr.b5)=1.1
.ic v(xcore.xarr.t6)=1.1 v(xcore.xarr.b6)=1.1 v(xcore.xarr.t7)=1.1 v(xcore.xarr.b7)=1.1
.ic v(xcore.xarr.t8)=1.1 v(xcore.xarr.b8)=1.1 v(xcore.xarr.t9)=1.1 v(xcore.xarr.b9)=1.1
.ic v(xcore.xarr.t10)=1.1 v(xcore.xarr.b10)=1.1 v(xcore.xarr.t11)=1.1 v(xcore.xarr.b11)=1.1
.ic v(xcore.xarr.t12)=1.1 v(xcore.xarr.b12)=1.1 v(xcore.xarr.t13)=1.1 v(xcore.xarr.b13)=1.1
.ic v(xcore.xarr.t14)=1.1 v(xcore.xarr.b14)=1.1 v(xcore.xarr.t15)=1.1 v(xcore.xarr.b15)=1.1
