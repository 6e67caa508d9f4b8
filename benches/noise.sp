* noise: added input-referred noise of the channel, from .noise in the track and read configurations plus the reset kT/C
.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/sca_buffer.spice
.include ../build/netlist/sca_readout.spice
.include ../build/netlist/sca_bias.spice
.include ../build/netlist/sca_skew.spice
.include $ROOT/spice/sca_array.spice

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0

* The channel's own bias, wired as in turnstile_core: sca_bias feeds the buffer (ib_buf), the
* readout (ib_ro) and the phase generator (ib_skew), and the phase generator makes pdh, here low
* (RUN), and the read phases, here held in read (ro_rst low, clock stopped). The bias block's
* noise reaches the held sample through both amplifiers' tails, as in the channel.
Xbias pdh ib_buf_b ib_ro_b ib_skew vdd vss sca_bias
* ammeters on the amplifiers' bias lines
Vib_buf ib_buf ib_buf_b 0
Vib_ro ib_ro ib_ro_b 0
Xskew vss vss vss ib_skew pb pbb pt ptb g phx phxb phr phrb pdh vdd vddl vss sca_skew

* The references are the bench's: their 50 ohm source resistors are kept
* noiseless, so that the figure is the channel's own
Vref vref_s 0 1.1
Rref vref_s vref 50 noisy=0
Cref vref vss 10p
Vrefr vrefr_s 0 1.1
Rrefr vrefr_s vrefr 50 noisy=0
Crefr vrefr vss 10p
Vrefc vrefc_s 0 1.1
Rrefc vrefc_s vrefc 50 noisy=0
Crefc vrefc vss 10p

* track: the buffer drives the write bus with cell 0 tracking and 15 cells off.
* The sample is what V(t0) - V(b0) holds when the bottom switch opens, so the
* switches' thermal noise on the cell is in this integral: the write sampling
* kT/C is counted here, once, and not added again. The shaper's 1 kohm source
* is reported apart.
Vs shaper 0 dc 1.1 ac 1
Rs shaper vin 1k
Xbuf vin wbus wbus ib_buf pdh vdd vss sca_buffer
Vread rd_idle 0 1.1
* gate order per cell: wb wt wtb rd rdb
Xarr wbus vref rd_idle rd_idle vdd vss
+ vdd vdd vss vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd  vss vss vdd vss vdd
+ sca_array

* read: flip-around, the read cell between vout and rinv. Vcell stands in
* series with the cell, so the noise is referred to the held voltage. A 1 GH
* choke closes the loop at DC only and sets vout to 1.1 V.
Vwrite wr_idle 0 1.1
Xro rinv vout vout vrefr phx phxb ib_ro pdh vdd vss sca_readout
Vcell vout cell_top dc 0 ac 1
Xcell t_read b_read wr_idle wr_idle cell_top rinv vdd vss vss vss vdd vdd vss sca_cell
* rinv wiring and the other cells' read switches (estimate)
Cp rinv vss 0.3p
* ADC input
Cadc vout vss 2p
Lread vout rinv 1G

* reset: rinv's capacitance, which holds the reset kT/C when the switch
* opens. The loop is closed at DC only, so that a test current at 10 MHz sees
* the whole capacitance of rinv and none of the loop
Xcp cp_inv cp_out cp_fb vrefc vdd vss ib_cp vss vdd vss sca_readout
* the reset copy's own bias; its other outputs into diodes the size of the buffer's and the
* phase generator's bias diodes, which only keep those sinks in saturation
Xbias_cp vss ib_cpb ib_cp ib_cps vdd vss sca_bias
Xcpb ib_cpb ib_cpb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
Xcps ib_cps ib_cps vdd vdd sg13_hv_pmos w=8u l=1u ng=2
Lcp cp_out cp_fb 1G
Ccpp cp_inv vss 0.3p
Ccpl cp_out vss 2p
Icp 0 cp_inv dc 0 ac 1

* the held plates of the off cells float at DC; 10 Gohm from every node to
* ground gives them an operating point (16 Hz on 1 pF, below the band)
.options rshunt=1e10

* absolute temperature, from the corner
Btemp kelvin 0 v=temper+273.15

