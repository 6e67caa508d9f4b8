* kit_noise: known answers for .noise with the kit's devices (switch kT/C, rppd thermal noise)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

* switch on 1 pF: the integrated noise on the capacitor is kT/C, whatever the on-resistance
vsrc src 0 dc 1.1 ac 1
vgate gate 0 3.3
xsw src gate hold 0 sg13_hv_nmos w=10u l=0.45u ng=2
chold hold 0 1p

* rppd across a capacitor: 4kTR at low frequency. No DC current, so that the
* resistor's flicker noise stays out of the comparison
ibias 0 res dc 0 ac 1
xres res 0 0 rppd w=0.5u l=5u
cres res 0 1p

* absolute temperature from the simulator
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1
op
set kelvin = "$&v(kelvin)"
set on_hold = "$&v(hold)"

* the switch must be on and settled: hold at the source's 1.1 V
if abs($on_hold - 1.1) > 1m
  echo "kit_noise: switch operating point wrong, hold at $on_hold V"
  quit 1
end

noise v(hold) vsrc dec 20 1k 1T
let ktc_uv = 1e6*onoise_total
let ktc_expected_uv = 1e6*sqrt(1.380649e-23*$kelvin/1p)
echo "temperature_k = $kelvin"
echo "ktc_uv = $&ktc_uv"
echo "ktc_expected_uv = $&ktc_expected_uv"

* resistance from the transfer impedance at 1 kHz, where 1 pF is 160 Mohm
ac lin 1 1k 1k
let rppd_ohm = mag(v(res))
set rppd_ohm = "$&rppd_ohm"
echo "rppd_ohm = $rppd_ohm"

* noise3 holds the spectrum (noise1 and noise2 are the switch's)
noise v(res) ibias lin 2 1k 2k
let rppd_nv = 1e9*noise3.onoise_spectrum[0]
let rppd_expected_nv = 1e9*sqrt(4*1.380649e-23*$kelvin*$rppd_ohm)
echo "rppd_nv = $&rppd_nv"
echo "rppd_expected_nv = $&rppd_expected_nv"
.endc
.end
