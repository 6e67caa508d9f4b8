# turnstile-sca

turnstile-sca is one channel of a 40 MHz switched-capacitor analog memory, a hard macro for a
silicon-strip calorimeter readout on IHP SG13G2. Sixteen 1 pF cells are written in turn with
shaper samples; a level-1 trigger holds three of them (before, at and after the peak, a pin-set
latency back), and a flip-around amplifier reads them out to the ADC. Sampling is bottom-plate:
each cell's bottom switch opens before its top switch, by a skew from a current-starved delay
line, so the charge it keeps does not depend on the signal. The channel has SLEEP and RUN modes.

```
 vin ──► sca_buffer ──────── wbus ──────────┐
         (pMOS-in Miller, ×1)               ▼
 clk ──► sca_skew ── pb, pt, g ──► 16 × sca_cellctl ── wb, wt/wtb, rd/rdb ──► sca_array
         (LS + current-starved line)        ▲  ▲ phr, phx        (16 × [1 pF, 4 switches])
 clk rst_n run trig lat[3:0] rd_en          │  └─ sca_skew (non-overlap of ro_rst)  │rout │rinv
   └──► sca_ctrl (SystemVerilog, vddl) ─────┘ wsel[15:0], rsel[15:0], ro_rst, pd    ▼     ▼
        rd_valid rd_addr[3:0] rd_idx[1:0] busy ready trig_lost   vrefr ──► sca_readout ──► vout
 vref ──► bottom switches only                                   sca_bias ──► buffer, readout, skew
```

## Results

Figures of the schematic (no layout is extracted yet) at the typical corner, from `signoff sim
signoff/turnstile.toml BENCH --corner tt` on the tree of commit cbe3d96 (22 Dec 2026), one run
per bench; the pedestal row is the worst of its three fixed-seed mismatch samples, droop is at
85 °C. No row has been judged at ss, ff, sf or fs yet: `signoff/pending` lists them as open.
Logic rows come from the RTL.

| row | limit | figure at tt | unit | status |
|---|---|---|---|---|
| channel writes a 40 MHz pulse train, holds it, reads back three samples per trigger | at most 5 | 2.9958 | mV | met |
| INL of the write-to-read transfer, 0.6 to 1.6 V, endpoint fit | at most 2 | 0.21476 | mV | met |
| settling of a 1.0 V change, 20 ns after the top switch closes | at most 0.5 | 0.11663 | mV | met |
| RUN power, both supplies | at most 8 | 8.2508 | mW | missed |
| each read comes from the cell that the logic wrote its sample into | at most 0 | 0 |  | met |
| cell-to-cell pedestal sigma over 16 cells, untrimmed, fixed-seed mismatch | at most 0.5 | 0.18746 | mV | met |
| cell-to-cell pedestal sigma, stretch | at most 0.25 | 0.18746 | mV | met (stretch) |
| hold droop over 1 us at 85 C | at most 0.5 | 0.22249 | mV | met |
| wake-up from SLEEP to a pedestal within 1 mV of settled | at most 2 | 0.1355 | us | met |
| SLEEP current, both supplies (reported) | no limit | 925.15 | uA | measured (stretch) |
| with the shipped wake-up count, the first samples the logic accepts are written within 2 us of run | at most 2 | 1.9355 | us | met |
| and the pedestal is within 1 mV of settled before the first of them is written | at least 0 | 1.75 | us | met |
| added input-referred noise, estimate from .noise plus kT/C | at most 200 | 166.29 | uV | met |
| added input-referred noise, stretch | at most 150 | 166.29 | uV | missed (stretch) |
| input buffer phase margin at unity gain, the worse of the write bus alone and with a cell | at least 60 | 70.955 | deg | met |
| readout phase margin, the worse of flip-around (a cell and 2 pF) and reset | at least 60 | 72.582 | deg | met |
| beta-multiplier leaves the zero-current state, from supply ramp and from power-down | at most 2 | 0.046235 | us | met |
| bias: SLEEP leaves it at zero current | at most 1 | 0.0014764 | uA | met |
| phase generator: pb falls within 2 ns of the clock's rising edge | at most 2 | 1.0069 | ns | met |
| phase generator: the top switch opens 0.5 to 1.2 ns after the bottom switch | at least 0.5, at most 1.2 | 0.83833 | ns | met |
| phase generator: switches stay open 2.5 to 3.5 ns, so every cell tracks at least 20 ns | at least 2.5, at most 3.5 | 2.923 | ns | met |
| phase generator: reset drive and read phase never overlap, at least 1 ns apart | at least 1 | 1.8326 | ns | met |
| write top switch: R_top flat within 30 ohm over 0.6 to 1.6 V | at most 30 | 10.391 | ohm | met |
| a cell's bottom plate leaks at most 50 pA | at most 50 | 1.1069 | pA | met |
| cell control: select level shifters within 5 ns | at most 5 | 0.5326 | ns | met |
| the logic's unit testbench: selects never overlap, no read outside busy, refusals as specified | at most 0 | 0 |  | met |
| the logic's unit testbench: checks made | at least 1000 | 16847 |  | met |
| reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | met |