* the read copy starts from the read state: its window comparators' timer (rl) low, as a read
* leaves it after reset; read_error below fails the deck if the op lands elsewhere
.nodeset v(xro.rl)=0 v(vout)=1.1

.control
set num_threads=1
op
set failed = 0
set kelvin = "$&v(kelvin)"

* a wrong operating point would still give a noise figure: check each copy
let track_error = abs(v(wbus) - 1.1) + abs(v(xarr.t0) - v(wbus)) + abs(v(xarr.b0) - v(vref))
let read_error = abs(v(vout) - 1.1) + abs(v(rinv) - v(vrefr))
let reset_error = abs(v(cp_out) - v(vrefc))
if track_error > 10m
  set failed = 1
end
if read_error > 10m
  set failed = 1
end
if reset_error > 10m
  set failed = 1
end
* the phase generator must hold RUN (pdh low) and the read phase (phx low)
let phase_error = abs(v(pdh)) + abs(v(phx)) + abs(v(phxb) - v(vdd))
if phase_error > 10m
  set failed = 1
end
let ib_buf_ua = 1e6*i(vib_buf)
let ib_ro_ua = 1e6*i(vib_ro)
echo "bias: buffer $&ib_buf_ua uA, readout $&ib_ro_ua uA"
if ib_buf_ua < 2
  set failed = 1
end
if ib_ro_ua < 2
  set failed = 1
end
echo "operating point: wbus $&v(wbus), vout $&v(vout), reset $&v(cp_out) V, $kelvin K"

* gains from the shaper source and from the held voltage, at 1 kHz
ac lin 1 1k 1k
let gain = mag(v(xarr.t0) - v(xarr.b0))
set track_gain = "$&gain"
let gain = mag(v(vout))
set read_gain = "$&gain"

* rinv capacitance at 10 MHz
ac lin 1 10Meg 10Meg
let cap = imag(1/v(cp_inv))/(2*pi*10Meg)
set cp_rinv = "$&cap"
echo "gains: track $track_gain, read $read_gain; rinv $cp_rinv F"
if abs($track_gain - 1) > 0.05
  set failed = 1
end
if abs($read_gain - 1) > 0.05
  set failed = 1
end
if $cp_rinv < 0.1p
  set failed = 1
end

* track: every source, with a summary per device for the shaper's 1 kohm
noise v(xarr.t0, xarr.b0) vs dec 20 1k 10G 1
let everything = onoise_total/$track_gain
let source = onoise_total_rs/$track_gain
let added = sqrt(everything^2 - source^2)
set track_uv = "$&added"
set source_uv = "$&source"

* input-referred spectra for the datasheet, the shaper's 1 kohm apart. noise leaves
* its spectrum in the plot before its totals
set totals = $curplot
setplot previous
set spectra = $curplot
let track_density = sqrt(onoise_spectrum^2 - onoise_rs^2)/$track_gain
let source_density = onoise_rs/$track_gain
setplot $totals

noise v(vout) vcell dec 20 1k 10G
let added = onoise_total/$read_gain
set read_uv = "$&added"
set totals = $curplot
setplot previous
let read_density = onoise_spectrum/$read_gain
set read_spectrum = $curplot
setplot $spectra
let read_density = {$read_spectrum}.read_density
setplot $totals

* reset kT/C: the charge frozen on rinv, sqrt(kT Cp), appears over the 1 pF cell
let reset = sqrt(1.380649e-23*$kelvin*$cp_rinv)/1p
set reset_uv = "$&reset"

let track_uv = 1e6*$track_uv
let read_uv = 1e6*$read_uv
let reset_uv = 1e6*$reset_uv
let source_uv = 1e6*$source_uv
let total_uv = sqrt(track_uv^2 + read_uv^2 + reset_uv^2)
if $failed = 0
  echo "track_uv = $&track_uv"
  echo "read_uv = $&read_uv"
  echo "reset_uv = $&reset_uv"
  echo "source_uv = $&source_uv"
  echo "total_uv = $&total_uv"
  setplot $spectra
  set filetype=binary
  write noise_spectra.raw track_density source_density read_density
else
  echo "noise: a check failed, no figures"
end
* analysis time for the CPU sum that CI prints
rusage time
.endc
.end
