* aperture: the aperture delay against slope, on ramps of 10 to 100 mV/ns through the mid level and a full-scale pulse's leading edge
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
* the logic's bits, the shaper and the run's length (measure/stimulus.py, aperture)
.include $ROOT/build/stim/aperture.inc
.include $ROOT/benches/cells_bench.inc
* A held sample of a fast edge carries about 1 mV of step-control error at the project's reltol
* of 2e-3 (write_pulse, docs/failures.md); 1 mV at 100 mV/ns is 0.01 ns. trtol=1 as in the decks
* that run the logic through d_cosim (benches/core_bench.inc)
.options klu reltol=1e-4 trtol=1

.control
save time clk shaper vin wbus vout a_rsel0 a_rsel1 a_rsel2 a_wsel0 a_wsel1 a_wsel2 a_ro_rst vdd vddl
+ v(xarr.t0) v(xarr.b0) v(xarr.t1) v(xarr.b1) v(xarr.t2) v(xarr.b2) pb pt
run
* analysis time for the CPU sum that CI prints
rusage time
set filetype=binary
write aperture.raw
.endc
.end
