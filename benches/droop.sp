* droop: cells held at 0.6 V and at 1.6 V while the bus writes the other end, each read after a short hold and after 1 us more
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
* the logic's bits, the shaper and the run's length (measure/stimulus.py, droop)
.include $ROOT/build/stim/droop.inc
.include $ROOT/benches/cells_bench.inc
* KLU, and the step control of the decks that run the logic through d_cosim (trtol=1, benches/core_bench.inc)
.options klu trtol=1

.control
save time clk shaper wbus vout a_rsel0 a_rsel1 a_rsel2 a_wsel0 a_wsel1 a_wsel2 a_ro_rst vdd vddl
+ v(xarr.t0) v(xarr.b0) v(xarr.t1) v(xarr.b1)
run
* analysis time for the CPU sum that CI prints
rusage time
set filetype=binary
write droop.raw
.endc
.end
