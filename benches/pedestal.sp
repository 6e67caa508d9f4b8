* pedestal: DC input, six triggers whose reads cover all sixteen cells
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
.include $ROOT/spice/turnstile.spice
.include $ROOT/build/stim/pedestal.inc
* the logic as RTL with the bench's shorter wake-up count (measure/stimulus.py); 0.3 ns stands
* for its clock-to-output at vddl
.model sca_ctrl_logic d_cosim(simulation="$ROOT/build/cosim/sca_ctrl_cosim_bench.so" delay=0.3n)
.include $ROOT/benches/channel_bench.inc

.control
save time clk trig trig_lost rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 ready
+ vout vdd vddl i(vdd) i(vddl)
run
rusage time
set filetype=binary
write pedestal.raw
.endc
.end
