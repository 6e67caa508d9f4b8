* turnstile: one channel of the 40 MHz switched-capacitor analog memory
.subckt turnstile vin vref vrefr vout clk rst_n run trig lat0 lat1 lat2 lat3 rd_en
+ rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 busy ready trig_lost vdd vddl vss

* logic: sca_ctrl as RTL through d_cosim; bit order follows the library's vectors, MSB first.
* The deck gives the model sca_ctrl_logic, with the library it needs
ain [rd_en lat3 lat2 lat1 lat0 trig run rst_n clk]
+ [d_rd_en d_lat3 d_lat2 d_lat1 d_lat0 d_trig d_run d_rst_n d_clk] pin_in
actrl [d_rd_en d_lat3 d_lat2 d_lat1 d_lat0 d_trig d_run d_rst_n d_clk]
+ [d_trig_lost d_ready d_busy d_idx1 d_idx0 d_addr3 d_addr2 d_addr1 d_addr0 d_valid d_pd d_ro_rst
+ d_rsel15 d_rsel14 d_rsel13 d_rsel12 d_rsel11 d_rsel10 d_rsel9 d_rsel8 d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_wsel15 d_wsel14 d_wsel13 d_wsel12 d_wsel11 d_wsel10 d_wsel9 d_wsel8 d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1 d_wsel0] sca_ctrl_logic
aout [d_trig_lost d_ready d_busy d_idx1 d_idx0 d_addr3 d_addr2 d_addr1 d_addr0 d_valid]
+ [trig_lost ready busy rd_idx1 rd_idx0 rd_addr3 rd_addr2 rd_addr1 rd_addr0 rd_valid] to_vddl
* the bits into the analog leave the logic inverted (its registers' QN), so that one kit
* inverter each restores them
aqn [d_pd d_ro_rst
+ d_rsel15 d_rsel14 d_rsel13 d_rsel12 d_rsel11 d_rsel10 d_rsel9 d_rsel8 d_rsel7 d_rsel6 d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_wsel15 d_wsel14 d_wsel13 d_wsel12 d_wsel11 d_wsel10 d_wsel9 d_wsel8 d_wsel7 d_wsel6 d_wsel5 d_wsel4 d_wsel3 d_wsel2 d_wsel1 d_wsel0]
+ [a_pd a_ro_rst
+ a_rsel15 a_rsel14 a_rsel13 a_rsel12 a_rsel11 a_rsel10 a_rsel9 a_rsel8 a_rsel7 a_rsel6 a_rsel5 a_rsel4 a_rsel3 a_rsel2 a_rsel1 a_rsel0 a_wsel15 a_wsel14 a_wsel13 a_wsel12 a_wsel11 a_wsel10 a_wsel9 a_wsel8 a_wsel7 a_wsel6 a_wsel5 a_wsel4 a_wsel3 a_wsel2 a_wsel1 a_wsel0] to_vddl_inverted
.model pin_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p)
.model to_vddl dac_bridge(out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n)
.model to_vddl_inverted dac_bridge(out_low={vddl} out_high=0 t_rise=0.1n t_fall=0.1n)

* the analog part, from the kit cells that take the logic's bits onwards
xcore vin vref vrefr vout clk a_ro_rst a_pd
+ a_wsel0 a_wsel1 a_wsel2 a_wsel3 a_wsel4 a_wsel5 a_wsel6 a_wsel7
+ a_wsel8 a_wsel9 a_wsel10 a_wsel11 a_wsel12 a_wsel13 a_wsel14 a_wsel15
+ a_rsel0 a_rsel1 a_rsel2 a_rsel3 a_rsel4 a_rsel5 a_rsel6 a_rsel7
+ a_rsel8 a_rsel9 a_rsel10 a_rsel11 a_rsel12 a_rsel13 a_rsel14 a_rsel15
+ vdd vddl vss turnstile_core
.ends turnstile

