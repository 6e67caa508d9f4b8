* model_channel: the model's comparison deck, the channel with its logic at five levels over the span
* The corner's models, the cells and the stimulus come from measure/model.py, which runs this deck.
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/turnstile.spice
.include $ROOT/build/stim/model.inc
.model sca_ctrl_logic d_cosim(simulation="$ROOT/build/cosim/sca_ctrl_cosim_bench.so" delay=0.3n)
.include $ROOT/benches/channel_bench.inc

.control
save time clk trig trig_lost rd_valid rd_addr0 rd_addr1 rd_addr2 rd_addr3 rd_idx0 rd_idx1 ready
+ vout shaper vdd vddl
run
rusage time
set filetype=binary
write model_channel.raw
.endc
.end