The block benches have also run at all five corners, in a `signoff run` of a copy of this tree
whose four channel-level decks were replaced by stand-ins (commit ace07d7): every block row held.
Worst over the corners: buffer phase margin 63.7°, readout 65.8°, bias start-up 0.049 µs, noise
186 µV (ff; the 150 µV stretch is met at ss alone), phase generator delay 1.35 ns, skew
0.99 ns, gap 2.74 ns, break-before-make 1.44 ns, write-switch flatness 25.0 Ω, select shifters
0.69 ns, bottom-plate leakage 1.14 pA.

Two figures need a word. The SLEEP current is taken 60 to 90 ns after the deck starts from its
operating point, while the buffer's and readout's output stages are still discharging: they have
no power-down switch of their own and rely on the bias current going to zero, so this is not yet
the leakage-only SLEEP the plan aims at. The bottom-plate leakage includes the simulator's 1 TΩ
path to ground (`rshunt`, 1.1 pA at 1.1 V); the devices alone leak 0.007 pA at tt.

The channel at typical, from the same channel run: the shaper's output and every sample read back,
at the instant its trigger and the latency predict, with its error after the fitted aperture delay
(0.84 ns) and pedestal (−0.41 mV). The plot is made by `measure/plot_channel.py`.

![channel at typical](docs/channel_tt.png)

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus
Verilog, GNU make, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the project's
sign-off tool (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; today's
runs end `SIGNOFF OPEN`, with every open item in `signoff/pending`.

The main job, the whole channel at the typical corner with its plot (`build/channel_tt.png`):

    make channel

The tests (measurement code, kit known answers, the logic's unit testbench):

    make test

CI runs `.ci/run`: it installs what is missing, builds everything from source, runs `make test`,
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and its own
wall time.

### CPU time

A channel run is the unit of CI's time. The tt channel deck above (3.39 µs simulated, about 850
PSP devices, trapezoidal steps at reltol 2e-3) took 1932 s of ngspice analysis time, with five
other channel-level decks running beside it on the same 8-core machine: about 9.5 CPU minutes a
simulated µs. The pedestal deck took 1403 s for 2.91 µs, droop 1207 s for 2.74 µs and wake 998 s
for 2.01 µs. The whole sign-off runs 30 channel-level decks, about 850 CPU minutes, so on 8 cores
it needs close to 110 minutes; each such deck has a time limit in `signoff/turnstile.toml`.

## Design

### Operation

In RUN the logic puts the next free cell on `wsel` at every falling clock edge. The phase
generator answers each rising edge with the sampling sequence: pb falls about 1 ns after the edge
and opens the bottom switch of the cell that has been tracking (this is the sampling instant),
pt falls about 0.85 ns later and opens its top switch, and both rise again about 3 ns after
their fall. While both are low (g high), the next cell's control latches its select, so that cell
tracks the write bus for about 20 ns until the next edge. Because the bottom plate floats before
the top switch opens, the charge it keeps does not depend on the signal.

A trigger at rising edge T holds the cells of s(T−L−1), s(T−L) and s(T−L+1), L being the pin-set
latency (4 to 12 cycles, clamped). Each is read in a four-cycle slot: the readout sits in reset
(β = 1) until 1½, the cell's bottom plate then joins the inverting input and its top plate the
output (flip-around), rd_valid rises at 3½, the ADC samples at the rising edge 4, and the cell is
released at 4½. The readout stays in reset whenever no cell is selected. A trigger is refused
(trig_lost) while another is held, before `ready`, or when one of its samples has already been
overwritten or committed to a newer one.

### Pins

| pin | dir | domain | meaning |
|---|---|---|---|
| vin | in | vdd | shaper output, 0.6–1.6 V, through the shaper's 1 kΩ |
| vref | in | vdd | 1.10 V reference for the bottom switches only (10 pF of MIM on the macro) |
| vrefr | in | vdd | the same reference on its own pin, for the readout's (+) input |
| vout | out | vdd | read sample, drives 2 pF |
| clk | in | vddl | 40 MHz, 50 % duty |
| rst_n | in | vddl | power-on reset to SLEEP; hold it low until both supplies are in range |
| run | in | vddl | 1 = RUN, 0 = SLEEP (clears every held trigger and read) |
| trig | in | vddl | level-1 trigger, one cycle, sampled at the rising edge |
| lat[3:0] | in | vddl | latency L in cycles, 4–12 |
| rd_en | in | vddl | the ADC is ready; held cells stay held while it is low |
| rd_valid, rd_addr[3:0], rd_idx[1:0] | out | vddl | vout is settled (the ADC samples as it falls), its cell, and 0/1/2 for pre/peak/post |
| busy, ready, trig_lost | out | vddl | a trigger is held; the wake-up count has elapsed; a trigger was refused |
| vdd, vddl, vss | supply | | 3.3 V (3.0–3.6) analog, 1.2 V (1.08–1.32) logic, ground |

### Blocks

| block | what it is | devices |
|---|---|---|
| sca_buffer | pMOS-input two-stage Miller OTA at unity gain (feedback pin `wfb` closed at the bus), class-AB pull-up, Cc 4 pF | 8 MOS |
| sca_readout | pMOS-input two-stage Miller OTA, flip-around, nMOS reset switch with a half-size dummy, Cc 3 pF | 10 MOS |
| sca_bias | constant-gm beta-multiplier on an rppd resistor, start-up that turns off, power-down | 12 MOS |
| sca_skew | level shifters, current-starved delay line for the skew, an rppd RC ramp for the gap, break-before-make for the read phase | 78 MOS |
| sca_cellctl (×16) | latching level shifter for wsel (loads while g is high), level shifter for rsel, write and read gate drivers | 36 MOS |
| sca_array | 16 cells: 1 pF cap_cmim, write-bottom nMOS to vref, write-top TG (100/200 µm) to wbus, read-top TG to vout, read-bottom nMOS to rinv | 96 MOS |
| sca_ctrl | SystemVerilog at vddl: write pointer and history, trigger acceptance, read slots, wake-up count (N_READY = 74) | RTL |

In the channel decks the logic runs as RTL through ngspice's d_cosim (Verilator), and every
select or control bit reaches its level shifter through a kit inverter at vddl.

### Benches

The channel-level decks (`channel`, `pedestal`, `droop`, `wake`) start in SLEEP, raise run and
read only after `ready`. To keep CI's time, the channel, pedestal and droop decks run the logic
with a wake-up count of 16 cycles instead of the shipped 74; the wake deck runs the least count
(4) and reports both the analog's own wake-up time and whether the first samples the shipped logic
would accept are settled. The unit testbench checks the shipped count itself.


## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: sca_buffer, sca_readout, sca_bias, sca_skew, sca_cellctl |
| `spice/` | sca_array (16 explicit cells) and the channel top, turnstile |
| `rtl/` | sca_ctrl, and its wrapper for ngspice's d_cosim |
| `tb/` | the logic's unit testbench and reset test (Icarus) |
| `benches/` | ngspice decks under the names the sign-off rows use |
| `measure/` | bench stimuli and the Python measurements behind the channel-level figures |
| `tests/` | tests of the measurements and known-answer runs of the kit |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/design_review.rst` | the review findings, their fixes and the tests that cover them |
| `docs/failures.md` | design failures met so far, with cause and fix |
