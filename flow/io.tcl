# Pins: the selects and the readout's controls face the cell controls on the north edge, each
# cell's wsel and rsel side by side in cell order; the clock, the mode and trigger inputs and the
# status outputs on the south edge
set north {}
for {set i 0} {$i < 16} {incr i} { lappend north "wsel\[$i\]" "rsel\[$i\]" }
lappend north ro_rst pd
set_io_pin_constraint -region top:* -pin_names $north
set_io_pin_constraint -group -order -pin_names $north
set_io_pin_constraint -region bottom:* \
  -pin_names {clk rst_n run trig lat* rd_en rd_valid rd_addr* rd_idx* busy ready trig_lost}
