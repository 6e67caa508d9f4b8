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

The datasheet, `doc/datasheet.md`, is written for a designer who integrates the macro: pins,
timing, the read slot, SLEEP and RUN, every row at every corner and the main curves.

## Results

Every row at every corner, from the `signoff run` of `.ci/run` on a clean clone of commit
2515242 (23 Dec 2026, 4,282 s of wall time on 8 cores). The storage array is drawn
(`layout/sca_array.tcl`) and every deck that holds the array simulates its capacitance-only
extraction: the channel, pedestal, droop, wake, noise, buffer, phase-generator and cell benches
hold it, extracted, with the other blocks as schematics (signoff labels all of these "on the
schematic"); the bias, readout and rail-start benches hold no array, only a single sca_cell. A
row with mismatch samples shows the worst of its three fixed-seed samples; droop is at 85 °C at
every corner. The status is signoff's own; rows not met are listed in `signoff/pending` with
their reasons. The table is made by `measure/results_table.py` from that run's
`spec/values.csv` and `spec/table.md`. In that run the planted fault write_well_at_vdd crashed
its bench instead of failing its row (docs/failures.md); cell_rw was mended after it (commit
a09a693, its rows re-run at every corner by `signoff sim`, the same figures) and the fault, on a
patched copy, reads 43.4 Ω at tt against 30. The model, the logic's bench and the flow were not
built at that commit: their rows come from the `signoff sim` runs named in their status.

| row | limit | tt | ss | ff | sf | fs | unit | status |
|---|---|---|---|---|---|---|---|---|
| channel writes a 40 MHz pulse train, holds it, reads back three samples per trigger (function_tt) | at most 5 | 2.86 |  |  |  |  | mV | met on the schematic |
| the same, at every corner (function) | at most 5 | 2.86 | 4.654 | 2.077 | 2.484 | 3.676 | mV | met on the schematic |
| INL of the write-to-read transfer, 0.6 to 1.6 V, endpoint fit (inl) | at most 2 | 0.5581 | 0.4224 | 0.4767 | 0.5416 | 0.6117 | mV | met on the schematic |
| added input-referred noise, estimate from .noise plus kT/C (noise) | at most 200 | 174.8 | 153.8 | 198.7 | 160.9 | 188.2 | uV | met on the schematic |
| added input-referred noise, stretch (noise_stretch) | at most 150 | 174.8 | 153.8 | 198.7 | 160.9 | 188.2 | uV | missed on the schematic (stretch) |
| cell-to-cell pedestal sigma over 16 cells, untrimmed, fixed-seed mismatch (pedestal_sigma) | at most 0.5 | 0.3369 | 0.2566 | 0.3425 | 0.3153 | 0.3278 | mV | met on the schematic |
| cell-to-cell pedestal sigma, stretch (pedestal_sigma_stretch) | at most 0.25 | 0.3369 | 0.2566 | 0.3425 | 0.3153 | 0.3278 | mV | missed on the schematic (stretch) |
| settling of a 1.0 V change, 20 ns after the top switch closes (settling) | at most 0.5 | 0.034 | 0.08499 | 0.1297 | 0.04811 | 0.03608 | mV | met on the schematic |
| hold droop over 1 us at 85 C (droop) | at most 0.5 | 0.4052 | 0.4235 | 0.4566 | 0.4511 | 0.4112 | mV | met on the schematic |
| wake-up from SLEEP to a pedestal within 1 mV of settled (wake) | at most 2 | 0.4605 | 0.4855 | 0.4605 | 0.4605 | 0.4605 | us | met on the schematic |
| RUN power, both supplies (power_run) | at most 8 | 7.617 |  |  |  |  | mW | met on the schematic |
| SLEEP current, both supplies (reported) (sleep_current) | no limit | 1.069 | 0.826 | 1.699 | 0.8703 | 1.34 | uA | measured on the schematic (stretch) |
| input buffer phase margin at unity gain, the worse of the write bus alone and with a cell (buffer_stability) | at least 60 | 69.05 | 77.29 | 60.55 | 70.72 | 67.25 | deg | met on the schematic |
| readout phase margin, the worse of flip-around (a cell and 2 pF) and reset (readout_stability) | at least 60 | 72.62 | 78.98 | 65.92 | 75.8 | 69.13 | deg | met on the schematic |
| beta-multiplier leaves the zero-current state, from supply ramp and from power-down (bias_startup) | at most 2 | 0.04624 | 0.0473 | 0.04432 | 0.04257 | 0.04941 | us | met on the schematic |
| real-number model against the transistor channel at five input levels (model_agreement) | at most 1 | 0.7429 | 1.176 | 0.9357 | 0.8717 | 0.8432 | mV | missed at ss, the model against the channel on the extracted array (signoff sim of model at efbda4e) |
| released model parameters against the corner's own path deck (model_released) | at most 1 | 0.00018 |  |  |  |  | mV | met, the model on the extracted array (signoff sim of model_blocks at dc280a1) |
| self-checking logic bench around the model: failures (logic_bench) | at most 0 | 0 |  |  |  |  |  | met (signoff sim of logic at 023e74f) |
| self-checking logic bench around the model: checks made (logic_checks) | at least 30 | 10078 |  |  |  |  |  | met (signoff sim of logic at 023e74f) |
| reset test in Icarus: outputs unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  |  | met |
| logic through the kit's stock OpenROAD flow: routing violations (flow_violations) | at most 0 | 0 |  |  |  |  |  | met (signoff sim of flow at 023e74f) |
| logic: worst setup or hold slack at the slow corner, 5% derate (flow_slack_slow) | at least 0 | 0.318 |  |  |  |  | ns | met (signoff sim of flow at 023e74f) |
| logic: worst setup or hold slack at the fast corner, 5% derate (flow_slack_fast) | at least 0 | 0.107 |  |  |  |  | ns | met (signoff sim of flow at 023e74f) |
| each read comes from the cell that the logic wrote its sample into (channel_cells) | at most 0 | 0 | 0 | 0 | 0 | 0 |  | met on the schematic |
| with the shipped wake-up count, the first samples the logic accepts are written within 2 us of run (wake_shipped) | at most 2 | 1.935 | 1.935 | 1.935 | 1.935 | 1.935 | us | met on the schematic |
| and the pedestal is within 1 mV of settled before the first of them is written (wake_shipped_settled) | at least 0 | 1.425 | 1.4 | 1.425 | 1.425 | 1.425 | us | met on the schematic |
| the logic's unit testbench: selects never overlap, no read outside busy, refusals as specified (ctrl_unit_failures) | at most 0 | 0 |  |  |  |  |  | met |
| the logic's unit testbench: checks made (ctrl_unit_checks) | at least 1000 | 1.685e+04 |  |  |  |  |  | met |
| phase generator: pb falls within 2 ns of the clock's rising edge (skew_delay) | at most 2 | 1.019 | 1.351 | 0.887 | 1.185 | 1.098 | ns | met on the schematic |
| phase generator: the top switch opens 0.5 to 1.2 ns after the bottom switch (skew_skew) | at least 0.5, at most 1.2 | 0.8519 | 0.9988 | 0.7509 | 0.7862 | 0.9686 | ns | met on the schematic |
| phase generator: switches stay open 2.5 to 3.5 ns, so every cell tracks at least 20 ns (skew_gap) | at least 2.5, at most 3.5 | 3.071 | 3.19 | 2.952 | 3.046 | 3.151 | ns | met on the schematic |
| phase generator: reset drive and read phase never overlap, at least 1 ns apart (skew_break_before_make) | at least 1 | 2.417 | 3.695 | 1.516 | 3.238 | 1.717 | ns | met on the schematic |
| bias: SLEEP leaves it at zero current (bias_in_sleep) | at most 1 | 0.001476 | 0.001175 | 0.001927 | 0.001193 | 0.001837 | uA | met on the schematic |
| write top switch: R_top flat within 30 ohm over 0.6 to 1.6 V (write_switch_flatness) | at most 30 | 10.81 | 20.06 | 18.13 | 12.09 | 9.068 | ohm | met on the schematic |
| a cell's bottom plate leaks at most 50 pA (cell_leakage) | at most 50 | 1.109 | 1.101 | 1.149 | 1.101 | 1.148 | pA | met on the schematic |
| cell control: select level shifters within 5 ns (select_shifter_delay) | at most 5 | 0.5325 | 0.6913 | 0.481 | 0.5843 | 0.652 | ns | met on the schematic |
| buffer in SLEEP: leakage only, at least 1 us after pd rises (buffer_sleep_current) | at most 100 | 9.791 | 9.683 | 20.12 | 10.64 | 12.01 | nA | met on the schematic |
| buffer's write bus back within 1 mV of its level after pd falls, the plan's 0.5 us for the amplifiers (buffer_wake) | at most 0.5 | 0.3527 | 0.4915 | 0.2422 | 0.3869 | 0.313 | us | met on the schematic |
| readout in SLEEP: leakage only, at least 1 us after pd rises (readout_sleep_current) | at most 100 | 0.4364 | 0.3535 | 4.727 | 0.5006 | 0.8083 | nA | met on the schematic |
| readout back within 1 mV of its reset level after pd falls (readout_wake) | at most 250 | 89.43 | 111.3 | 76.95 | 87.01 | 93.56 | ns | met on the schematic |
| a read that starts with vout at either rail gives the same sample (rail_start_read) | at most 0.5 | 0.162 | 0.298 | 0.0786 | 0.147 | 0.176 | mV | met on the schematic |

The drawn array alone (`signoff/sca_array.toml`, same run: SIGNOFF PASS, kit DRC clean, LVS
matched, planted fault array_rinv_via_missing caught by LVS):

| row | limit | tt | ss | ff | sf | fs | unit | status |
|---|---|---|---|---|---|---|---|---|
| coupling from wbus to rinv while a cell is read, through the wiring and the held cells (wbus_rinv_coupling) | at most 1 | 0.658 to 0.692 over the five corners (worst sf) | | | | | fF | met, extracted |

SLEEP current is taken over the last 0.1 µs of a SLEEP that has lasted 1.04 µs. Both amplifiers
power down on pdh and the phase generator stops the clock, so what remains is leakage. The
bottom-plate leakage includes the simulator's 1 TΩ path to ground (`rshunt`, 1.1 pA at 1.1 V).

The block benches at the crossings of the ranges (slow and cold, fast and hot at 3.0 V, fast
transistors with worst-case passives, slow ones with best-case passives) are in
`docs/crossings.md`.

The channel at typical, from the same run: the shaper's output and every sample read back, at the
instant its trigger and the latency predict, with its error after the fitted aperture delay and
pedestal. The plot is made by `measure/plot_channel.py`.

![channel at typical](docs/channel_tt.png)

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem, Magic, Verilator,
Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, GNU make,
Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off tool
(`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; today's
runs end `SIGNOFF OPEN`, with every open item in `signoff/pending`.

The main job, the whole channel at the typical corner with its plot (`build/channel_tt.png`):

    make channel

The tests (measurement code, kit known answers, the logic's unit testbench and reset test, and
the logic's bench around the model):

    make test

CI runs `.ci/run`: it installs what is missing, builds everything from source, runs `make test`,
then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`, the CPU time
(ngspice's analysis time summed from every run log, by bench, and the user and system time of
everything it ran) and its own wall time. The crossings configuration in `signoff/crossings/` is
run by hand, one bench and corner at a time.

### CPU time

A channel-level deck is the unit of CI's time. In the sign-off behind the results above, ngspice's analysis time
summed from the run logs was 550 CPU minutes (558 for every process of the run): the 15 pedestal
runs took 270 (18 minutes each for 3.06 µs), the five channel runs 119, droop 73, wake 62, the
phase generator's bench 17 and every other bench together under 9. With eight decks side by side
a channel-level deck costs about 6.6 CPU minutes a simulated µs. So the aim of 200 CPU minutes is
not met: the whole run took 71 minutes on 8 cores (below the 6,000 s asked for), but on a 2-core
machine it would take over four hours and miss CI's two hours.

The model's benches, not in that run, add about 190 CPU minutes: in `signoff sim
signoff/turnstile.toml model` at commit efbda4e (five decks side by side) the five corners took
163 (72 for the path decks of 2.09 µs, 90 for the comparison decks of 2.41 µs), and model_blocks
and its planted fault run one path deck each at tt. So CI's sign-off is now about 740 CPU
minutes of ngspice. The `.ci/run` of commit 904dd14 on a clean clone (8 cores) had every row
met but model_agreement (open in `signoff/pending`) and its three planted faults caught, but it
took 7,578 s of wall time in all (839 CPU minutes of ngspice), past CI's 7,200 s. The model benches started last, after
71 minutes, and ran their two decks one after the other. Since commit 68371e0 each model bench
runs its decks side by side, which should end that run about 10 minutes sooner; this was run at
tt alone (the same figures), not in a whole sign-off. The whole run stays near CI's limit and
well past the 6,000 s the project aims at: the pedestal decks (270 CPU minutes) and the model's
two decks are the levers left.

Where the time goes, from `rusage all` on the first 700 ns of the tt channel deck (tree of
commit ffbc7ca, about 850 PSP devices, ngspice alone on the machine): 6,050 accepted and 2,221
rejected time points, 30,887 Newton iterations on 5,989 equations, 192 s of analysis, of which
140 s loading the devices, 31 s factoring and 8 s solving; 4.6 CPU minutes a simulated µs, and
about twice that with eight decks side by side. The time points gather after each clock edge
(the sampling sequence and the next cell joining the bus, then the logic's outputs and the select
shifters), about 230 a cycle. No solver setting tried moved that (docs/failures.md), so the levers
are the device count and the simulated time. The phase generator went from 78 to 58 MOS. A 23 MOS cell
control (from 36) made the read depend on the signal, through a floating read gate; mended, as 25
MOS, it saved 23 % of a channel deck's time but lost a held cell when a read started from a rail
at ff and fs and read the pulse peak lower at ss, so the 36 MOS control stays (docs/failures.md). The decks are as short as their rows allow: the channel deck needs its eight triggers
(two ramps, nine staircase levels, three pulses), the pedestal deck seven triggers to reach all
sixteen cells (no six-trigger pattern does, found by simulating the logic), and the wake deck
1.1 µs of SLEEP before run for its SLEEP current.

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
| sca_buffer | pMOS-input two-stage Miller OTA at unity gain (feedback pin `wfb` closed at the bus), class-AB pull-up, Cc 2.5 pF, 1.36 mA at tt, power-down on pd | 13 MOS |
| sca_readout | pMOS-input two-stage Miller OTA, flip-around, nMOS reset switch with a half-size dummy, Cc 3 pF, power-down on pd with a 100 ns wake pulse that resets its class-AB bias; window comparators on rinv that, some 55 ns after the amplifier leaves its working range outside a read, tie stage1 to the mirror and vout to vrefr, so a read never starts from a rail | 60 MOS |
| sca_bias | constant-gm beta-multiplier on an rppd resistor, start-up that turns off, power-down | 12 MOS |
| sca_skew | common-gate level shifters (the clock stops in SLEEP), current-starved delay line for the skew, an rppd RC ramp for the gap, break-before-make for the read phase | 58 MOS |
| sca_cellctl (×16) | latching level shifter for wsel (loads while g is high), level shifter for rsel, write and read gate drivers | 36 MOS |
| sca_array | 16 cells: 1 pF cap_cmim, write-bottom nMOS (20 µm) to vref, write-top TG (16/56 µm) to wbus whose pMOS well follows T while it is on, read-top TG to vout, read-bottom nMOS to rinv; write bus about 0.6 pF (225 fF of wiring in the extraction, about 23 fF of off switch a cell) | 128 MOS |
| sca_ctrl | SystemVerilog at vddl: write pointer and history, trigger acceptance, read slots, wake-up count (N_READY = 74) | RTL |

In the channel decks the logic runs as RTL through ngspice's d_cosim (Verilator), and every
select or control bit reaches its level shifter through a kit inverter at vddl.

### Layout

The array is drawn by `layout/sca_array.tcl` in Magic (`make layout`), one 28 × 74 µm tile a
cell in a row of eighteen: a dummy capacitor at each end with both plates on vss, then cells 0 to
15, each the same tile at the same orientation with the same wiring to wbus, rout and rinv
(37,145 µm² in all). In a tile the 1 pF capacitor sits at the bottom, its switches above it in an
nMOS and a pMOS row, then the buses, and the five gate lines end at the top edge. rinv runs on
Metal4 between two vss lines over a vss Metal3 plane, nearest the devices, so no wbus wire
crosses it. `signoff/sca_array.toml` judges the array alone (kit DRC, LVS against
`spice/sca_array.spice`, and the coupling from wbus to rinv during a read on the extraction), and
every deck of `signoff/turnstile.toml` simulates that extraction (capacitance only) in place of
the schematic. Magic's extraction has no junction for the switched n-well under the write-top
pMOS, which the schematic once estimated at 25 fF; it loads only the write, not the held value.
The picture is made by `measure/plot_layout.py` (the left dummy and cells 0 to 2).

![the array's layout, left end](docs/sca_array_layout.png)

### Benches

The decks whose rows are about the whole channel (`channel`, `wake` and the model's comparison
deck `model_channel`) run the channel with its logic as RTL through d_cosim; they start in
SLEEP, raise run and read only after `ready`. To keep CI's time, all but the wake deck run the
logic with a wake-up count of 22 cycles (0.55 µs, past the buffer's own wake-up of at most
0.49 µs) instead of the shipped 74; the wake deck runs the least count (4) and reports both the
analog's own wake-up time and whether the first samples the shipped logic would accept are
settled. The unit testbench checks the shipped count itself.

The pedestal deck (`benches/pedestal.sp` on `benches/core_bench.inc`) holds the channel's whole
analog part, all sixteen cells under their own controls, and drives the kit inverters at its
inputs with the logic's own outputs: the logic is simulated alone in Icarus on the deck's
stimulus (six triggers, a latency each, whose eighteen reads cover the sixteen cells) and its
select and reset bits are replayed from rising edge 24 on, each 0.3 ns after its clock edge as
in the d_cosim decks. The deck starts awake from its operating point with every plate at the
reference, just before the first sample it reads. The few-cell decks (`benches/cells_bench.inc`:
droop, the model's parameters, and the aperture records) keep cells 0 to 2 under their own
controls with the phase generator, bias, buffer, drawn array and readout, tie the other cells'
gate lines to their off levels and hang the thirteen absent controls' gates on the phase lines as
lumped devices biased as in a deselected control. Decks without an XSPICE device run at
trtol=1, as ngspice runs the d_cosim decks; at its default of 7 the pedestal deck read cells up
to 3 mV off (docs/failures.md).

### Model, logic bench and flow

`model/turnstile_model.sv` is the channel's real-number model: sca_ctrl as it is, and the analog
around it as equations. A cell written at rising edge n keeps vin(t_n − t_ap) and droops at a
fixed rate while held. A read gives

    read = v_mid + pedestal[c] + slot[k] + (gain[c] + slot_gain[k]) x
           + (curvature + slot_curvature[k]) x² + noise[c] · N(0, 1),   x = held − v_mid,

reached by vout with the readout's time constant while the cell is selected; vout sits at v_mid
in reset and at 0 V in SLEEP. The parameters of a corner come from two decks that
`measure/model.py` runs at that corner: a few-cell deck (`benches/model_cells.sp` on
`benches/cells_bench.inc`: cells 0 to 2 under their own controls with the buffer, phase
generator, bias, drawn array and readout), which writes and reads a 10 mV/ns ramp and four DC
levels between the comparison's (0.725, 0.975, 1.225 and 1.475 V) in each cell and holds one
sample 8 cycles longer with everything still (pedestal, gain, curvature, aperture delay, droop,
readout time constant), and the noise bench. The slot terms and the per-cell values are zero in
the released sets (docs/failures.md says why). The bench `model` then runs the transistor
channel with its logic at five levels over 0.6 to 1.6 V (`benches/model_channel.sp`, 15 reads)
and the model, in Icarus, on the same stimulus, and compares them read by read.
model_agreement stays in `signoff/pending` with its figures.

The released sets are in `model/params/` (generated by `python3 -m measure.model release` from
`signoff sim` of model_blocks at the five corners on the tree of 3fbe2a3), and the bench
`model_blocks` holds the typical one to the circuit (row model_released). The planted fault
readout_dummy_on_phx, the readout's reset dummy driven by the wrong phase, moves the pedestal
to 17.3 mV and fails that row by 17.1 mV (`signoff sim` of model_blocks at tt on a patched copy
of 3fbe2a3 with these sets). `make model-records` runs the records
too long for CI on the typical set; with the released tt set: an endpoint INL over 1,001 levels
of 0.31 mV (the model's own bow, curvature 0.0012 /V; the channel's staircase reads 0.56 mV at
tt, because its cells differ), a noise of 168.0 µV rms over 10,000 reads of 1.1 V, and the
latency scan, in which codes 0 to 3 act as 4, 4 to 12 as given and 13 to 15 as 12.

The logic's own bench (`make logic-bench`, also in `make test`) and the logic's run through the
kit's stock OpenROAD flow (`make flow`, `flow/run.sh`, 40 MHz, slow and fast corners, 5 % derate)
are signoff command benches. In `signoff sim signoff/turnstile.toml logic flow` at commit
023e74f the bench made 10,078 checks with no failure, and the routed block (1,788 cells,
21,876 µm² of them) had no routing violation, a worst slack of 0.318 ns at the slow corner and
0.107 ns at the fast one (both hold slacks; setup 4.902 and 6.317 ns); the flow took 281 s of wall
time. Its power report is in the datasheet: the logic's power is not in the RUN power row.

![sca_ctrl routed](docs/sca_ctrl_routed.png)

## Files

| path | contents |
|---|---|
| `xschem/` | leaf blocks: sca_buffer, sca_readout, sca_bias, sca_skew, sca_cellctl |
| `spice/` | sca_array (16 explicit cells) and the channel top, turnstile |
| `layout/` | the array's layout, a Magic Tcl script |
| `rtl/` | sca_ctrl, and its wrapper for ngspice's d_cosim |
| `model/` | the channel's real-number model, and its released parameters at each corner |
| `flow/` | sca_ctrl through the kit's stock OpenROAD flow: the script, its configuration and constraints |
| `tb/` | the logic's unit testbench and reset test, the logic's bench around the model and the model's replay bench (Icarus) |
| `benches/` | ngspice decks under the names the sign-off rows use |
| `measure/` | bench stimuli and the Python measurements behind the channel-level figures |
| `tests/` | tests of the measurements and known-answer runs of the kit |
| `signoff/` | the sign-off configurations (the channel, the drawn array), the locked limits and the pending list |
| `doc/datasheet.md` | the datasheet, for a designer who integrates the macro |
| `doc/design_review.rst` | the review findings, their fixes and the tests that cover them |
| `docs/failures.md` | design failures met so far, with cause and fix |
