* The channel around three cells (0, 1 and 2), for the rows about one to three cells (droop,
* aperture): sca_bias, sca_buffer, sca_skew, sca_readout, the whole array (the extraction at
* sign-off), and cells 0 to 2 under their own sca_cellctl. Every select and control line reaches
* its level shifter through a kit inverter at vddl, as in spice/turnstile.spice; the bench drives
* the inverters' inputs (a_*) with the logic's inverted bits, timed as sca_ctrl times them
* (build/stim/BENCH.inc, from measure/stimulus.py). The other thirteen cells' gate lines are
* tied to their off levels. A deck includes this after its stimulus.

* supplies and references (1.10 V through 50 ohm each), the shaper through its 1 kohm, the
* clock through 50 ohm with 0.5 ns edges, and the ADC's sampling capacitor
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
vrefsrc vref_s 0 1.1
rref vref_s vref 50
vrefrsrc vrefr_s 0 1.1
rrefr vrefr_s vrefr 50
rshaper shaper vin 1k
vclk clk_s 0 pulse(0 {vddl} 12.5n 0.5n 0.5n 12n 25n)
rclk clk_s clk 50
cadc vout 0 2p

* every logic signal into the analog reaches its level shifter through a kit cell at vddl
xbclk clk_b clk vddl vss sg13g2_buf_1
xbrst ro_rst_b a_ro_rst vddl vss sg13g2_inv_1
xbpd pd_b a_pd vddl vss sg13g2_inv_1
xbw0 wsel0 a_wsel0 vddl vss sg13g2_inv_1
xbr0 rsel0 a_rsel0 vddl vss sg13g2_inv_1
xbw1 wsel1 a_wsel1 vddl vss sg13g2_inv_1
xbr1 rsel1 a_rsel1 vddl vss sg13g2_inv_1
xbw2 wsel2 a_wsel2 vddl vss sg13g2_inv_1
xbr2 rsel2 a_rsel2 vddl vss sg13g2_inv_1
* select lines from the logic to each cell control, about 100 um each (estimate, as in turnstile)
cw0 wsel0 vss 15f
cr0 rsel0 vss 15f
cw1 wsel1 vss 15f
cr1 rsel1 vss 15f
cw2 wsel2 vss 15f
cr2 rsel2 vss 15f

* analog blocks, connected as in turnstile_core
xbias pdh ib_buf ib_ro ib_skew vdd vss sca_bias
xbuf vin wbus wbus ib_buf pdh vdd vss sca_buffer
xskew clk_b ro_rst_b pd_b ib_skew pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl vss sca_skew
xro rinv vout vout vrefr phx phxb ib_ro pdh vdd vss sca_readout

* phase lines along the 16 cell controls, about 400 um each (estimate, as in turnstile)
cpb pb vss 60f
cpbb pbb vss 60f
cpt pt vss 60f
cptb ptb vss 60f
cg g vss 60f
cphr phr vss 60f
cphrb phrb vss 60f
* the gates that the thirteen absent cell controls hang on the phase lines, so that the phase
* generator's edges, and with them the sampling instant, are those of the channel: 13 times
* each control's gates on a line, biased as in a deselected control (sca_cellctl: pbb drives
* 6/0.4 p and 2/0.45 n, ptb 6/0.4 p and 1/0.45 n, g 8/0.45 n, phr 2/0.4 p and 2/0.45 n)
xlpbbp vdd pbb vdd vdd sg13_hv_pmos w=78u l=0.4u ng=13
xlpbbn vss pbb vss vss sg13_hv_nmos w=26u l=0.45u ng=13
xlptbp vdd ptb vdd vdd sg13_hv_pmos w=78u l=0.4u ng=13
xlptbn vss ptb vss vss sg13_hv_nmos w=13u l=0.45u ng=13
xlg vss g vss vss sg13_hv_nmos w=104u l=0.45u ng=26
xlphrp vdd phr vdd vdd sg13_hv_pmos w=26u l=0.4u ng=13
xlphrn vdd phr vdd vss sg13_hv_nmos w=26u l=0.45u ng=13

* vref decoupling on the macro, 10 pF of MIM in four pieces
xcref0 vref vss cap_cmim w=40.8u l=40.8u
xcref1 vref vss cap_cmim w=40.8u l=40.8u
xcref2 vref vss cap_cmim w=40.8u l=40.8u
xcref3 vref vss cap_cmim w=40.8u l=40.8u

* the three cells' own controls
xcc0 wsel0 rsel0 pb pbb pt ptb g phr phrb wb0 wt0 wtb0 rd0 rdb0 vdd vddl vss sca_cellctl
xcc1 wsel1 rsel1 pb pbb pt ptb g phr phrb wb1 wt1 wtb1 rd1 rdb1 vdd vddl vss sca_cellctl
xcc2 wsel2 rsel2 pb pbb pt ptb g phr phrb wb2 wt2 wtb2 rd2 rdb2 vdd vddl vss sca_cellctl

* the 16 cells; cells 3 to 15 off (wb wt wtb rd rdb at vss vss vdd vss vdd)
xarr wbus vref vout rinv vdd vss
+ wb0 wt0 wtb0 rd0 rdb0 wb1 wt1 wtb1 rd1 rdb1 wb2 wt2 wtb2 rd2 rdb2
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd
+ sca_array

* The select latches start cleared, as the logic's reset leaves them (in RUN the phase gap that
* loads them comes only after the first clock edge), and every plate starts at the reference,
* as a power-up leaves it: the deck starts in RUN from its operating point.
.ic v(xcc0.sel)=0 v(xcc1.sel)=0 v(xcc2.sel)=0
.ic v(xarr.t0)=1.1 v(xarr.b0)=1.1 v(xarr.t1)=1.1 v(xarr.b1)=1.1
.ic v(xarr.t2)=1.1 v(xarr.b2)=1.1 v(xarr.t3)=1.1 v(xarr.b3)=1.1
.ic v(xarr.t4)=1.1 v(xarr.b4)=1.1 v(xarr.t5)=1.1 v(xarr.b5)=1.1
.ic v(xarr.t6)=1.1 v(xarr.b6)=1.1 v(xarr.t7)=1.1 v(xarr.b7)=1.1
.ic v(xarr.t8)=1.1 v(xarr.b8)=1.1 v(xarr.t9)=1.1 v(xarr.b9)=1.1
.ic v(xarr.t10)=1.1 v(xarr.b10)=1.1 v(xarr.t11)=1.1 v(xarr.b11)=1.1
.ic v(xarr.t12)=1.1 v(xarr.b12)=1.1 v(xarr.t13)=1.1 v(xarr.b13)=1.1
.ic v(xarr.t14)=1.1 v(xarr.b14)=1.1 v(xarr.t15)=1.1 v(xarr.b15)=1.1
