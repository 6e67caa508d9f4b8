* channel: writes a 40 MHz pulse train, holds it and reads three samples per trigger
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
.include $ROOT/spice/turnstile.spice
.include $ROOT/build/stim/channel.inc
* the logic as RTL with the bench's shorter wake-up count (measure/stimulus.py); 0.3 ns stands
* for its clock-to-output at vddl
.model sca_ctrl_logic d_cosim(simulation="$ROOT/build/cosim/sca_ctrl_cosim_bench.so" delay=0.3n)
.include $ROOT/benches/channel_bench.inc

.control
save time clk trig trig_lost rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 ready
+ vout shaper vin vdd vddl i(vdd) i(vddl) xchan.pt
+ xchan.wsel0 xchan.wsel1 xchan.wsel2 xchan.wsel3 xchan.wsel4 xchan.wsel5 xchan.wsel6 xchan.wsel7
+ xchan.wsel8 xchan.wsel9 xchan.wsel10 xchan.wsel11 xchan.wsel12 xchan.wsel13 xchan.wsel14 xchan.wsel15
+ xchan.xarr.t0 xchan.xarr.t1 xchan.xarr.t2 xchan.xarr.t3 xchan.xarr.t4 xchan.xarr.t5 xchan.xarr.t6
+ xchan.xarr.t7 xchan.xarr.t8 xchan.xarr.t9 xchan.xarr.t10 xchan.xarr.t11 xchan.xarr.t12
+ xchan.xarr.t13 xchan.xarr.t14 xchan.xarr.t15
+ xchan.xarr.b0 xchan.xarr.b1 xchan.xarr.b2 xchan.xarr.b3 xchan.xarr.b4 xchan.xarr.b5 xchan.xarr.b6
+ xchan.xarr.b7 xchan.xarr.b8 xchan.xarr.b9 xchan.xarr.b10 xchan.xarr.b11 xchan.xarr.b12
+ xchan.xarr.b13 xchan.xarr.b14 xchan.xarr.b15
run
rusage time
set filetype=binary
write channel.raw
.endc
.end
