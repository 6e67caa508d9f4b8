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

RESULTS_TABLE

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

CPU_TIME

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