* turnstile_core: the channel's analog part, driven by the logic's inverted bits (a_*) at vddl
.subckt turnstile_core vin vref vrefr vout clk a_ro_rst a_pd
+ a_wsel0 a_wsel1 a_wsel2 a_wsel3 a_wsel4 a_wsel5 a_wsel6 a_wsel7
+ a_wsel8 a_wsel9 a_wsel10 a_wsel11 a_wsel12 a_wsel13 a_wsel14 a_wsel15
+ a_rsel0 a_rsel1 a_rsel2 a_rsel3 a_rsel4 a_rsel5 a_rsel6 a_rsel7
+ a_rsel8 a_rsel9 a_rsel10 a_rsel11 a_rsel12 a_rsel13 a_rsel14 a_rsel15
+ vdd vddl vss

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
xbw3 wsel3 a_wsel3 vddl vss sg13g2_inv_1
xbr3 rsel3 a_rsel3 vddl vss sg13g2_inv_1
xbw4 wsel4 a_wsel4 vddl vss sg13g2_inv_1
xbr4 rsel4 a_rsel4 vddl vss sg13g2_inv_1
xbw5 wsel5 a_wsel5 vddl vss sg13g2_inv_1
xbr5 rsel5 a_rsel5 vddl vss sg13g2_inv_1
xbw6 wsel6 a_wsel6 vddl vss sg13g2_inv_1
xbr6 rsel6 a_rsel6 vddl vss sg13g2_inv_1
xbw7 wsel7 a_wsel7 vddl vss sg13g2_inv_1
xbr7 rsel7 a_rsel7 vddl vss sg13g2_inv_1
xbw8 wsel8 a_wsel8 vddl vss sg13g2_inv_1
xbr8 rsel8 a_rsel8 vddl vss sg13g2_inv_1
xbw9 wsel9 a_wsel9 vddl vss sg13g2_inv_1
xbr9 rsel9 a_rsel9 vddl vss sg13g2_inv_1
xbw10 wsel10 a_wsel10 vddl vss sg13g2_inv_1
xbr10 rsel10 a_rsel10 vddl vss sg13g2_inv_1
xbw11 wsel11 a_wsel11 vddl vss sg13g2_inv_1
xbr11 rsel11 a_rsel11 vddl vss sg13g2_inv_1
xbw12 wsel12 a_wsel12 vddl vss sg13g2_inv_1
xbr12 rsel12 a_rsel12 vddl vss sg13g2_inv_1
xbw13 wsel13 a_wsel13 vddl vss sg13g2_inv_1
xbr13 rsel13 a_rsel13 vddl vss sg13g2_inv_1
xbw14 wsel14 a_wsel14 vddl vss sg13g2_inv_1
xbr14 rsel14 a_rsel14 vddl vss sg13g2_inv_1
xbw15 wsel15 a_wsel15 vddl vss sg13g2_inv_1
xbr15 rsel15 a_rsel15 vddl vss sg13g2_inv_1

* select lines from the logic to each cell control, about 100 um each (estimate)
cw0 wsel0 vss 15f
cr0 rsel0 vss 15f
cw1 wsel1 vss 15f
cr1 rsel1 vss 15f
cw2 wsel2 vss 15f
cr2 rsel2 vss 15f
cw3 wsel3 vss 15f
cr3 rsel3 vss 15f
cw4 wsel4 vss 15f
cr4 rsel4 vss 15f
cw5 wsel5 vss 15f
cr5 rsel5 vss 15f
cw6 wsel6 vss 15f
cr6 rsel6 vss 15f
cw7 wsel7 vss 15f
cr7 rsel7 vss 15f
cw8 wsel8 vss 15f
cr8 rsel8 vss 15f
cw9 wsel9 vss 15f
cr9 rsel9 vss 15f
cw10 wsel10 vss 15f
cr10 rsel10 vss 15f
cw11 wsel11 vss 15f
cr11 rsel11 vss 15f
cw12 wsel12 vss 15f
cr12 rsel12 vss 15f
cw13 wsel13 vss 15f
cr13 rsel13 vss 15f
cw14 wsel14 vss 15f
cr14 rsel14 vss 15f
cw15 wsel15 vss 15f
cr15 rsel15 vss 15f

* analog blocks
xbias pdh ib_buf ib_ro ib_skew vdd vss sca_bias
* both amplifiers close their feedback at the top: wfb at the bus, rfb at the output
xbuf vin wbus wbus ib_buf pdh vdd vss sca_buffer
xskew clk_b ro_rst_b pd_b ib_skew pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl vss sca_skew
xro rinv vout vout vrefr phx phxb ib_ro pdh vdd vss sca_readout

