* model_channel: the model's deck, the parameters' four triggers and then five levels over the span
* The corner's models, the cells and the stimulus come from measure/model.py, which runs this deck.
* The plates are saved for the droop of the first held cell.
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/turnstile.spice
.include $ROOT/build/stim/model.inc
.model sca_ctrl_logic d_cosim(simulation="$ROOT/build/cosim/sca_ctrl_cosim_bench.so" delay=0.3n)
.include $ROOT/benches/channel_bench.inc

.control
save time clk trig trig_lost rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 ready
+ vout shaper vdd vddl
+ xchan.xcore.xarr.t0 xchan.xcore.xarr.b0 xchan.xcore.xarr.t1 xchan.xcore.xarr.b1
+ xchan.xcore.xarr.t2 xchan.xcore.xarr.b2 xchan.xcore.xarr.t3 xchan.xcore.xarr.b3
+ xchan.xcore.xarr.t4 xchan.xcore.xarr.b4 xchan.xcore.xarr.t5 xchan.xcore.xarr.b5
+ xchan.xcore.xarr.t6 xchan.xcore.xarr.b6 xchan.xcore.xarr.t7 xchan.xcore.xarr.b7
+ xchan.xcore.xarr.t8 xchan.xcore.xarr.b8 xchan.xcore.xarr.t9 xchan.xcore.xarr.b9
+ xchan.xcore.xarr.t10 xchan.xcore.xarr.b10 xchan.xcore.xarr.t11 xchan.xcore.xarr.b11
+ xchan.xcore.xarr.t12 xchan.xcore.xarr.b12 xchan.xcore.xarr.t13 xchan.xcore.xarr.b13
+ xchan.xcore.xarr.t14 xchan.xcore.xarr.b14 xchan.xcore.xarr.t15 xchan.xcore.xarr.b15
run
rusage time
set filetype=binary
write model_channel.raw
.endc
.end
