* pedestal: sixteen cells under their own controls hold a DC level and are read, six triggers of the logic's own outputs
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
.include $ROOT/spice/turnstile.spice
* the logic's bits, the DC level and the run's length (measure/stimulus.py, pedestal)
.include $ROOT/build/stim/pedestal.inc
.include $ROOT/benches/core_bench.inc

.control
save time clk vout vdd vddl
+ a_rsel0 a_rsel1 a_rsel2 a_rsel3 a_rsel4 a_rsel5 a_rsel6 a_rsel7
+ a_rsel8 a_rsel9 a_rsel10 a_rsel11 a_rsel12 a_rsel13 a_rsel14 a_rsel15 a_ro_rst
run
* analysis time for the CPU sum that CI prints
rusage time
set filetype=binary
write pedestal.raw
.endc
.end