* phase lines along the 16 cell controls, about 400 um each (estimate)
cpb pb vss 60f
cpbb pbb vss 60f
cpt pt vss 60f
cptb ptb vss 60f
cg g vss 60f
cphr phr vss 60f
cphrb phrb vss 60f

* vref decoupling on the macro, 10 pF of MIM in four pieces
xcref0 vref vss cap_cmim w=40.8u l=40.8u
xcref1 vref vss cap_cmim w=40.8u l=40.8u
xcref2 vref vss cap_cmim w=40.8u l=40.8u
xcref3 vref vss cap_cmim w=40.8u l=40.8u

* cell controls

xcc0 wsel0 rsel0 pb pbb pt ptb g phr phrb wb0 wt0 wtb0 rd0 rdb0 vdd vddl vss sca_cellctl
xcc1 wsel1 rsel1 pb pbb pt ptb g phr phrb wb1 wt1 wtb1 rd1 rdb1 vdd vddl vss sca_cellctl
xcc2 wsel2 rsel2 pb pbb pt ptb g phr phrb wb2 wt2 wtb2 rd2 rdb2 vdd vddl vss sca_cellctl
xcc3 wsel3 rsel3 pb pbb pt ptb g phr phrb wb3 wt3 wtb3 rd3 rdb3 vdd vddl vss sca_cellctl
xcc4 wsel4 rsel4 pb pbb pt ptb g phr phrb wb4 wt4 wtb4 rd4 rdb4 vdd vddl vss sca_cellctl
xcc5 wsel5 rsel5 pb pbb pt ptb g phr phrb wb5 wt5 wtb5 rd5 rdb5 vdd vddl vss sca_cellctl
xcc6 wsel6 rsel6 pb pbb pt ptb g phr phrb wb6 wt6 wtb6 rd6 rdb6 vdd vddl vss sca_cellctl
xcc7 wsel7 rsel7 pb pbb pt ptb g phr phrb wb7 wt7 wtb7 rd7 rdb7 vdd vddl vss sca_cellctl
xcc8 wsel8 rsel8 pb pbb pt ptb g phr phrb wb8 wt8 wtb8 rd8 rdb8 vdd vddl vss sca_cellctl
xcc9 wsel9 rsel9 pb pbb pt ptb g phr phrb wb9 wt9 wtb9 rd9 rdb9 vdd vddl vss sca_cellctl
xcc10 wsel10 rsel10 pb pbb pt ptb g phr phrb wb10 wt10 wtb10 rd10 rdb10 vdd vddl vss sca_cellctl
xcc11 wsel11 rsel11 pb pbb pt ptb g phr phrb wb11 wt11 wtb11 rd11 rdb11 vdd vddl vss sca_cellctl
xcc12 wsel12 rsel12 pb pbb pt ptb g phr phrb wb12 wt12 wtb12 rd12 rdb12 vdd vddl vss sca_cellctl
xcc13 wsel13 rsel13 pb pbb pt ptb g phr phrb wb13 wt13 wtb13 rd13 rdb13 vdd vddl vss sca_cellctl
xcc14 wsel14 rsel14 pb pbb pt ptb g phr phrb wb14 wt14 wtb14 rd14 rdb14 vdd vddl vss sca_cellctl
xcc15 wsel15 rsel15 pb pbb pt ptb g phr phrb wb15 wt15 wtb15 rd15 rdb15 vdd vddl vss sca_cellctl

* the 16 cells
xarr wbus vref vout rinv vdd vss
+ wb0 wt0 wtb0 rd0 rdb0 wb1 wt1 wtb1 rd1 rdb1
+ wb2 wt2 wtb2 rd2 rdb2 wb3 wt3 wtb3 rd3 rdb3
+ wb4 wt4 wtb4 rd4 rdb4 wb5 wt5 wtb5 rd5 rdb5
+ wb6 wt6 wtb6 rd6 rdb6 wb7 wt7 wtb7 rd7 rdb7
+ wb8 wt8 wtb8 rd8 rdb8 wb9 wt9 wtb9 rd9 rdb9
+ wb10 wt10 wtb10 rd10 rdb10 wb11 wt11 wtb11 rd11 rdb11
+ wb12 wt12 wtb12 rd12 rdb12 wb13 wt13 wtb13 rd13 rdb13
+ wb14 wt14 wtb14 rd14 rdb14 wb15 wt15 wtb15 rd15 rdb15 sca_array
.ends turnstile_core
