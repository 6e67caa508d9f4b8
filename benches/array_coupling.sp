* array_coupling: how far wbus reaches rinv during a read, on the array alone
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/spice/sca_array.spice

* Cell 7 is read: its B is on rinv and its T on rout, the readout's virtual ground and output,
* both held here at 1.1 V by stiff sources. The other fifteen cells hold, all switches off, and
* wbus, which the buffer keeps writing during reads, carries a 1 V test signal. The charge that
* reaches rinv lands on the read cell's 1 pF: each fF of coupling moves vout by 1 mV per volt
* of wbus. It comes through the wiring and through the held cells, whose floating plates wbus
* drags through their off write switches and whose B then reaches rinv through the off Mrb.
Vdd vdd 0 {vdd}
Vwbus wsrc 0 DC 1.1 AC 1
Rwbus wsrc wbus 50
Vref vref 0 1.1
Vrout rout 0 1.1
Vrinv rinv 0 1.1

* gate lines through the cell controls' drivers, about 200 ohm; order per cell: wb wt wtb rd rdb
Voff goff 0 0
Von gon 0 {vdd}
Rgoff goff lo 200
Rgon gon hi 200
Xa wbus vref rout rinv vdd 0
+ lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi
+ lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi  lo lo hi hi lo
+ lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi
+ lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi  lo lo hi lo hi
+ sca_array

.control
ac lin 1 1meg 1meg
let cpl = abs(imag(i(vrinv))) / (2 * pi * 1e6) * 1e15
echo "wbus_rinv_ff = $&cpl"
rusage time
.endc
.end
