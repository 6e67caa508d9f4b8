* model_cells: the write and read path of three cells, for the model's parameters
* The corner's models and the cells come from measure/model.py, which runs this deck, and the
* stimulus from measure/stimulus.py (model_cells): a 10 mV/ns ramp in each of cells 0 to 2, then
* four DC levels between the comparison's in each, one sample every four edges, each read in the
* first slot the logic could give it, and a last sample in cell 0 held 8 cycles longer with
* nothing moving, whose plates give the droop.
.param vdd=3.3 vddl=1.2
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sca_array.spice
.include $ROOT/build/stim/model_cells.inc
.include $ROOT/benches/cells_bench.inc
* KLU, and the step control of the decks that run the logic through d_cosim (trtol=1, benches/core_bench.inc)
.options klu trtol=1

.control
save time clk vout a_rsel0 a_rsel1 a_rsel2 a_ro_rst vddl v(xarr.t0) v(xarr.b0)
run
* analysis time for the CPU sum that CI prints
rusage time
set filetype=binary
write model_cells.raw
.endc
.end
